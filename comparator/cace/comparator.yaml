#--------------------------------------------------------------
# CACE datasheet for the ufcimlatch comparator
# (StrongARM-type clocked latch comparator, SKY130 sky130A)
#--------------------------------------------------------------

name: comparator
description: StrongARM-type clocked latch comparator, low-voltage (1.2 V), SKY130 lvt devices
PDK: sky130A
cace_format: 5.2

authorship:
  company: ufcimlatch project
  license: Apache-2.0

# Paths relative to the block folder (comparator/)
paths:
  root: ..
  schematic: xschem
  netlist: netlist
  templates: xschem
  scripts: cace/scripts
  runs: runs

# Pin order kept by every view: inp inn clk rstn outp outn vdd vlat vss
pins:
  inp:
    display: INP
    description: Positive input (common mode 0.70 V to 1.00 V, see vcm)
    type: signal
    direction: input
    Vmin: vss
    Vmax: vlat
  inn:
    display: INN
    description: Negative input (common mode 0.70 V to 1.00 V, see vcm)
    type: signal
    direction: input
    Vmin: vss
    Vmax: vlat
  clk:
    display: CLK
    description: Clock; tail switch gate, evaluate while high. The benches drive it through clkbuf (two inverters of kit devices on Vdrv = vlat)
    type: digital
    direction: input
    Vmin: vss
    Vmax: vlat
  rstn:
    display: RSTN
    description: Reset (precharge) while low; four reset pfet gates. The benches drive it through clkbuf from the clock pulse delayed by t_dR
    type: digital
    direction: input
    Vmin: vss
    Vmax: vlat
  outp:
    display: OUTP
    description: Output, rises when inp > inn
    type: digital
    direction: output
    Vmin: vss
    Vmax: vdd
  outn:
    display: OUTN
    description: Output, rises when inn > inp
    type: digital
    direction: output
    Vmin: vss
    Vmax: vdd
  vdd:
    display: VDD
    description: Power supply of the output inverters (1.2 V; the supply curves run it at ±10 %)
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.32
  vlat:
    display: VLAT
    description: Power supply of the comparator core (1.2 V; the supply curves run it at ±10 %)
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.32
  vss:
    display: VSS
    description: Ground
    type: ground
    direction: inout

default_conditions:
  vdd:
    display: Vdd
    description: Supply of the output inverters (pin vdd)
    unit: V
    typical: 1.2
  vlat:
    display: Vlat
    description: Supply of the comparator core (pin vlat); the clock/reset buffers of the benches (clkbuf) run on their own source Vdrv at this value, so clk and rstn swing from vss to vlat
    unit: V
    typical: 1.2
  vcm:
    display: Vcm
    description: >-
      Input common-mode range, the inputs' mean (inp + inn)/2, at vdd = vlat = 1.2 V. The NMOS input pair and
      its tail switch need vcm well above the pair's threshold: at ss, -40 °C (5 mV, 10 fF, t_dR 100 ps) the
      decision delay rises steeply below 0.70 V (schematic 1.03 ns at 0.70 V, 3.36 ns at 0.60 V; extracted
      1.36 ns at 0.70 V, 4.75 ns at 0.60 V) and is flat from 0.8 to 1.1 V (schematic 0.73 to 0.84 ns).
      The top end stays 0.2 V under the supply so that with a 10 % supply droop (1.08 V) the inputs stay
      under the supply. The benches run at each end and at the typical value.
    unit: V
    minimum: 0.70
    typical: 0.85
    maximum: 1.00
  vid:
    display: Vid
    description: >-
      Differential input |inp - inn|. Every transient bench alternates the sign from one decision to the
      next (decision k, the k-th rising clk edge, sees +|vid| for odd k and -|vid| for even k; the inputs
      switch in the middle of the reset phase), so one run gives both signs; each data line starts with its
      decision's signed vid
    unit: mV
    typical: 5
  t_dR:
    display: t_dR
    description: Delay of rstn after clk (delayed reset), set between the ideal pulses at the buffers' inputs
    unit: ps
    typical: 100
  cload:
    display: Cload
    description: Load capacitance on each output (outp, outn)
    unit: fF
    typical: 10
  fclk:
    display: fclk
    description: Clock frequency; the benches' clock period is 1/fclk, clk high (evaluate) for half of it
    unit: MHz
    typical: 50
  cin:
    display: Cin
    description: Kickback bench input node, a capacitor from each input to vss
    unit: pF
    typical: 1
  samples:
    display: Samples
    description: Monte Carlo samples per condition of a Monte Carlo bench (one ngspice process draws them in turn)
    typical: 40
  rsup:
    display: Rsup (ohm)
    description: >-
      Supply network of the droop benches, which the user must provide: each drooped rail (the vdd pin,
      the vlat pin) is fed from its own source through at most this series resistance, with at least cdec
      from the pin to vss; the droop and ripple conditions are that source's voltage. Chosen from the
      comparator's peak supply current (schematic, tb_delay.sch's stimulus, 5 mV, 10 fF, 50 MHz, ideal
      supplies; ngspice at tt 27, ss -40, ff 85 and ff -40 °C, vcm 0.70 and 1.00 V): vlat 0.140 to
      0.225 mA (ff -40 °C), at the reset's precharge; vdd 0.045 to 0.076 mA, during the evaluation. 20
      ohm drops at most 4.5 mV at that peak; in this network (20 ohm, 1 pF) the undrooped pins lost at
      most 3.9 mV (vlat) and 1.5 mV (vdd) over a clock period at ff -40 °C, 1.00 V, under the 10 mV
      the droop benches allow for the comparator's own current, with room for the extracted netlist.
      A supply with less resistance loses less (not simulated here)
    unit: Ω
    typical: 20
  cdec:
    display: Cdec
    description: >-
      Decoupling capacitance from each drooped supply pin (vdd, vlat) to vss in the droop benches, which
      the user must provide at least (with rsup). With rsup 20 ohm the time constant is 20 ps, a fifth
      of the step's 100 ps edge, so the pin sees the source's step almost unchanged (more decoupling
      only slows the step at the pin: a milder case). The comparator draws at most 95 fC per clock
      period from vlat and 38 fC from vdd (ff 85 °C, 1.00 V); with 1 pF that charge is replaced through
      rsup within the phase that draws it (the losses under rsup)
    unit: pF
    typical: 1
  droop_vdd:
    display: Droop of vdd
    description: >-
      Step-down of the vdd rail's source in the droop benches, in percent of vdd (0 = no droop). In
      tb_droop.sch the source steps down by this much with a 100 ps edge at t_s after the clk pin's
      rising edge and recovers at the clk pin's falling edge; in tb_droop_ripple.sch any value but 0
      puts the 100 mV peak-to-peak ripple on this rail. The clock/reset buffers (clkbuf) run on their
      own undrooped supply Vdrv = vlat (the user's clock domain)
    typical: 0
  droop_vlat:
    display: Droop of vlat
    description: >-
      Step-down of the vlat rail's source in the droop benches, in percent of vlat (0 = no droop), as
      droop_vdd for vdd; clk and rstn keep swinging from vss to the undrooped vlat (Vdrv)
    typical: 0
  vcm_follow:
    display: Vcm follows vdd
    description: >-
      0: the inputs are fixed at vcm +- vid/2. 1: the inputs scale with the vdd rail's source,
      (vcm +- vid/2) * v(vdd source)/vdd, as a column precharged from vdd presents them (a bench-side
      behavioural source); with droop_vdd = 0 both are the same
    typical: 0
  corner:
    display: Corner
    description: Process corner (section of libs.tech/combined/sky130.lib.spice)
    typical: tt
  temperature:
    display: Temperature
    description: Ambient temperature
    unit: °C
    typical: 27

parameters:
  delay:
    display: Decision delay
    description: clk pin rising 50 % (vlat/2) to the rising output's 50 % (vdd/2), outp for vid > 0 and outn for vid < 0, in decisions k = 2 (vid < 0) and k = 3 (vid > 0) of tb_delay.sch, clk and rstn driven through clkbuf. With no crossing of the expected output within the evaluation phase, delay = 1 s and sign = 0
    spec:
      delay:
        display: Decision delay at 5 mV input
        unit: ns
        maximum:
          value: 3
      sign:
        display: Sign right (1 when the expected output crossed vdd/2 and ends the evaluation phase above 0.9 vdd while the other output stays below vdd/2, else 0)
        minimum:
          value: 1
      dv_out:
        display: Latch difference sign(vid)*(v(latp) - v(latn)) 500 ps after the clk pin's 50 % crossing
        unit: mV
      vwrong:
        display: Peak of the other output during the evaluation phase
        unit: V
      vright:
        display: Expected output at the end of the evaluation phase (0.1 ns before clk falls)
        unit: V
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay, sign, dv_out, vwrong, vright]
        spiceinit_path: bench/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 0.85, 1.00]

  overdrive_typ:
    display: Delay versus overdrive, typical (tt, 27 °C, vcm 0.85 V)
    description: Decision delay, sign and latch difference (500 ps after the clk pin's 50 % crossing) against |vid|; curve without limits
    spec:
      delay_od:
        display: Decision delay (1 s = no decision)
        unit: ns
      sign_od:
        display: Sign right (1 or 0)
      dv_od:
        display: Latch difference at 500 ps
        unit: mV
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay_od, sign_od, dv_od, null, null]
        spiceinit_path: bench/spiceinit
    conditions:
      vid:
        unit: mV
        enumerate: [0.1, 0.5, 1, 5, 20, 100]
      corner:
        enumerate: [tt]
      temperature:
        unit: °C
        enumerate: [27]
      vcm:
        unit: V
        enumerate: [0.85]

  overdrive_slow:
    display: Delay versus overdrive, slowest (ss, -40 °C, vcm 0.70 V)
    description: Decision delay, sign and latch difference (500 ps after the clk pin's 50 % crossing) against |vid|; curve without limits
    spec:
      delay_od:
        display: Decision delay (1 s = no decision)
        unit: ns
      sign_od:
        display: Sign right (1 or 0)
      dv_od:
        display: Latch difference at 500 ps
        unit: mV
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay_od, sign_od, dv_od, null, null]
        spiceinit_path: bench/spiceinit
    conditions:
      vid:
        unit: mV
        enumerate: [0.1, 0.5, 1, 5, 20, 100]
      corner:
        enumerate: [ss]
      temperature:
        unit: °C
        enumerate: [-40]
      vcm:
        unit: V
        enumerate: [0.70]

  supply_typ:
    display: Delay versus supply, typical (tt, 27 °C, vcm 0.85 V)
    description: Decision delay, sign and latch difference (500 ps after the clk pin's 50 % crossing) against vdd and vlat, each at -10 %, nominal and +10 % (the buffers' Vdrv follows vlat), vid 5 mV; curve without limits
    spec:
      delay_sup:
        display: Decision delay (1 s = no decision)
        unit: ns
      sign_sup:
        display: Sign right (1 or 0)
      dv_sup:
        display: Latch difference at 500 ps
        unit: mV
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay_sup, sign_sup, dv_sup, null, null]
        spiceinit_path: bench/spiceinit
    conditions:
      vdd:
        unit: V
        enumerate: [1.08, 1.2, 1.32]
      vlat:
        unit: V
        enumerate: [1.08, 1.2, 1.32]
      corner:
        enumerate: [tt]
      temperature:
        unit: °C
        enumerate: [27]
      vcm:
        unit: V
        enumerate: [0.85]

  supply_slow:
    display: Delay versus supply, slowest (ss, -40 °C, vcm 0.70 V)
    description: Decision delay, sign and latch difference (500 ps after the clk pin's 50 % crossing) against vdd and vlat, each at -10 %, nominal and +10 % (the buffers' Vdrv follows vlat), vid 5 mV; curve without limits
    spec:
      delay_sup:
        display: Decision delay (1 s = no decision)
        unit: ns
      sign_sup:
        display: Sign right (1 or 0)
      dv_sup:
        display: Latch difference at 500 ps
        unit: mV
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay_sup, sign_sup, dv_sup, null, null]
        spiceinit_path: bench/spiceinit
    conditions:
      vdd:
        unit: V
        enumerate: [1.08, 1.2, 1.32]
      vlat:
        unit: V
        enumerate: [1.08, 1.2, 1.32]
      corner:
        enumerate: [ss]
      temperature:
        unit: °C
        enumerate: [-40]
      vcm:
        unit: V
        enumerate: [0.70]

  tdr_typ:
    display: Output difference versus reset delay, typical (tt, 27 °C, vcm 0.85 V)
    description: >-
      Latch difference 500 ps after the clk pin's 50 % crossing, decision delay and sign against t_dR
      (rstn's delay after clk), vid 5 mV; curve without limits. What delayed reset buys this design,
      from these curves as `make test` measured them on 2026-12-17 (commit 2cb85d2 plus the issue-6
      changes): nothing measurable from 0 to 100 ps (schematic, tt, 27 °C: delay 0.665 to 0.673 ns;
      ss, -40 °C, vcm 0.70 V: 1.044 to 1.037 ns, the latch difference at 500 ps 97 to 99 mV), and a
      cost beyond (400 ps: delay +26 % at tt, +22 % at ss, and the latch difference at 500 ps down
      to 89 mV at tt and -8 mV at ss; the extracted netlist alike). Here rstn also drives the
      precharge of the input pair's drains (sn, sp), so a later rstn holds them high while the tail
      already conducts and integration starts only when rstn rises. The datasheet's 100 ps sits at
      the end of the flat part. Offset and noise against t_dR are not measured yet.
    spec:
      delay_tdr:
        display: Decision delay (1 s = no decision)
        unit: ns
      sign_tdr:
        display: Sign right (1 or 0)
      dv_tdr:
        display: Latch difference at 500 ps
        unit: mV
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay_tdr, sign_tdr, dv_tdr, null, null]
        spiceinit_path: bench/spiceinit
    conditions:
      t_dR:
        unit: ps
        enumerate: [0, 50, 100, 200, 400]
      corner:
        enumerate: [tt]
      temperature:
        unit: °C
        enumerate: [27]
      vcm:
        unit: V
        enumerate: [0.85]

  tdr_slow:
    display: Output difference versus reset delay, slowest (ss, -40 °C, vcm 0.70 V)
    description: Latch difference 500 ps after the clk pin's 50 % crossing, decision delay and sign against t_dR (rstn's delay after clk), vid 5 mV; curve without limits. What delayed reset buys is stated under tdr_typ.
    spec:
      delay_tdr:
        display: Decision delay (1 s = no decision)
        unit: ns
      sign_tdr:
        display: Sign right (1 or 0)
      dv_tdr:
        display: Latch difference at 500 ps
        unit: mV
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [vid, delay_tdr, sign_tdr, dv_tdr, null, null]
        spiceinit_path: bench/spiceinit
    conditions:
      t_dR:
        unit: ps
        enumerate: [0, 50, 100, 200, 400]
      corner:
        enumerate: [ss]
      temperature:
        unit: °C
        enumerate: [-40]
      vcm:
        unit: V
        enumerate: [0.70]

  energy:
    display: Energy per decision
    description: Mean over the measured decisions of one sign (k = 3, 5 for vid > 0; k = 4, 6 for vid < 0) of the integral over one clock period (clk pin rising 50 % to the next) of v*i delivered by vdd and vlat and into the clk and rstn pins. The clock/reset buffers' own supply (Vdrv) is e_driver, reported beside and not included; the input sources are not included.
    spec:
      energy:
        display: Energy per decision at 50 MHz
        unit: fJ
        maximum:
          value: 250
      e_driver:
        display: Clock and reset buffers' supply (Vdrv) per decision, not in energy
        unit: fJ
      e_vdd:
        display: Energy from vdd per decision
        unit: fJ
      e_vlat:
        display: Energy from vlat per decision
        unit: fJ
      e_clk:
        display: Energy into the clk pin per decision
        unit: fJ
      e_rstn:
        display: Energy into the rstn pin per decision
        unit: fJ
    tool:
      ngspice:
        template: tb_energy.sch
        format: ascii
        suffix: .data
        variables: [vid, energy, e_driver, e_vdd, e_vlat, e_clk, e_rstn]
        spiceinit_path: bench/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 0.85, 1.00]

  kickback:
    display: Kickback onto a 1 pF input node
    description: Each input is cin (1 pF) to vss, charged from its source (vcm +- vid/2) through a bench switch during reset and left floating from tper/20 before the clk edge to tper/10 after the clk falls. kb_inp / kb_inn = peak |v - v(clk edge)| of each input in that time, kickback = the greater; kb_residual = the greater |dv| of the two inputs at the end of the evaluation phase. Decisions k = 2 (vid < 0) and k = 3 (vid > 0).
    spec:
      kickback:
        display: Kickback onto a 1 pF input node
        unit: mV
        maximum:
          value: 15
      kb_inp:
        display: Peak disturbance of inp
        unit: mV
      kb_inn:
        display: Peak disturbance of inn
        unit: mV
      kb_residual:
        display: Residual disturbance at the end of evaluation
        unit: mV
    tool:
      ngspice:
        template: tb_kickback.sch
        format: ascii
        suffix: .data
        variables: [vid, kickback, kb_inp, kb_inn, kb_residual]
        spiceinit_path: bench/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 0.85, 1.00]

  offset:
    display: Input offset, Monte Carlo with input bisection
    description: >-
      Input-referred offset from a fixed-seed Monte Carlo on the kit's mismatch models (the corner's _mm
      section of libs.tech/combined/sky130.lib.spice, MC_MM_SWITCH = 1). tb_offset.sch draws sample i
      (i = 0 .. samples - 1) with setseed seed + i and mc_source in one ngspice process: with samples = 40
      and seed = 1 the seeds are 1 to 40. Per sample it bisects vid = inp - inn from the reset state: the
      inputs are DC sources at vcm +- vid/2, each step one transient from the reset operating point through
      the first rising clk edge (driven through clkbuf, t_dR, cload as in tb_delay.sch) to the end of that
      evaluation half-period (1/(2 fclk) after the clk edge at the buffer input), the decision the sign of
      v(outp) - v(outn) there (tran with 50 ps steps and reltol 1e-5: within one 0.1 mV bracket of 5 ps
      steps). 13 steps over -409.6 mV .. +409.6 mV leave a 0.1 mV bracket; the trip point is its midpoint.
      A sample whose decision never changed over the range has inrange 0; a decision with the outputs less
      than vdd/2 apart at the read-out counts in undecided. Data file: one line per sample, seed trip lo hi inrange undecided. The script
      offset.py gives offset = |mean| + 3 sigma of the trip points (sigma with n - 1), offset_mean and
      offset_sigma, one value per simulation. The trip point is the vid at which the decision changes from
      outn to outp, so a positive offset needs inp above inn to balance the comparator.
    spec:
      offset:
        display: Absolute mean offset plus 3 sigma over the samples
        unit: mV
        maximum:
          value: 30
      offset_mean:
        display: Mean trip point of the samples (signed)
        unit: mV
      offset_sigma:
        display: Standard deviation of the trip points (n - 1)
        unit: mV
      trip:
        display: Trip point of one sample (midpoint of its final 0.1 mV bracket)
        unit: mV
      lo:
        display: Lower end of the sample's final bracket (outn won there)
        unit: mV
      hi:
        display: Upper end of the sample's final bracket (outp won there)
        unit: mV
      inrange:
        display: Trip point inside the bisection range (1 when both outputs won at least once, else 0)
        minimum:
          value: 1
      undecided:
        display: Undecided decisions of the sample (outputs less than vdd/2 apart at the end of evaluation)
        maximum:
          value: 0
    tool:
      ngspice:
        template: tb_offset.sch
        format: ascii
        suffix: .data
        variables: [seed, trip, lo, hi, inrange, undecided]
        script: offset.py
        script_variables: [offset, offset_mean, offset_sigma]
        spiceinit_path: bench/spiceinit
    conditions:
      samples:
        enumerate: [40]
      seed:
        display: Seed
        description: >-
          First seed: sample i (i = 0 .. samples - 1) is drawn after setseed seed + i, so the seeds are seed
          to seed + samples - 1. Each data line's seed column is that sample's seed
        enumerate: [1]
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 1.00]

  noise:
    display: Input-referred noise, Q-function fit (probit) of P(outp wins) against vid
    description: >-
      Input-referred noise sigma (Comparators in Nanometer CMOS Technology, Section 2.4.2.2, eq. 2.30-2.32:
      P(outp wins) = 1 - Q((vid - mu) / sigma)). tb_noise.sch clocks the comparator continuously (period
      t_period, evaluation t_eval, clk and rstn through clkbuf, t_dR, cload as in tb_delay.sch) with the DUT
      netlist that ufcimlatch.noise.bench_dut writes: a copy of the DUT with one transient noise current per
      device sized from .noise (runner path only). One ngspice run per seed, collated. Stage 1, noise off:
      the noiseless trip point by bisection (12 steps over +-4 mV) after a forced outp decision (vid = +10
      mV) and after a forced outn decision (-10 mV); their difference hyst is the reset's memory, vres the
      largest |v - vlat| of latn, latp, sn, sp at the end of that reset. Stage 2, noise on: a pilot of 27
      decisions (9 values 0.4 mV apart, the same random sequence in every run) sets the step of the counted
      grid to 0.6 sigma (within 0.08 .. 1.2 mV); then ndec decisions at each of 9 values mu0 + (k - 4)
      step, k = 0 .. 8, in turn, each read 0.15 ns before clk falls (outp high and outn low: outp wins).
      Data file: one line per counted decision, vid dec_p dec_n prev_p hyst vres. noise_fit.py fits
      P = Phi(a + b vid) by maximum likelihood (sigma = 1/b, mu = -a/b) with the 95 % profile-likelihood
      interval of sigma, and P = Phi(a + b vid + c s) with s = +-1 the previous decision (memory z-score).
      Two seeds x 16 decisions x 9 values = 288 counted decisions per condition (sigma's relative standard
      error about 11 %, from the design's Fisher information). It runs at vcm 1.00 V, the noisier end of the
      input common-mode range (runner runs of 2026-12-17, tt 27 C schematic: sigma 0.79 mV at 0.85 V, 1.17
      mV at 1.00 V). make characterise runs all nine corner x temperature conditions on both views; the
      tests' sign-off (make test, CI) runs the short form at tt 27 C, ss -40 C and ff 85 C.
    spec:
      noise:
        display: Input-referred noise sigma (Q-function fit)
        unit: mV
        maximum:
          value: 1.5
      noise_lo:
        display: Lower end of sigma's 95 % profile-likelihood interval
        unit: mV
      noise_hi:
        display: Upper end of sigma's 95 % profile-likelihood interval
        unit: mV
      noise_mu:
        display: Fitted trip point mu (signed)
        unit: mV
      noise_hyst:
        display: Reset memory, |trip after outp - trip after outn| / sigma (noiseless trip points)
        maximum:
          value: 0.1
      noise_memory:
        display: Dependence of the decision on the previous one, z-score of the trip point's shift
        minimum:
          value: -4
        maximum:
          value: 4
      noise_undecided:
        display: Share of undecided decisions (neither or both outputs high at the read-out)
        maximum:
          value: 0.01
      noise_decisions:
        display: Decided decisions in the fit
      dec_p:
        display: Decision, outp won (1) or not (0)
      dec_n:
        display: Decision, outn won (1) or not (0)
      prev_p:
        display: Previous decision, outp won (1) or not (0)
      hyst:
        display: Noiseless trip point after a forced outp decision minus after a forced outn decision
        unit: mV
      vres:
        display: Largest |v - vlat| of latn, latp, sn, sp at the end of the reset after a forced decision
        unit: mV
    tool:
      ngspice:
        template: tb_noise.sch
        format: ascii
        suffix: .data
        variables: [vid, dec_p, dec_n, prev_p, hyst, vres]
        script: noise_fit.py
        script_variables: [noise, noise_lo, noise_hi, noise_mu, noise_hyst, noise_memory, noise_undecided, noise_decisions]
        collate: seed
        dut_filter: "ufcimlatch.noise_check:bench_dut"
        spiceinit_path: bench/spiceinit
    conditions:
      seed:
        display: Seed
        description: >-
          The seeds of the noise sources' random sequence, one ngspice run each (collated into one fit per
          condition set); the DUT netlist sets .option seed to it and the bench's setseed uses it
        enumerate: [101, 102]
      ndec:
        display: Decisions per input value per seed
        description: Counted decisions at each of the 9 input values in each seed's run
        enumerate: [16]
      t_period:
        display: Clock period of the noise bench
        description: >-
          Period of the noise bench's continuous clocking (shorter than the other benches' 20 ns: the reset
          check noise_hyst and noise_memory show that the reset is complete)
        unit: ns
        enumerate: [7]
      t_eval:
        display: Evaluation phase of the noise bench
        description: clk high (evaluation) for t_eval of each period, the reset (clk low) for the rest
        unit: ns
        enumerate: [4.5]
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [1.00]

  droop_step:
    display: Decisions under a supply step (droop)
    description: >-
      |vid| 5 mV (the specification's delay row's input; its delay is held against that row's limit).
      tb_droop.sch: the vdd and/or vlat rail's source (droop_vdd, droop_vlat in percent) steps down with
      a 100 ps edge at t_s after the clk pin's rising 50 % crossing and recovers at its falling edge, in
      each of the measured decisions k = 2 .. 11 (t_s = -0.5 ns, 0, 100 ps, 300 ps, 1 ns, each in one
      decision of each sign of vid: k = 2, 3 the first t_s, k = 4, 5 the second, ...), through the
      supply network rsup, cdec that the user provides (see rsup). The clk pin's edge is taken as the
      buffer input's 50 % time plus 180 ps (the buffer's delay, 176 to 185 ps over the corners). clk and
      rstn come through clkbuf on the undrooped Vdrv = vlat. Inputs as in tb_delay.sch (vid + for odd k,
      - for even k, switching mid-reset), times v(vdd source)/vdd when vcm_follow = 1. One data line
      per decision: vid t_s dd wrong glitch pin_vdd pin_vlat; the line's vid and t_s are its record's
      conditions. A run that stops before its end or misses a clk edge writes no line.
      droop_cases.py counts the distinct (sign of vid, t_s) decisions of the run (a repeated line is an
      error).
    spec:
      dd_step:
        display: Decision delay under the step, clk pin 50 % to the expected output's vdd/2 (nominal) crossing (1 s = none in the evaluation half)
        unit: ns
        maximum:
          value: 3
      wrong_step:
        display: Wrong or missing decision (1) at the end of the evaluation half (0.1 ns before clk falls), else 0; right = the expected output crossed vdd/2 and ends above 0.9 v(vdd pin), the other below 0.1 v(vdd pin)
        maximum:
          value: 0
      glitch_step:
        display: Peak of the losing output during the evaluation half as a fraction of the nominal vdd (the next gate's logic threshold 0.5)
        maximum:
          value: 0.5
      pin_vdd_step:
        display: Lowest voltage at the vdd pin during the evaluation half
        unit: V
      pin_vlat_step:
        display: Lowest voltage at the vlat pin during the evaluation half
        unit: V
      decisions_step:
        display: Distinct decisions (sign of vid, t_s) in the run's data file, 10 = five t_s with both signs
        minimum:
          value: 10
        maximum:
          value: 10
    tool:
      ngspice:
        template: tb_droop.sch
        format: ascii
        suffix: .data
        variables: [vid, t_s, dd_step, wrong_step, glitch_step, pin_vdd_step, pin_vlat_step]
        script: droop_cases.py
        script_variables: [decisions_step]
        spiceinit_path: bench/spiceinit
    conditions:
      t_s:
        display: Step time t_s
        description: >-
          Start of the step after the clk pin's rising 50 % crossing. Not a run condition: every run
          applies these five values, one per decision pair (the bench's .param ts1 .. ts5); each data
          line's t_s column (in s) is its record's t_s
        unit: ns
        enumerate: [-0.5, 0, 0.1, 0.3, 1]
      droop_vdd:
        enumerate: [0, 15]
      droop_vlat:
        enumerate: [0, 15]
      vcm_follow:
        enumerate: [0, 1]
      vid:
        unit: mV
        enumerate: [5]
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 1.00]

  droop_step_1mv:
    display: Decisions under a supply step (droop), |vid| 1 mV
    description: >-
      |vid| 1 mV: the decision (wrong_step) and the glitch held to their limits; the delay dd1_step is a
      figure (the specification's delay row is at 5 mV). Otherwise as droop_step:
      tb_droop.sch: the vdd and/or vlat rail's source (droop_vdd, droop_vlat in percent) steps down with
      a 100 ps edge at t_s after the clk pin's rising 50 % crossing and recovers at its falling edge, in
      each of the measured decisions k = 2 .. 11 (t_s = -0.5 ns, 0, 100 ps, 300 ps, 1 ns, each in one
      decision of each sign of vid: k = 2, 3 the first t_s, k = 4, 5 the second, ...), through the
      supply network rsup, cdec that the user provides (see rsup). The clk pin's edge is taken as the
      buffer input's 50 % time plus 180 ps (the buffer's delay, 176 to 185 ps over the corners). clk and
      rstn come through clkbuf on the undrooped Vdrv = vlat. Inputs as in tb_delay.sch (vid + for odd k,
      - for even k, switching mid-reset), times v(vdd source)/vdd when vcm_follow = 1. One data line
      per decision: vid t_s dd wrong glitch pin_vdd pin_vlat; the line's vid and t_s are its record's
      conditions. A run that stops before its end or misses a clk edge writes no line.
      droop_cases.py counts the distinct (sign of vid, t_s) decisions of the run (a repeated line is an
      error).
    spec:
      dd1_step:
        display: Decision delay under the step, clk pin 50 % to the expected output's vdd/2 (nominal) crossing (1 s = none in the evaluation half); a figure
        unit: ns
      wrong_step:
        display: Wrong or missing decision (1) at the end of the evaluation half (0.1 ns before clk falls), else 0; right = the expected output crossed vdd/2 and ends above 0.9 v(vdd pin), the other below 0.1 v(vdd pin)
        maximum:
          value: 0
      glitch_step:
        display: Peak of the losing output during the evaluation half as a fraction of the nominal vdd (the next gate's logic threshold 0.5)
        maximum:
          value: 0.5
      pin_vdd_step:
        display: Lowest voltage at the vdd pin during the evaluation half
        unit: V
      pin_vlat_step:
        display: Lowest voltage at the vlat pin during the evaluation half
        unit: V
      decisions_step:
        display: Distinct decisions (sign of vid, t_s) in the run's data file, 10 = five t_s with both signs
        minimum:
          value: 10
        maximum:
          value: 10
    tool:
      ngspice:
        template: tb_droop.sch
        format: ascii
        suffix: .data
        variables: [vid, t_s, dd1_step, wrong_step, glitch_step, pin_vdd_step, pin_vlat_step]
        script: droop_cases.py
        script_variables: [decisions_step]
        spiceinit_path: bench/spiceinit
    conditions:
      t_s:
        display: Step time t_s
        description: >-
          Start of the step after the clk pin's rising 50 % crossing. Not a run condition: every run
          applies these five values, one per decision pair (the bench's .param ts1 .. ts5); each data
          line's t_s column (in s) is its record's t_s
        unit: ns
        enumerate: [-0.5, 0, 0.1, 0.3, 1]
      droop_vdd:
        enumerate: [0, 15]
      droop_vlat:
        enumerate: [0, 15]
      vcm_follow:
        enumerate: [0, 1]
      vid:
        unit: mV
        enumerate: [1]
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 1.00]

  droop_ripple:
    display: Decisions under a supply ripple
    description: >-
      |vid| 5 mV (the specification's delay row's input; its delay is held against that row's limit).
      tb_droop_ripple.sch: a 100 mV peak-to-peak sine (50 mV around the nominal value) on the source of
      each rail whose droop condition is not 0 (droop_vdd, droop_vlat), at fclk*(1 + 1/16), so that its
      phase at the clk pin's rising edge walks 22.5 degrees per decision over the 16 measured decisions
      k = 2 .. 17 (phase (k - 2)*22.5 degrees; the source is nominal - 50 mV * sin(phase), falling
      through nominal at phase 0). Supply network, clock domain, inputs and the clk pin's edge as in
      droop_step. One data line per decision: vid phase dd wrong glitch pin_vdd pin_vlat; the line's vid
      and phase are its record's conditions (each phase has one sign of vid: + at odd k). A run that
      stops before its end or misses a clk edge writes no line. droop_cases.py counts the distinct
      (sign of vid, phase) decisions of the run (a repeated line is an error).
    spec:
      dd_ripple:
        display: Decision delay under the ripple, clk pin 50 % to the expected output's vdd/2 (nominal) crossing (1 s = none in the evaluation half)
        unit: ns
        maximum:
          value: 3
      wrong_ripple:
        display: Wrong or missing decision (1) at the end of the evaluation half, else 0 (as wrong_step)
        maximum:
          value: 0
      glitch_ripple:
        display: Peak of the losing output during the evaluation half as a fraction of the nominal vdd
        maximum:
          value: 0.5
      pin_vdd_ripple:
        display: Lowest voltage at the vdd pin during the evaluation half
        unit: V
      pin_vlat_ripple:
        display: Lowest voltage at the vlat pin during the evaluation half
        unit: V
      decisions_ripple:
        display: Distinct decisions (sign of vid, phase) in the run's data file, 16 = the 16 phases
        minimum:
          value: 16
        maximum:
          value: 16
    tool:
      ngspice:
        template: tb_droop_ripple.sch
        format: ascii
        suffix: .data
        variables: [vid, phase, dd_ripple, wrong_ripple, glitch_ripple, pin_vdd_ripple, pin_vlat_ripple]
        script: droop_cases.py
        script_variables: [decisions_ripple]
        spiceinit_path: bench/spiceinit
    conditions:
      phase:
        display: Ripple phase at the clk edge (degrees)
        description: >-
          The ripple's phase at the clk pin's rising edge of the decision, in degrees (0 to 337.5 in
          steps of 22.5). Not a run condition: every run walks through all 16; each data line's phase
          column is its record's phase
        enumerate: [0, 22.5, 45, 67.5, 90, 112.5, 135, 157.5, 180, 202.5, 225, 247.5, 270, 292.5, 315, 337.5]
      droop_vdd:
        enumerate: [0, 15]
      droop_vlat:
        enumerate: [0, 15]
      vcm_follow:
        enumerate: [0, 1]
      vid:
        unit: mV
        enumerate: [5]
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 1.00]

  droop_ripple_1mv:
    display: Decisions under a supply ripple, |vid| 1 mV
    description: >-
      |vid| 1 mV: the decision (wrong_ripple) and the glitch held to their limits; the delay dd1_ripple is a
      figure (the specification's delay row is at 5 mV). Otherwise as droop_ripple:
      tb_droop_ripple.sch: a 100 mV peak-to-peak sine (50 mV around the nominal value) on the source of
      each rail whose droop condition is not 0 (droop_vdd, droop_vlat), at fclk*(1 + 1/16), so that its
      phase at the clk pin's rising edge walks 22.5 degrees per decision over the 16 measured decisions
      k = 2 .. 17 (phase (k - 2)*22.5 degrees; the source is nominal - 50 mV * sin(phase), falling
      through nominal at phase 0). Supply network, clock domain, inputs and the clk pin's edge as in
      droop_step. One data line per decision: vid phase dd wrong glitch pin_vdd pin_vlat; the line's vid
      and phase are its record's conditions (each phase has one sign of vid: + at odd k). A run that
      stops before its end or misses a clk edge writes no line. droop_cases.py counts the distinct
      (sign of vid, phase) decisions of the run (a repeated line is an error).
    spec:
      dd1_ripple:
        display: Decision delay under the ripple, clk pin 50 % to the expected output's vdd/2 (nominal) crossing (1 s = none in the evaluation half); a figure
        unit: ns
      wrong_ripple:
        display: Wrong or missing decision (1) at the end of the evaluation half, else 0 (as wrong_step)
        maximum:
          value: 0
      glitch_ripple:
        display: Peak of the losing output during the evaluation half as a fraction of the nominal vdd
        maximum:
          value: 0.5
      pin_vdd_ripple:
        display: Lowest voltage at the vdd pin during the evaluation half
        unit: V
      pin_vlat_ripple:
        display: Lowest voltage at the vlat pin during the evaluation half
        unit: V
      decisions_ripple:
        display: Distinct decisions (sign of vid, phase) in the run's data file, 16 = the 16 phases
        minimum:
          value: 16
        maximum:
          value: 16
    tool:
      ngspice:
        template: tb_droop_ripple.sch
        format: ascii
        suffix: .data
        variables: [vid, phase, dd1_ripple, wrong_ripple, glitch_ripple, pin_vdd_ripple, pin_vlat_ripple]
        script: droop_cases.py
        script_variables: [decisions_ripple]
        spiceinit_path: bench/spiceinit
    conditions:
      phase:
        display: Ripple phase at the clk edge (degrees)
        description: >-
          The ripple's phase at the clk pin's rising edge of the decision, in degrees (0 to 337.5 in
          steps of 22.5). Not a run condition: every run walks through all 16; each data line's phase
          column is its record's phase
        enumerate: [0, 22.5, 45, 67.5, 90, 112.5, 135, 157.5, 180, 202.5, 225, 247.5, 270, 292.5, 315, 337.5]
      droop_vdd:
        enumerate: [0, 15]
      droop_vlat:
        enumerate: [0, 15]
      vcm_follow:
        enumerate: [0, 1]
      vid:
        unit: mV
        enumerate: [1]
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 1.00]

  droop_offset:
    display: Offset shift under a supply droop, Monte Carlo with input bisection
    description: >-
      Shift of each Monte Carlo sample's trip point when vdd and vlat step down together during the
      decision. tb_droop_offset.sch draws the samples exactly as tb_offset.sch does (setseed seed + i and
      mc_source in one ngspice process, the kit's _mm section, the same instance order: with samples = 40
      and seed = 1 the seeds are 1 to 40 and each sample has the offset bench's mismatch). vdd and vlat
      each come from an ideal source through rsup with cdec on the pin; the clock/reset buffers (clkbuf)
      stay on their own undrooped supply Vdrv = vlat. Per sample a short transient gives droop_tclk, the
      clk pin's rising vlat/2 crossing; then two 13-step bisections of vid over -409.6 mV .. +409.6 mV
      (0.1 mV bracket, tran 50 ps, reltol 1e-5, each step one transient from the reset state to the end
      of the first evaluation half-period, as the offset bench): first with the sources held
      (trip_nodroop), then with the sources stepping down by droop_vdd and droop_vlat percent (15 and 15:
      the rails together) with a 100 ps edge that starts droop_ts after droop_tclk and holding the drooped
      level to the read-out (trip_droop). droop_shift = trip_droop - trip_nodroop. droop_inrange is 1 when
      both bisections flipped within the range; droop_undecided counts the decisions of both with the
      outputs less than vdd/2 apart at the read-out. Data file: one line per sample, seed trip_nodroop
      trip_droop droop_shift droop_inrange droop_undecided droop_tclk. The script droop_offset.py gives
      droop_offset = |mean| + 3 sigma of the shifts (sigma with n - 1), droop_offset_mean and
      droop_offset_sigma, one value per simulation; a figure without a limit.
    spec:
      droop_offset:
        display: Absolute mean plus 3 sigma of the samples' trip-point shifts under the droop
        unit: mV
      droop_offset_mean:
        display: Mean shift of the samples (signed, trip with droop minus trip without)
        unit: mV
      droop_offset_sigma:
        display: Standard deviation of the shifts (n - 1)
        unit: mV
      trip_nodroop:
        display: Trip point of one sample without the droop (same supply network, sources held)
        unit: mV
      trip_droop:
        display: Trip point of one sample with the droop step
        unit: mV
      droop_shift:
        display: Shift of one sample's trip point, trip_droop - trip_nodroop
        unit: mV
      droop_inrange:
        display: Both trip points inside the bisection range (1 when both outputs won at least once in each bisection, else 0)
        minimum:
          value: 1
      droop_undecided:
        display: Undecided decisions of the sample in both bisections (outputs less than vdd/2 apart at the end of evaluation)
        maximum:
          value: 0
      droop_tclk:
        display: The clk pin's rising vlat/2 crossing in the sample's first transient (the step's time reference)
        unit: ns
    tool:
      ngspice:
        template: tb_droop_offset.sch
        format: ascii
        suffix: .data
        variables: [seed, trip_nodroop, trip_droop, droop_shift, droop_inrange, droop_undecided, droop_tclk]
        script: droop_offset.py
        script_variables: [droop_offset, droop_offset_mean, droop_offset_sigma]
        spiceinit_path: bench/spiceinit
    conditions:
      samples:
        enumerate: [40]
      seed:
        display: Seed
        description: >-
          First seed: sample i (i = 0 .. samples - 1) is drawn after setseed seed + i, as in the offset bench,
          so the seeds are seed to seed + samples - 1 and each sample is the offset bench's sample of that seed
        enumerate: [1]
      droop_vdd:
        enumerate: [15]
      droop_vlat:
        enumerate: [15]
      droop_ts:
        display: Droop step time
        description: >-
          Start of the droop step's 100 ps edge after the clk pin's rising vlat/2 crossing (droop_tclk).
          Of -0.5 ns, 0, 100 ps, 300 ps and 1 ns the shift was largest at -0.5 ns, then 0, at every
          corner, temperature and vcm run (runner, 40 samples; comparator/bench/README.md, Droop offset shift):
          the bench runs at -0.5 ns, a step that lasts through the whole decision
        unit: ps
        enumerate: [-500]
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]
      vcm:
        unit: V
        enumerate: [0.70, 1.00]

  area:
    display: Layout area
    description: Bounding-box area of the layout. The sign-off reads it from the LEF that Magic writes (ufcimlatch.signoff); CACE's magic_area is not run on a schematic characterisation.
    spec:
      area:
        display: Layout area
        unit: µm²
        maximum:
          value: 800
    tool: magic_area
