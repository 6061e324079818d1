v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_droop_offset: offset shift under a supply droop, per Monte Carlo sample (kit mismatch, _mm sections): trip point by bisection without and with the step} -900 -620 0 0 0.4 0.4 {}
T {clk and rstn reach the DUT through clkbuf (kit devices) on their own undrooped supply Vdrv = vlat (the user's clock domain); ideal pulses at the buffer inputs} -900 -585 0 0 0.3 0.3 {}
T {supply network: vdd and vlat each from an ideal source through rsup, with cdec on the pin; the droop: the ideal sources step down by droop_vdd and droop_vlat percent with a 100 ps edge at t_clk + droop_ts} -900 -560 0 0 0.3 0.3 {}
T {t_clk: the clk pin's rising vlat/2 crossing, measured per sample in a short undrooped transient before the bisections; per sample the same draws as tb_offset.sch (setseed seed+i, mc_source)} -900 -535 0 0 0.3 0.3 {}
T {per sample: 13-step bisection of vid (+-409.6 mV to a 0.1 mV bracket) without the step, then with it; data line: seed trip_nodroop trip_droop droop_shift droop_inrange droop_undecided droop_tclk (SI)} -900 -510 0 0 0.3 0.3 {}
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
C {vsource.sym} -900 300 0 0 {name=Vdd value="pulse(\{vdd\} \{vdd\} 0 100p 100p 1 2)" savecurrent=false}
N -900 270 -900 250 {lab=vdd_s}
C {lab_pin.sym} -900 250 3 0 {name=l_Vdd_p lab=vdd_s}
N -900 330 -900 350 {lab=0}
C {lab_pin.sym} -900 350 1 0 {name=l_Vdd_n lab=0}
C {vsource.sym} -800 300 0 0 {name=Vlat value="pulse(\{vlat\} \{vlat\} 0 100p 100p 1 2)" savecurrent=false}
N -800 270 -800 250 {lab=vlat_s}
C {lab_pin.sym} -800 250 3 0 {name=l_Vlat_p lab=vlat_s}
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
C {res.sym} -900 500 0 0 {name=Rsupdd m=1 value="\{rsup\}"}
N -900 470 -900 450 {lab=vdd_s}
C {lab_pin.sym} -900 450 3 0 {name=l_Rsupdd_p lab=vdd_s}
N -900 530 -900 550 {lab=vdd}
C {lab_pin.sym} -900 550 1 0 {name=l_Rsupdd_n lab=vdd}
C {capa.sym} -800 500 0 0 {name=Cdecdd m=1 value="\{cdec\}"}
N -800 470 -800 450 {lab=vdd}
C {lab_pin.sym} -800 450 3 0 {name=l_Cdecdd_p lab=vdd}
N -800 530 -800 550 {lab=0}
C {lab_pin.sym} -800 550 1 0 {name=l_Cdecdd_n lab=0}
C {res.sym} -700 500 0 0 {name=Rsuplat m=1 value="\{rsup\}"}
N -700 470 -700 450 {lab=vlat_s}
C {lab_pin.sym} -700 450 3 0 {name=l_Rsuplat_p lab=vlat_s}
N -700 530 -700 550 {lab=vlat}
C {lab_pin.sym} -700 550 1 0 {name=l_Rsuplat_n lab=vlat}
C {capa.sym} -600 500 0 0 {name=Cdeclat m=1 value="\{cdec\}"}
N -600 470 -600 450 {lab=vlat}
C {lab_pin.sym} -600 450 3 0 {name=l_Cdeclat_p lab=vlat}
N -600 530 -600 550 {lab=0}
C {lab_pin.sym} -600 550 1 0 {name=l_Cdeclat_n lab=0}
C {code_shown.sym} 400 -460 0 0 {name=SETUP only_toplevel=true place=header value="** Conditions: CACE placeholders, substituted per run (by CACE or by the project's runner)
.param vdd=CACE\{vdd\} vlat=CACE\{vlat\} vcm=CACE\{vcm\} tdr=CACE\{t_dR\} cl=CACE\{cload\} fclk=CACE\{fclk\}
** Supply network of the drooped rails vdd and vlat (each: ideal source, rsup in series, cdec on the pin)
.param rsup=CACE\{rsup\} cdec=CACE\{cdec\}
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
* Per sample i = 0 .. samples-1: setseed seed+i and mc_source redraw the kit's mismatch exactly as
* tb_offset.sch does (same seeds, same instance order: x1, xclk, xrst; the bench's R, C and sources
* draw nothing; no .option seed in this deck). Then two bisections of vid over -vrange .. +vrange in
* nsteps steps, each step one transient from the reset operating point (clk low at t = 0) to the end
* of the first evaluation half-period (td0 + tper/2), the decision the sign of v(outp) - v(outn) there:
* First one short transient (vid = 0, to tcstop) gives tclk, the clk pin's rising vlat/2 crossing.
*   pass 0, no droop: the ideal sources Vdd and Vlat hold vdd and vlat (through rsup, cdec on the pins);
*           their pulse has the same times as in pass 1 (same breakpoints), only no step;
*   pass 1, the droop: the ideal sources step down by droop_vdd and droop_vlat percent (to
*           (1 - droop_vdd/100) vdd and (1 - droop_vlat/100) vlat) with a tsedge = 100 ps edge
*           starting at tclk + droop_ts, and stay there to the read-out.
* The clock/reset buffers' supply Vdrv is not drooped. shift = trip with droop - trip without.
* Every vector is made here, before the first analysis (plot const), so that the lets in the loop
* update these; each transient's plot is destroyed once its decision is read.
let vcm = CACE\{vcm\}
let vdd0 = CACE\{vdd\}
let vlat0 = CACE\{vlat\}
let vh = 0.5*CACE\{vdd\}
let vclkh = 0.5*CACE\{vlat\}
let vddl = vdd0*(1 - CACE\{droop_vdd\}/100)
let vlatl = vlat0*(1 - CACE\{droop_vlat\}/100)
let ts = CACE\{droop_ts\}
let tsedge = 100p
let tper = 1/CACE\{fclk\}
let tstop = 1n + 0.5*tper
let tstep = 50p
let tcstop = 2n
let vrange = 409.6m
let nsteps = 13
let nsamp = CACE\{samples\}
let seed0 = CACE\{seed\}
let i = 0
let sd = 0
let ph = 0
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
let trip0 = 0
let trip1 = 0
let inr0 = 0
let inr1 = 0
let und0 = 0
let shift = 0
let tclk = 0
let tdroop = 0
let ok = 0
let nlines = 0
let nbad = 0
save outp outn clk
while i lt nsamp
  let sd = seed0 + i
  setseed $&sd
  mc_source
  let ok = 1
  let und = 0
  let tclk = -1
  alter @vdd[pulse] = [ $&vdd0 $&vdd0 0 $&tsedge $&tsedge 1 2 ]
  alter @vlat[pulse] = [ $&vlat0 $&vlat0 0 $&tsedge $&tsedge 1 2 ]
  alter vinp dc = $&vcm
  alter vinn dc = $&vcm
  tran $&tstep $&tcstop
  meas tran tclkpin when v(clk)=$&vclkh rise=1
  let tclk = tclkpin
  destroy all
* no clk crossing found: the step has no time reference; the sample gets no data line
  if tclk lt 0
    let ok = 0
    let tclk = 1n
  end
  let tdroop = tclk + ts
  let ph = 0
  while ph lt 2
    if ph eq 0
      alter @vdd[pulse] = [ $&vdd0 $&vdd0 $&tdroop $&tsedge $&tsedge 1 2 ]
      alter @vlat[pulse] = [ $&vlat0 $&vlat0 $&tdroop $&tsedge $&tsedge 1 2 ]
    else
      alter @vdd[pulse] = [ $&vdd0 $&vddl $&tdroop $&tsedge $&tsedge 1 2 ]
      alter @vlat[pulse] = [ $&vlat0 $&vlatl $&tdroop $&tsedge $&tsedge 1 2 ]
    end
    let vid = 0
    let dstep = vrange/2
    let lo = -vrange
    let hi = vrange
    let nup = 0
    let ndn = 0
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
* undecided: the outputs less than vdd/2 apart at the end of evaluation (counted over both passes)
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
    if ph eq 0
      let trip0 = trip
      let inr0 = inr
      let und0 = und
    else
      let trip1 = trip
      let inr1 = inr
    end
    let ph = ph + 1
  end
  let shift = trip1 - trip0
  let inr = inr0*inr1
  if ok eq 1
    if nlines eq 0
      echo $&sd $&trip0 $&trip1 $&shift $&inr $&und $&tclk > CACE\{filename\}_CACE\{N\}.data
    else
      echo $&sd $&trip0 $&trip1 $&shift $&inr $&und $&tclk >> CACE\{filename\}_CACE\{N\}.data
    end
    let nlines = nlines + 1
  else
    let nbad = nbad + 1
    echo tb_droop_offset: seed $&sd: a transient stopped before its stop time $&tstop s or the clk pin did not cross vlat/2: no data line written
  end
  echo tb_droop_offset: seed $&sd trip_nodroop $&trip0 trip_droop $&trip1 shift $&shift inrange $&inr undecided $&und of_which_without_droop $&und0 tclk $&tclk
  let i = i + 1
end
echo tb_droop_offset: $&nlines data lines and $&nbad samples without a line
quit
.endc
"}
