v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_droop: the comparator under a supply step (droop) applied in every measured decision, at t_s after the clk pin's rising edge} -900 -620 0 0 0.4 0.4 {}
T {each drooped rail (vdd pin, vlat pin) is fed from its own ideal source through rsup, with cdec from the pin to ground; droop_vdd / droop_vlat: percent step-down of each source} -900 -585 0 0 0.3 0.3 {}
T {clk and rstn reach the DUT through clkbuf (kit devices) on their own undrooped supply Vdrv = vlat (the user's clock domain); ideal pulses at the buffer inputs} -900 -560 0 0 0.3 0.3 {}
T {the step begins at tck + t_s (tck = the buffer input's 50 % time + 180 ps), 100 ps edge, and recovers (100 ps) at tck + tper/2; t_s = -0.5 ns, 0, 100 ps, 300 ps, 1 ns, two decisions each} -900 -535 0 0 0.3 0.3 {}
T {inputs (vcm +- vid/2) * (1 + vcm_follow * (v(vdd_src)/vdd - 1)): vcm_follow = 1 scales them with the vdd source (a column precharged from vdd); vid + for odd k, - for even k} -900 -510 0 0 0.3 0.3 {}
T {decisions k = 2 .. 11 measured; data file lines: vid t_s dd wrong glitch pin_vdd pin_vlat (SI; glitch as a fraction of vdd)} -900 -485 0 0 0.3 0.3 {}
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
C {bsource.sym} -900 300 0 0 {name=Bdd VAR=V FUNC="\{vdd\}*(1 - \{droop_vdd\}/100*v(dw))" m=1}
N -900 270 -900 250 {lab=vdd_src}
C {lab_pin.sym} -900 250 3 0 {name=l_Bdd_p lab=vdd_src}
N -900 330 -900 350 {lab=0}
C {lab_pin.sym} -900 350 1 0 {name=l_Bdd_n lab=0}
C {res.sym} -800 300 0 0 {name=Rsdd value="\{rsup\}" m=1}
N -800 270 -800 250 {lab=vdd_src}
C {lab_pin.sym} -800 250 3 0 {name=l_Rsdd_p lab=vdd_src}
N -800 330 -800 350 {lab=vdd}
C {lab_pin.sym} -800 350 1 0 {name=l_Rsdd_n lab=vdd}
C {capa.sym} -700 300 0 0 {name=Cddd m=1 value="\{cdec\}"}
N -700 270 -700 250 {lab=vdd}
C {lab_pin.sym} -700 250 3 0 {name=l_Cddd_p lab=vdd}
N -700 330 -700 350 {lab=0}
C {lab_pin.sym} -700 350 1 0 {name=l_Cddd_n lab=0}
C {bsource.sym} -600 300 0 0 {name=Blat VAR=V FUNC="\{vlat\}*(1 - \{droop_vlat\}/100*v(dw))" m=1}
N -600 270 -600 250 {lab=vlat_src}
C {lab_pin.sym} -600 250 3 0 {name=l_Blat_p lab=vlat_src}
N -600 330 -600 350 {lab=0}
C {lab_pin.sym} -600 350 1 0 {name=l_Blat_n lab=0}
C {res.sym} -500 300 0 0 {name=Rslat value="\{rsup\}" m=1}
N -500 270 -500 250 {lab=vlat_src}
C {lab_pin.sym} -500 250 3 0 {name=l_Rslat_p lab=vlat_src}
N -500 330 -500 350 {lab=vlat}
C {lab_pin.sym} -500 350 1 0 {name=l_Rslat_n lab=vlat}
C {capa.sym} -400 300 0 0 {name=Cdlat m=1 value="\{cdec\}"}
N -400 270 -400 250 {lab=vlat}
C {lab_pin.sym} -400 250 3 0 {name=l_Cdlat_p lab=vlat}
N -400 330 -400 350 {lab=0}
C {lab_pin.sym} -400 350 1 0 {name=l_Cdlat_n lab=0}
C {vsource.sym} -300 300 0 0 {name=Vdw value="pwl(0 0 \{tck1+1*tper+ts1\} 0 \{tck1+1*tper+ts1+tstep\} 1 \{tck1+1*tper+tper/2\} 1 \{tck1+1*tper+tper/2+tstep\} 0 \{tck1+2*tper+ts1\} 0 \{tck1+2*tper+ts1+tstep\} 1 \{tck1+2*tper+tper/2\} 1 \{tck1+2*tper+tper/2+tstep\} 0 \{tck1+3*tper+ts2\} 0 \{tck1+3*tper+ts2+tstep\} 1 \{tck1+3*tper+tper/2\} 1 \{tck1+3*tper+tper/2+tstep\} 0 \{tck1+4*tper+ts2\} 0 \{tck1+4*tper+ts2+tstep\} 1 \{tck1+4*tper+tper/2\} 1 \{tck1+4*tper+tper/2+tstep\} 0 \{tck1+5*tper+ts3\} 0 \{tck1+5*tper+ts3+tstep\} 1 \{tck1+5*tper+tper/2\} 1 \{tck1+5*tper+tper/2+tstep\} 0 \{tck1+6*tper+ts3\} 0 \{tck1+6*tper+ts3+tstep\} 1 \{tck1+6*tper+tper/2\} 1 \{tck1+6*tper+tper/2+tstep\} 0 \{tck1+7*tper+ts4\} 0 \{tck1+7*tper+ts4+tstep\} 1 \{tck1+7*tper+tper/2\} 1 \{tck1+7*tper+tper/2+tstep\} 0 \{tck1+8*tper+ts4\} 0 \{tck1+8*tper+ts4+tstep\} 1 \{tck1+8*tper+tper/2\} 1 \{tck1+8*tper+tper/2+tstep\} 0 \{tck1+9*tper+ts5\} 0 \{tck1+9*tper+ts5+tstep\} 1 \{tck1+9*tper+tper/2\} 1 \{tck1+9*tper+tper/2+tstep\} 0 \{tck1+10*tper+ts5\} 0 \{tck1+10*tper+ts5+tstep\} 1 \{tck1+10*tper+tper/2\} 1 \{tck1+10*tper+tper/2+tstep\} 0)" savecurrent=false}
N -300 270 -300 250 {lab=dw}
C {lab_pin.sym} -300 250 3 0 {name=l_Vdw_p lab=dw}
N -300 330 -300 350 {lab=0}
C {lab_pin.sym} -300 350 1 0 {name=l_Vdw_n lab=0}
C {vsource.sym} -900 500 0 0 {name=Vdrv value="\{vlat\}" savecurrent=false}
N -900 470 -900 450 {lab=vdrv}
C {lab_pin.sym} -900 450 3 0 {name=l_Vdrv_p lab=vdrv}
N -900 530 -900 550 {lab=0}
C {lab_pin.sym} -900 550 1 0 {name=l_Vdrv_n lab=0}
C {vsource.sym} -800 500 0 0 {name=Vss value=0 savecurrent=false}
N -800 470 -800 450 {lab=vss}
C {lab_pin.sym} -800 450 3 0 {name=l_Vss_p lab=vss}
N -800 530 -800 550 {lab=0}
C {lab_pin.sym} -800 550 1 0 {name=l_Vss_n lab=0}
C {vsource.sym} -700 500 0 0 {name=Vclk value="pulse(0 \{vlat\} \{td0\} \{tedge\} \{tedge\} \{tper/2-tedge\} \{tper\})" savecurrent=false}
N -700 470 -700 450 {lab=clk_in}
C {lab_pin.sym} -700 450 3 0 {name=l_Vclk_p lab=clk_in}
N -700 530 -700 550 {lab=0}
C {lab_pin.sym} -700 550 1 0 {name=l_Vclk_n lab=0}
C {vsource.sym} -600 500 0 0 {name=Vrst value="pulse(0 \{vlat\} \{td0+tdr\} \{tedge\} \{tedge\} \{tper/2-tedge\} \{tper\})" savecurrent=false}
N -600 470 -600 450 {lab=rstn_in}
C {lab_pin.sym} -600 450 3 0 {name=l_Vrst_p lab=rstn_in}
N -600 530 -600 550 {lab=0}
C {lab_pin.sym} -600 550 1 0 {name=l_Vrst_n lab=0}
C {ammeter.sym} -500 500 0 0 {name=Vclkm savecurrent=false}
N -500 470 -500 450 {lab=clk_drv}
C {lab_pin.sym} -500 450 3 0 {name=l_Vclkm_p lab=clk_drv}
N -500 530 -500 550 {lab=clk}
C {lab_pin.sym} -500 550 1 0 {name=l_Vclkm_n lab=clk}
C {ammeter.sym} -400 500 0 0 {name=Vrstm savecurrent=false}
N -400 470 -400 450 {lab=rstn_drv}
C {lab_pin.sym} -400 450 3 0 {name=l_Vrstm_p lab=rstn_drv}
N -400 530 -400 550 {lab=rstn}
C {lab_pin.sym} -400 550 1 0 {name=l_Vrstm_n lab=rstn}
C {vsource.sym} -300 500 0 0 {name=Vsg value="pulse(1 -1 \{tsw\} \{tin\} \{tin\} \{tper-tin\} \{2*tper\})" savecurrent=false}
N -300 470 -300 450 {lab=sg}
C {lab_pin.sym} -300 450 3 0 {name=l_Vsg_p lab=sg}
N -300 530 -300 550 {lab=0}
C {lab_pin.sym} -300 550 1 0 {name=l_Vsg_n lab=0}
C {bsource.sym} -200 500 0 0 {name=Binp VAR=V FUNC="(\{vcm\} + v(sg)*\{va\}/2)*(1 + \{vcm_follow\}*(v(vdd_src)/\{vdd\} - 1))" m=1}
N -200 470 -200 450 {lab=inp}
C {lab_pin.sym} -200 450 3 0 {name=l_Binp_p lab=inp}
N -200 530 -200 550 {lab=0}
C {lab_pin.sym} -200 550 1 0 {name=l_Binp_n lab=0}
C {bsource.sym} -100 500 0 0 {name=Binn VAR=V FUNC="(\{vcm\} - v(sg)*\{va\}/2)*(1 + \{vcm_follow\}*(v(vdd_src)/\{vdd\} - 1))" m=1}
N -100 470 -100 450 {lab=inn}
C {lab_pin.sym} -100 450 3 0 {name=l_Binn_p lab=inn}
N -100 530 -100 550 {lab=0}
C {lab_pin.sym} -100 550 1 0 {name=l_Binn_n lab=0}
C {capa.sym} 0 500 0 0 {name=Cloadp m=1 value="\{cl\}"}
N 0 470 0 450 {lab=outp}
C {lab_pin.sym} 0 450 3 0 {name=l_Cloadp_p lab=outp}
N 0 530 0 550 {lab=0}
C {lab_pin.sym} 0 550 1 0 {name=l_Cloadp_n lab=0}
C {capa.sym} 100 500 0 0 {name=Cloadn m=1 value="\{cl\}"}
N 100 470 100 450 {lab=outn}
C {lab_pin.sym} 100 450 3 0 {name=l_Cloadn_p lab=outn}
N 100 530 100 550 {lab=0}
C {lab_pin.sym} 100 550 1 0 {name=l_Cloadn_n lab=0}
C {code_shown.sym} 400 -460 0 0 {name=SETUP only_toplevel=true place=header value="** Conditions: CACE placeholders, substituted per run (by CACE or by the project's runner)
.param vdd=CACE\{vdd\} vlat=CACE\{vlat\} vcm=CACE\{vcm\} vid=CACE\{vid\} tdr=CACE\{t_dR\} cl=CACE\{cload\} fclk=CACE\{fclk\}
** Supply network (per drooped rail: ideal source -> rsup -> pin, cdec from the pin to ground), droop in percent of the rail
.param rsup=CACE\{rsup\} cdec=CACE\{cdec\} droop_vdd=CACE\{droop_vdd\} droop_vlat=CACE\{droop_vlat\} vcm_follow=CACE\{vcm_follow\}
** |vid|: decision k sees +va for odd k, -va for even k (v(sg) toggles every period, mid-reset)
.param va=\{abs(vid)\}
** Clock at the buffer input: period tper = 1/fclk, 50 ps edges, first rising edge at td0; rstn = clk delayed by tdr
.param tper=\{1/fclk\} tedge=50p td0=1n
** Inputs switch at tsw (3/4 of the first period: the middle of the reset phase) and every period after, edges tin
.param tsw=\{td0+0.75*tper\} tin=100p
** Time origin of the droop: the clk pin's 50 % rising crossing of decision k is taken as tck1 + (k-1)*tper,
** the buffer input's 50 % time (td0 + tedge/2) plus tbuf = 180 ps, the buffer's delay (176-185 ps over the corners)
.param tbuf=180p tck1=\{td0+tedge/2+tbuf\}
** Step: v(dw) = 1 from tck1 + (k-1)*tper + t_s (100 ps edge) to the clk pin's ideal fall, tck1 + (k-1)*tper + tper/2
** (100 ps edge back), in every measured decision k = 2 .. 11; t_s of decision k = ts(floor((k-2)/2)+1): both signs per t_s
.param tstep=100p ts1=-0.5n ts2=0 ts3=100p ts4=300p ts5=1n
.csparam ts1=\{ts1\}
.csparam ts2=\{ts2\}
.csparam ts3=\{ts3\}
.csparam ts4=\{ts4\}
.csparam ts5=\{ts5\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option num_threads=1
"}
C {code_shown.sym} 400 -160 0 0 {name=MEASURE only_toplevel=true value=".control
set num_threads=1
* 11 clock periods: decision k = 1 settles, k = 2 .. 11 (vid < 0 for even k, > 0 for odd k) are measured
let tper = 1/CACE\{fclk\}
let tstopv = 1n + 10.5*tper + 0.5n
tran 5p $&tstopv
* a run that did not reach its stop time, or lacks a decision, writes no line
let tlast = 0
let tlast = time[length(time)-1]
let vhc = 0.5*CACE\{vlat\}
let vh = 0.5*CACE\{vdd\}
let vdnom = CACE\{vdd\}
let va = abs(CACE\{vid\})
let nd = 10
let r_vid = vector(nd)
let r_case = vector(nd)
let r_dd = vector(nd)
let r_wrong = vector(nd)
let r_glitch = vector(nd)
let r_pdd = vector(nd)
let r_plat = vector(nd)
let nfound = 0
* the five t_s (the .param ts1 .. ts5 through .csparam); decision k has tsv[floor((k - 2)/2)]
compose tsv values $&ts1 $&ts2 $&ts3 $&ts4 $&ts5
let k = 2
while k le 11
  let i = k - 2
  let tc = -1
  let tout = -1
  let vlose = 1
  let vwin = 0
  let vlend = 1
  let vddend = 0
  let pdd = 0
  let plat = 0
  meas tran tc when v(clk)=$&vhc rise=$&k
  let tend = tc + 0.5*tper - 0.1n
  let vcase = tsv[floor((k - 2)/2)]
  if k - 2*floor(k/2) eq 1
    let vs = va
    meas tran tout when v(outp)=$&vh rise=1 td=$&tc
    meas tran vlose max v(outn) from=$&tc to=$&tend
    meas tran vwin find v(outp) at=$&tend
    meas tran vlend find v(outn) at=$&tend
  else
    let vs = -va
    meas tran tout when v(outn)=$&vh rise=1 td=$&tc
    meas tran vlose max v(outp) from=$&tc to=$&tend
    meas tran vwin find v(outn) at=$&tend
    meas tran vlend find v(outp) at=$&tend
  end
  meas tran vddend find v(vdd) at=$&tend
  meas tran pdd min v(vdd) from=$&tc to=$&tend
  meas tran plat min v(vlat) from=$&tc to=$&tend
* a crossing after the evaluation phase (tend) belongs to a later decision: counted as none
  if tout gt tend
    let tout = -1
  end
* no crossing of the expected output: delay = 1 s (no decision); wrong = 0 only when the expected output
* crossed vdd/2 and ends the evaluation above 0.9 v(vdd pin) with the other output below 0.1 v(vdd pin)
  let tdel = 1
  let wr = 1
  if tout gt 0
    let tdel = tout - tc
    if vwin gt 0.9*vddend
      if vlend lt 0.1*vddend
        let wr = 0
      end
    end
  end
  if tc gt 0
    let nfound = nfound + 1
  end
  let r_vid[i] = vs
  let r_case[i] = vcase
  let r_dd[i] = tdel
  let r_wrong[i] = wr
  let r_glitch[i] = vlose/vdnom
  let r_pdd[i] = pdd
  let r_plat[i] = plat
  let k = k + 1
end
if tlast lt tstopv - 1p
  echo tb_droop: the transient stopped at $&tlast s before its stop time $&tstopv s: no data line written
else
  if nfound lt nd
    echo tb_droop: $&nfound of $&nd clk pin crossings found: no data line written
  else
    let i = 0
    while i lt nd
      let a1 = r_vid[i]
      let a2 = r_case[i]
      let a3 = r_dd[i]
      let a4 = r_wrong[i]
      let a5 = r_glitch[i]
      let a6 = r_pdd[i]
      let a7 = r_plat[i]
      if i eq 0
        echo $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 > CACE\{filename\}_CACE\{N\}.data
      else
        echo $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 >> CACE\{filename\}_CACE\{N\}.data
      end
      let i = i + 1
    end
  end
end
quit
.endc
"}
