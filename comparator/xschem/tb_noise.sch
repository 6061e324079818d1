v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_noise: input-referred noise, decision probability P(outp wins) against vid, fitted with the Q-function} -900 -620 0 0 0.4 0.4 {}
T {clk and rstn reach the DUT through clkbuf (kit devices) on Vdrv = vlat; ideal pulses at the buffer inputs, period t_period, high for t_eval, rstn delayed by t_dR} -900 -585 0 0 0.3 0.3 {}
T {vid = v(s3): Vmu (the noiseless trip point, set by the control block) + Epre (decision 1 only: +-10 mV, stage 1) + Egrid (9 levels in turn, the step set by the control block)} -900 -560 0 0 0.3 0.3 {}
T {the DUT netlist carries the transient noise sources (the runner's dut_filter ufcimlatch.noise_check:bench_dut); .param noise_en switches them off (stage 1) and on (stage 2)} -900 -535 0 0 0.3 0.3 {}
T {data file lines: vid dec_p dec_n prev_p hyst vres (SI), one per noisy decision; comparator/cace/scripts/noise_fit.py fits them} -900 -510 0 0 0.3 0.3 {}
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
N -520 -200 -480 -200 {lab=clk_drv}
C {lab_pin.sym} -480 -200 0 1 {name=l_xclk_y lab=clk_drv}
N -600 -260 -600 -280 {lab=vdrv}
C {lab_pin.sym} -600 -280 3 0 {name=l_xclk_vdrv lab=vdrv}
N -600 -140 -600 -120 {lab=vss}
C {lab_pin.sym} -600 -120 1 0 {name=l_xclk_vss lab=vss}
C {clkbuf.sym} -600 40 0 0 {name=xrst}
N -680 40 -720 40 {lab=rstn_in}
C {lab_pin.sym} -720 40 0 0 {name=l_xrst_a lab=rstn_in}
N -520 40 -480 40 {lab=rstn_drv}
C {lab_pin.sym} -480 40 0 1 {name=l_xrst_y lab=rstn_drv}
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
C {vsource.sym} -500 300 0 0 {name=Vclk value="pulse(0 \{vlat\} \{td0\} \{tedge\} \{tedge\} \{teval-tedge\} \{tper\})" savecurrent=false}
N -500 270 -500 250 {lab=clk_in}
C {lab_pin.sym} -500 250 3 0 {name=l_Vclk_p lab=clk_in}
N -500 330 -500 350 {lab=0}
C {lab_pin.sym} -500 350 1 0 {name=l_Vclk_n lab=0}
C {vsource.sym} -400 300 0 0 {name=Vrst value="pulse(0 \{vlat\} \{td0+tdr\} \{tedge\} \{tedge\} \{teval-tedge\} \{tper\})" savecurrent=false}
N -400 270 -400 250 {lab=rstn_in}
C {lab_pin.sym} -400 250 3 0 {name=l_Vrst_p lab=rstn_in}
N -400 330 -400 350 {lab=0}
C {lab_pin.sym} -400 350 1 0 {name=l_Vrst_n lab=0}
C {ammeter.sym} -300 300 0 0 {name=Vclkm savecurrent=false}
N -300 270 -300 250 {lab=clk_drv}
C {lab_pin.sym} -300 250 3 0 {name=l_Vclkm_p lab=clk_drv}
N -300 330 -300 350 {lab=clk}
C {lab_pin.sym} -300 350 1 0 {name=l_Vclkm_n lab=clk}
C {ammeter.sym} -200 300 0 0 {name=Vrstm savecurrent=false}
N -200 270 -200 250 {lab=rstn_drv}
C {lab_pin.sym} -200 250 3 0 {name=l_Vrstm_p lab=rstn_drv}
N -200 330 -200 350 {lab=rstn}
C {lab_pin.sym} -200 350 1 0 {name=l_Vrstm_n lab=rstn}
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
C {vsource.sym} -900 560 0 0 {name=Vcm value="\{vcm\}" savecurrent=false}
N -900 530 -900 510 {lab=cm}
C {lab_pin.sym} -900 510 3 0 {name=l_Vcm_p lab=cm}
N -900 590 -900 610 {lab=0}
C {lab_pin.sym} -900 610 1 0 {name=l_Vcm_n lab=0}
C {vsource.sym} -800 560 0 0 {name=Vmu value="dc 0" savecurrent=false}
N -800 530 -800 510 {lab=s1}
C {lab_pin.sym} -800 510 3 0 {name=l_Vmu_p lab=s1}
N -800 590 -800 610 {lab=0}
C {lab_pin.sym} -800 610 1 0 {name=l_Vmu_n lab=0}
C {vsource.sym} -700 560 0 0 {name=Vpresh value="pwl(0 1 \{tsw\} 1 \{tsw+tin\} 0)" savecurrent=false}
N -700 530 -700 510 {lab=presh}
C {lab_pin.sym} -700 510 3 0 {name=l_Vpresh_p lab=presh}
N -700 590 -700 610 {lab=0}
C {lab_pin.sym} -700 610 1 0 {name=l_Vpresh_n lab=0}
C {vsource.sym} -600 560 0 0 {name=Vgrsh value="pwl(0 -4 \{tsw\} -4 \{tsw+tin\} -3 \{tsw+tper\} -3 \{tsw+tper+tin\} -2 \{tsw+2*tper\} -2 \{tsw+2*tper+tin\} -1 \{tsw+3*tper\} -1 \{tsw+3*tper+tin\} 0 \{tsw+4*tper\} 0 \{tsw+4*tper+tin\} 1 \{tsw+5*tper\} 1 \{tsw+5*tper+tin\} 2 \{tsw+6*tper\} 2 \{tsw+6*tper+tin\} 3 \{tsw+7*tper\} 3 \{tsw+7*tper+tin\} 4 \{tsw+8*tper\} 4 \{tsw+8*tper+tin\} -4 \{tsw+9*tper\} -4 r=\{tsw\})" savecurrent=false}
N -600 530 -600 510 {lab=grsh}
C {lab_pin.sym} -600 510 3 0 {name=l_Vgrsh_p lab=grsh}
N -600 590 -600 610 {lab=0}
C {lab_pin.sym} -600 610 1 0 {name=l_Vgrsh_n lab=0}
C {vcvs.sym} -380 560 0 0 {name=Epre value=0}
N -380 530 -380 510 {lab=s2}
C {lab_pin.sym} -380 510 3 0 {name=l_Epre_p lab=s2}
N -380 590 -380 610 {lab=s1}
C {lab_pin.sym} -380 610 1 0 {name=l_Epre_m lab=s1}
N -420 540 -440 540 {lab=presh}
C {lab_pin.sym} -440 540 0 0 {name=l_Epre_cp lab=presh}
N -420 580 -440 580 {lab=0}
C {lab_pin.sym} -440 580 0 0 {name=l_Epre_cm lab=0}
C {vcvs.sym} -180 560 0 0 {name=Egrid value=0}
N -180 530 -180 510 {lab=s3}
C {lab_pin.sym} -180 510 3 0 {name=l_Egrid_p lab=s3}
N -180 590 -180 610 {lab=s2}
C {lab_pin.sym} -180 610 1 0 {name=l_Egrid_m lab=s2}
N -220 540 -240 540 {lab=grsh}
C {lab_pin.sym} -240 540 0 0 {name=l_Egrid_cp lab=grsh}
N -220 580 -240 580 {lab=0}
C {lab_pin.sym} -240 580 0 0 {name=l_Egrid_cm lab=0}
C {vcvs.sym} 20 560 0 0 {name=Einp value=0.5}
N 20 530 20 510 {lab=inp}
C {lab_pin.sym} 20 510 3 0 {name=l_Einp_p lab=inp}
N 20 590 20 610 {lab=cm}
C {lab_pin.sym} 20 610 1 0 {name=l_Einp_m lab=cm}
N -20 540 -40 540 {lab=s3}
C {lab_pin.sym} -40 540 0 0 {name=l_Einp_cp lab=s3}
N -20 580 -40 580 {lab=0}
C {lab_pin.sym} -40 580 0 0 {name=l_Einp_cm lab=0}
C {vcvs.sym} 220 560 0 0 {name=Einn value=-0.5}
N 220 530 220 510 {lab=inn}
C {lab_pin.sym} 220 510 3 0 {name=l_Einn_p lab=inn}
N 220 590 220 610 {lab=cm}
C {lab_pin.sym} 220 610 1 0 {name=l_Einn_m lab=cm}
N 180 540 160 540 {lab=s3}
C {lab_pin.sym} 160 540 0 0 {name=l_Einn_cp lab=s3}
N 180 580 160 580 {lab=0}
C {lab_pin.sym} 160 580 0 0 {name=l_Einn_cm lab=0}
C {code_shown.sym} 400 -460 0 0 {name=SETUP only_toplevel=true place=header value="** Conditions: CACE placeholders, substituted per run (by CACE or by the project's runner)
.param vdd=CACE\{vdd\} vlat=CACE\{vlat\} vcm=CACE\{vcm\} tdr=CACE\{t_dR\} cl=CACE\{cload\} tper=CACE\{t_period\} teval=CACE\{t_eval\}
** Clock at the buffer input: period tper, high (evaluation) for teval, 50 ps edges, first
** rising edge at td0 (an odd value: see the control block); rstn = clk delayed by tdr
.param tedge=50p td0=1.0037n
** The inputs switch at tsw (the middle of the first reset phase) and every period after, edges tin
.param tsw=\{td0+teval+0.5*(tper-teval)\} tin=100p
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
** The DUT netlist (the runner's dut_filter ufcimlatch.noise_check:bench_dut, around ufcimlatch.noise.bench_dut)
** carries the noise sources, their switch .param noise_en and .option seed (the seed condition); the
** control block switches noise_en
.option num_threads=1
"}
C {code_shown.sym} 1400 -460 0 0 {name=MEASURE only_toplevel=true value=".control
set num_threads=1
* Stage 1 runs with the noise sources off (see the header), stage 2 with them on.
alterparam noise_en=0
reset
save v(clk) v(outp) v(outn) v(x1.latn) v(x1.latp) v(x1.sn) v(x1.sp)
* Every vector used across analyses is defined here, before the first one (it then lives in the
* const plot; a `let` after an analysis would make a vector that the next analysis hides).
* Bench times are odd offsets from round numbers, so that no bench breakpoint falls on a noise
* source's sample time (such a coincidence stops ngspice with: Timestep too small).
let tper = CACE\{t_period\}
let tev = CACE\{t_eval\}
let td0v = 1.0037n
let vh = 0.5*CACE\{vdd\}
let vhc = 0.5*CACE\{vlat\}
let vlatv = CACE\{vlat\}
let ndecv = CACE\{ndec\}
let vstepmin = 0.08m
let vstepmax = 1.2m
let nlev = 9
let ncyc = 1 + nlev*ndecv
let npil = 3
let pstep = 0.4m
let ncycp = 1 + nlev*npil
let tstopp = td0v + (ncycp - 1)*tper + tev + 0.3113n
let perr = 0
let sglo = 0
let sghi = 0
let sgm = 0
let epred = 0
let kk = 0
let sigp = 0
let vstepv = 0
let tstop1 = td0v + tper + tev + 0.3113n
let tstop2 = td0v + (ncyc - 1)*tper + tev + 0.3113n
let ok = 1
let tlast = 0
let lo = 0
let hi = 0
let mid = 0
let i = 0
let j = 0
let tc = -1
let tr = 0
let te = 0
let d2 = -10
let r1 = -10
let r2 = -10
let r3 = -10
let r4 = -10
let vres = 0
let tripp = 0
let tripn = 0
let mu0 = 0
let hyst = 0
let c = 0
let lvl = 0
let vd = 0
let dv = -10
let dp = 0
let dn = 0
let prev = 0
* =============================================================================================
* Stage 1 (noise off): the noiseless trip point by bisection (12 steps over +-4 mV: 2 uV), twice:
* decision 2 bisected after decision 1 forced to outp (vid = +10 mV), then after decision 1 forced
* to outn (-10 mV). One transient per step, from the reset operating point (clk low) to the end of
* decision 2's evaluation. trip(after outp) - trip(after outn) is the reset's memory (hysteresis);
* vres, the largest |v - vlat| of latn, latp, sn, sp 0.2 ns before decision 2's clk edge.
alter egrid gain = 0
let j = 0
while j lt 2
  if j eq 0
    alter epre gain = 10m
  else
    alter epre gain = -10m
  end
  let lo = -4m
  let hi = 4m
  let i = 0
  while i lt 12
    let mid = 0.5*(lo+hi)
    alter vmu dc = $&mid
    tran 5p $&tstop1
    let tlast = time[length(time)-1]
    if tlast lt tstop1*(1 - 1e-5) - 1p
      let ok = 0
    end
    let tc = -1
    meas tran tc when v(clk)=$&vhc rise=2
    if tc lt 0
      let ok = 0
    end
    let tr = tc + tev - 0.15n
    let d2 = -10
    meas tran d2 find v(outp) at=$&tr
    if d2 lt -1
      let ok = 0
    end
    if d2 gt vh
      let hi = mid
    else
      let lo = mid
    end
    let i = i + 1
  end
  let te = tc - 0.2n
  let r1 = -10
  let r2 = -10
  let r3 = -10
  let r4 = -10
  meas tran r1 find v(x1.latn) at=$&te
  meas tran r2 find v(x1.latp) at=$&te
  meas tran r3 find v(x1.sn) at=$&te
  meas tran r4 find v(x1.sp) at=$&te
  if r1 lt -1
    let ok = 0
  end
  if r2 lt -1
    let ok = 0
  end
  if r3 lt -1
    let ok = 0
  end
  if r4 lt -1
    let ok = 0
  end
  if abs(r1 - vlatv) gt vres
    let vres = abs(r1 - vlatv)
  end
  if abs(r2 - vlatv) gt vres
    let vres = abs(r2 - vlatv)
  end
  if abs(r3 - vlatv) gt vres
    let vres = abs(r3 - vlatv)
  end
  if abs(r4 - vlatv) gt vres
    let vres = abs(r4 - vlatv)
  end
  if j eq 0
    let tripp = 0.5*(lo+hi)
  else
    let tripn = 0.5*(lo+hi)
  end
  let j = j + 1
end
let mu0 = 1e-8*floor(0.5*(tripp + tripn)/1e-8 + 0.5)
let hyst = tripp - tripn
echo tb_noise stage 1: trip after outp $&tripp V, after outn $&tripn V, reset residual $&vres V
* =============================================================================================
* Stage 2 (noise on). Decision c (c >= 1, the c-th rising clk edge) sees
* vid = mu0 + (((c-1) mod 9) - 4)*step (the grid source steps mid-reset); decision 1 starts from
* the operating point and is not counted (it is decision 2's previous decision).
* A decision: outp high (> vdd/2) and outn low at the end of the evaluation phase (0.15 ns before
* the clk pin falls) = outp wins; outn high and outp low = outn wins; else undecided.
alterparam noise_en=1
reset
save v(clk) v(outp) v(outn)
alter vmu dc = $&mu0
alter epre gain = 0
* ---- 2a, pilot: step pstep = 0.4 mV, npil = 3 decisions per value, the same random sequence in
* every run (setseed 7919), so that every run of a condition set (each seed) gets the same step.
* The count perr of decisions against the sign of their offset (outp wins below mu0, outn above)
* gives sigp: the sigma at which npil * sum_k 2 Q(k pstep / sigma), k = 1..4, equals perr (at least
* 0.5), Q(z) taken as 1/(1 + exp(1.702 z)) (within 0.01), bisected in log(sigma) over 0.02..20 mV.
* The main stage's step is 0.6 sigp within vstepmin .. vstepmax (the grid then spans +-2.4 sigp).
alter egrid gain = $&pstep
setseed 7919
tran 5p $&tstopp
let tlast = time[length(time)-1]
if tlast lt tstopp*(1 - 1e-5) - 1p
  let ok = 0
end
let tc = -1
meas tran tc when v(clk)=$&vhc rise=1
if tc lt 0
  let ok = 0
end
let dd = (v(outp) gt vh) - (v(outn) gt vh)
let perr = 0
let c = 2
let lvl = 1
while c le ncycp
  let tr = tc + (c-1)*tper + tev - 0.15n
  let dv = -10
  meas tran dv find dd at=$&tr
  if dv lt -1.5
    let ok = 0
  end
  if lvl lt 4
    if dv gt 0.5
      let perr = perr + 1
    end
  end
  if lvl gt 4
    if dv lt -0.5
      let perr = perr + 1
    end
  end
  let lvl = lvl + 1
  if lvl eq nlev
    let lvl = 0
  end
  let c = c + 1
end
if perr lt 0.5
  let perr = 0.5
end
let sglo = log(0.02m)
let sghi = log(20m)
let i = 0
while i lt 40
  let sgm = 0.5*(sglo + sghi)
  let epred = 0
  let kk = 1
  while kk le 4
    let epred = epred + 2*npil/(1 + exp(1.702*kk*pstep/exp(sgm)))
    let kk = kk + 1
  end
  if epred gt perr
    let sghi = sgm
  else
    let sglo = sgm
  end
  let i = i + 1
end
let sigp = exp(0.5*(sglo + sghi))
let vstepv = 0.6*sigp
if vstepv lt vstepmin
  let vstepv = vstepmin
end
if vstepv gt vstepmax
  let vstepv = vstepmax
end
let vstepv = 1e-8*floor(vstepv/1e-8 + 0.5)
echo tb_noise pilot: $&perr decisions against the sign of the offset, sigma about $&sigp V, step $&vstepv V
* ---- 2b, the decisions of the fit: step vstepv, ndec decisions per value, the run's seed
alter egrid gain = $&vstepv
setseed CACE\{seed\}
tran 5p $&tstop2
let tlast = time[length(time)-1]
if tlast lt tstop2*(1 - 1e-5) - 1p
  let ok = 0
end
let tc = -1
meas tran tc when v(clk)=$&vhc rise=1
if tc lt 0
  let ok = 0
end
let dd = (v(outp) gt vh) - (v(outn) gt vh)
if ok gt 0
  let c = 1
  let lvl = 0
  while c le ncyc
    let tr = tc + (c-1)*tper + tev - 0.15n
    let dv = -10
    meas tran dv find dd at=$&tr
    let dp = 0
    let dn = 0
    if dv gt 0.5
      let dp = 1
    end
    if dv lt -0.5
      let dn = 1
    end
    if dv lt -1.5
      let ok = 0
    end
    let vd = mu0 + (lvl - 4)*vstepv
    if c eq 2
      echo $&vd $&dp $&dn $&prev $&hyst $&vres > CACE\{filename\}_CACE\{N\}.data
    end
    if c gt 2
      echo $&vd $&dp $&dn $&prev $&hyst $&vres >> CACE\{filename\}_CACE\{N\}.data
    end
    let prev = dp
    let lvl = lvl + 1
    if lvl eq nlev
      let lvl = 0
    end
    let c = c + 1
  end
end
if ok lt 1
  echo tb_noise: a transient stopped before its stop time or a measurement failed: no data file
  shell rm -f CACE\{filename\}_CACE\{N\}.data
end
quit
.endc
"}
