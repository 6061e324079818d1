v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_offset: input offset by Monte Carlo (kit mismatch, _mm sections) and bisection of vid per sample} -900 -620 0 0 0.4 0.4 {}
T {clk and rstn reach the DUT through clkbuf (kit devices) on their own supply Vdrv = vlat; ideal pulses at the buffer inputs} -900 -585 0 0 0.3 0.3 {}
T {per sample i: setseed seed+i, mc_source; 13 steps from the reset state, each one tran to the end of the first evaluation half-period} -900 -560 0 0 0.3 0.3 {}
T {inputs: DC sources vcm +- vid/2 set by alter; vid bracket +-409.6 mV, 13 steps to a 0.1 mV bracket, trip = bracket midpoint} -900 -535 0 0 0.3 0.3 {}
T {data file lines (one per sample): seed trip lo hi inrange undecided (SI)} -900 -510 0 0 0.3 0.3 {}
C {comparator.sym} 0 0 0 0 {name=x1}
N -140 -60 -180 -60 {lab=inp}
C {lab_pin.sym} -180 -60 0 0 {name=l_x1_inp lab=inp}
N -140 -20 -180 -20 {lab=inn}
C {lab_pin.sym} -180 -20 0 0 {name=l_x1_inn lab=inn}
N -140 20 -180 20 {lab=clk}
C {lab_pin.sym} -180 20 0 0 {name=l_x1_clk lab=clk}
N -140 60 -180 60 {lab=rstn}
C {lab_pin.sym} -180 60 0 0 {name=l_x1_rstn lab=rstn}
N 140 -20 180 -20 {lab=outp}
C {lab_pin.sym} 180 -20 0 1 {name=l_x1_outp lab=outp}
N 140 20 180 20 {lab=outn}
C {lab_pin.sym} 180 20 0 1 {name=l_x1_outn lab=outn}
N -40 -120 -40 -160 {lab=vdd}
C {lab_pin.sym} -40 -160 3 0 {name=l_x1_vdd lab=vdd}
N 40 -120 40 -160 {lab=vlat}
C {lab_pin.sym} 40 -160 3 0 {name=l_x1_vlat lab=vlat}
N 0 120 0 160 {lab=vss}
C {lab_pin.sym} 0 160 1 0 {name=l_x1_vss lab=vss}
C {clkbuf.sym} -600 -200 0 0 {name=xclk}
N -680 -200 -720 -200 {lab=clk_in}
C {lab_pin.sym} -720 -200 0 0 {name=l_xclk_a lab=clk_in}
N -520 -200 -480 -200 {lab=clk}
C {lab_pin.sym} -480 -200 0 1 {name=l_xclk_y lab=clk}
N -600 -260 -600 -280 {lab=vdrv}
C {lab_pin.sym} -600 -280 3 0 {name=l_xclk_vdrv lab=vdrv}
N -600 -140 -600 -120 {lab=vss}
C {lab_pin.sym} -600 -120 1 0 {name=l_xclk_vss lab=vss}
C {clkbuf.sym} -600 40 0 0 {name=xrst}
N -680 40 -720 40 {lab=rstn_in}
C {lab_pin.sym} -720 40 0 0 {name=l_xrst_a lab=rstn_in}
N -520 40 -480 40 {lab=rstn}
C {lab_pin.sym} -480 40 0 1 {name=l_xrst_y lab=rstn}
N -600 -20 -600 -40 {lab=vdrv}
C {lab_pin.sym} -600 -40 3 0 {name=l_xrst_vdrv lab=vdrv}
N -600 100 -600 120 {lab=vss}
C {lab_pin.sym} -600 120 1 0 {name=l_xrst_vss lab=vss}
C {vsource.sym} -900 300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
N -900 270 -900 250 {lab=vdd}
C {lab_pin.sym} -900 250 3 0 {name=l_Vdd_p lab=vdd}
N -900 330 -900 350 {lab=0}
C {lab_pin.sym} -900 350 1 0 {name=l_Vdd_n lab=0}
C {vsource.sym} -800 300 0 0 {name=Vlat value="\{vlat\}" savecurrent=false}
N -800 270 -800 250 {lab=vlat}
C {lab_pin.sym} -800 250 3 0 {name=l_Vlat_p lab=vlat}
N -800 330 -800 350 {lab=0}
C {lab_pin.sym} -800 350 1 0 {name=l_Vlat_n lab=0}
C {vsource.sym} -700 300 0 0 {name=Vdrv value="\{vlat\}" savecurrent=false}
N -700 270 -700 250 {lab=vdrv}
C {lab_pin.sym} -700 250 3 0 {name=l_Vdrv_p lab=vdrv}
N -700 330 -700 350 {lab=0}
C {lab_pin.sym} -700 350 1 0 {name=l_Vdrv_n lab=0}
C {vsource.sym} -600 300 0 0 {name=Vss value=0 savecurrent=false}
N -600 270 -600 250 {lab=vss}
C {lab_pin.sym} -600 250 3 0 {name=l_Vss_p lab=vss}
N -600 330 -600 350 {lab=0}
C {lab_pin.sym} -600 350 1 0 {name=l_Vss_n lab=0}
C {vsource.sym} -500 300 0 0 {name=Vclk value="pulse(0 \{vlat\} \{td0\} \{tedge\} \{tedge\} \{tper/2-tedge\} \{tper\})" savecurrent=false}
N -500 270 -500 250 {lab=clk_in}
C {lab_pin.sym} -500 250 3 0 {name=l_Vclk_p lab=clk_in}
N -500 330 -500 350 {lab=0}
C {lab_pin.sym} -500 350 1 0 {name=l_Vclk_n lab=0}
C {vsource.sym} -400 300 0 0 {name=Vrst value="pulse(0 \{vlat\} \{td0+tdr\} \{tedge\} \{tedge\} \{tper/2-tedge\} \{tper\})" savecurrent=false}
N -400 270 -400 250 {lab=rstn_in}
C {lab_pin.sym} -400 250 3 0 {name=l_Vrst_p lab=rstn_in}
N -400 330 -400 350 {lab=0}
C {lab_pin.sym} -400 350 1 0 {name=l_Vrst_n lab=0}
C {vsource.sym} -100 300 0 0 {name=Vinp value="dc \{vcm\}" savecurrent=false}
N -100 270 -100 250 {lab=inp}
C {lab_pin.sym} -100 250 3 0 {name=l_Vinp_p lab=inp}
N -100 330 -100 350 {lab=0}
C {lab_pin.sym} -100 350 1 0 {name=l_Vinp_n lab=0}
C {vsource.sym} 0 300 0 0 {name=Vinn value="dc \{vcm\}" savecurrent=false}
N 0 270 0 250 {lab=inn}
C {lab_pin.sym} 0 250 3 0 {name=l_Vinn_p lab=inn}
N 0 330 0 350 {lab=0}
C {lab_pin.sym} 0 350 1 0 {name=l_Vinn_n lab=0}
C {capa.sym} 100 300 0 0 {name=Cloadp m=1 value="\{cl\}"}
N 100 270 100 250 {lab=outp}
C {lab_pin.sym} 100 250 3 0 {name=l_Cloadp_p lab=outp}
N 100 330 100 350 {lab=0}
C {lab_pin.sym} 100 350 1 0 {name=l_Cloadp_n lab=0}
C {capa.sym} 200 300 0 0 {name=Cloadn m=1 value="\{cl\}"}
N 200 270 200 250 {lab=outn}
C {lab_pin.sym} 200 250 3 0 {name=l_Cloadn_p lab=outn}
N 200 330 200 350 {lab=0}
C {lab_pin.sym} 200 350 1 0 {name=l_Cloadn_n lab=0}
C {code_shown.sym} 400 -460 0 0 {name=SETUP only_toplevel=true place=header value="** Conditions: CACE placeholders, substituted per run (by CACE or by the project's runner)
.param vdd=CACE\{vdd\} vlat=CACE\{vlat\} vcm=CACE\{vcm\} tdr=CACE\{t_dR\} cl=CACE\{cload\} fclk=CACE\{fclk\}
** Clock at the buffer input: period tper = 1/fclk, 50 ps edges, first rising edge at td0; rstn = clk delayed by tdr
.param tper=\{1/fclk\} tedge=50p td0=1n
** Models with mismatch: the corner's _mm section (MC_MM_SWITCH = 1); the control loop redraws it per sample
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}_mm
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option num_threads=1
** Tight relative tolerance: the decision hangs on a differential signal of a fraction of a mV on nodes near 1 V.
** With the default reltol (1e-3) and 20 ps steps, trip points were up to 1.7 mV off those of 2 ps and 5 ps steps
** (tt, 27 C, vcm 1.00 V); with reltol 1e-5 and 50 ps steps they stayed within one 0.1 mV bracket of 5 ps steps
** at reltol 1e-5 (tt 27, ss -40, ff 85 C; vcm 1.00 V; 8 samples each)
.option reltol=1e-5
"}
C {code_shown.sym} 400 -160 0 0 {name=MEASURE only_toplevel=true value=".control
set num_threads=1
* Per sample i = 0 .. samples-1: setseed seed+i and mc_source redraw the kit's mismatch (no .option
* seed in this deck: it would be re-applied at every mc_source). Then vid is bisected over
* -vrange .. +vrange in nsteps steps; each step is one transient from the reset operating point
* (clk low at t = 0) to the end of the first evaluation half-period (td0 + tper/2), where the
* decision is the sign of v(outp) - v(outn): outp high means vid is above the trip point.
* Every vector is made here, before the first analysis (plot const), so that the lets in the loop
* update these; each transient's plot is destroyed once its decision is read.
let vcm = CACE\{vcm\}
let vh = 0.5*CACE\{vdd\}
let tper = 1/CACE\{fclk\}
let tstop = 1n + 0.5*tper
let tstep = 50p
let vrange = 409.6m
let nsteps = 13
let nsamp = CACE\{samples\}
let seed0 = CACE\{seed\}
let i = 0
let sd = 0
let k = 0
let vid = 0
let dstep = 0
let lo = 0
let hi = 0
let vp = 0
let vn = 0
let d = 0
let tlast = 0
let nup = 0
let ndn = 0
let und = 0
let inr = 0
let trip = 0
let ok = 0
let nlines = 0
let nbad = 0
save outp outn
while i lt nsamp
  let sd = seed0 + i
  setseed $&sd
  mc_source
  let vid = 0
  let dstep = vrange/2
  let lo = -vrange
  let hi = vrange
  let nup = 0
  let ndn = 0
  let und = 0
  let ok = 1
  let k = 0
  while k lt nsteps
    let vp = vcm + vid/2
    let vn = vcm - vid/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran $&tstep $&tstop
    let tlast = time[length(time)-1]
    let d = v(outp)[length(time)-1] - v(outn)[length(time)-1]
    destroy all
* a transient that stopped short of its stop time spoils the sample: it gets no data line
    if tlast lt tstop - 1p
      let ok = 0
    end
* undecided: the outputs less than vdd/2 apart at the end of evaluation (counted, sign still used)
    if abs(d) lt vh
      let und = und + 1
    end
    if d gt 0
      let hi = vid
      let nup = nup + 1
      let vid = vid - dstep
    else
      let lo = vid
      let ndn = ndn + 1
      let vid = vid + dstep
    end
    let dstep = dstep/2
    let k = k + 1
  end
* in range: the decision flipped within the bracket (both outputs won at least once)
  let inr = 0
  if nup gt 0
    if ndn gt 0
      let inr = 1
    end
  end
  let trip = (lo + hi)/2
  if ok eq 1
    if nlines eq 0
      echo $&sd $&trip $&lo $&hi $&inr $&und > CACE\{filename\}_CACE\{N\}.data
    else
      echo $&sd $&trip $&lo $&hi $&inr $&und >> CACE\{filename\}_CACE\{N\}.data
    end
    let nlines = nlines + 1
  else
    let nbad = nbad + 1
    echo tb_offset: seed $&sd: a transient stopped before its stop time $&tstop s: no data line written
  end
  echo tb_offset: seed $&sd trip $&trip lo $&lo hi $&hi inrange $&inr undecided $&und
  let i = i + 1
end
echo tb_offset: $&nlines data lines and $&nbad samples without a line
quit
.endc
"}
