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
