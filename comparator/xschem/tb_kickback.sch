v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_kickback: kickback onto floating input nodes; 3 decisions: k = 1 settles, k = 2 (vid < 0) and k = 3 (vid > 0) measured} -900 -620 0 0 0.4 0.4 {}
T {clk and rstn reach the DUT through clkbuf (kit devices) on their own supply Vdrv = vlat; ideal pulses at the buffer inputs; Vclkm / Vrstm: 0 V ammeters at the pins} -900 -585 0 0 0.3 0.3 {}
T {each input is cin to vss, charged from its source (vcm +- |vid|/2) through a bench switch (swc = 1: closed); the switches open topen = tper/20 before each ideal clk edge} -900 -560 0 0 0.3 0.3 {}
T {and close tclose = tper/10 after the ideal clk fall; the sources change mid-reset while the switches are closed} -900 -535 0 0 0.3 0.3 {}
T {kb_inp / kb_inn = peak |v - v(t_k)| while open, kickback = the greater, kb_residual = the greater |dv| at t_k + tper/2; data file lines: vid kickback kb_inp kb_inn kb_residual (V)} -900 -510 0 0 0.3 0.3 {}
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
C {vsource.sym} -100 300 0 0 {name=Vsrcp value="pulse(\{vcm+va/2\} \{vcm-va/2\} \{tsw\} \{tin\} \{tin\} \{tper-tin\} \{2*tper\})" savecurrent=false}
N -100 270 -100 250 {lab=srcp}
C {lab_pin.sym} -100 250 3 0 {name=l_Vsrcp_p lab=srcp}
N -100 330 -100 350 {lab=0}
C {lab_pin.sym} -100 350 1 0 {name=l_Vsrcp_n lab=0}
C {vsource.sym} 0 300 0 0 {name=Vsrcn value="pulse(\{vcm-va/2\} \{vcm+va/2\} \{tsw\} \{tin\} \{tin\} \{tper-tin\} \{2*tper\})" savecurrent=false}
N 0 270 0 250 {lab=srcn}
C {lab_pin.sym} 0 250 3 0 {name=l_Vsrcn_p lab=srcn}
N 0 330 0 350 {lab=0}
C {lab_pin.sym} 0 350 1 0 {name=l_Vsrcn_n lab=0}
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
C {switch_ngspice.sym} -900 600 0 0 {name=Sp model=swin device_model=""}
N -900 570 -900 550 {lab=srcp}
C {lab_pin.sym} -900 550 3 0 {name=l_Sp_p lab=srcp}
N -900 630 -900 650 {lab=inp}
C {lab_pin.sym} -900 650 1 0 {name=l_Sp_m lab=inp}
N -940 600 -960 600 {lab=swc}
C {lab_pin.sym} -960 600 0 0 {name=l_Sp_cp lab=swc}
N -940 620 -960 620 {lab=0}
C {lab_pin.sym} -960 620 0 0 {name=l_Sp_cm lab=0}
C {switch_ngspice.sym} -740 600 0 0 {name=Sn model=swin device_model=""}
N -740 570 -740 550 {lab=srcn}
C {lab_pin.sym} -740 550 3 0 {name=l_Sn_p lab=srcn}
N -740 630 -740 650 {lab=inn}
C {lab_pin.sym} -740 650 1 0 {name=l_Sn_m lab=inn}
N -780 600 -800 600 {lab=swc}
C {lab_pin.sym} -800 600 0 0 {name=l_Sn_cp lab=swc}
N -780 620 -800 620 {lab=0}
C {lab_pin.sym} -800 620 0 0 {name=l_Sn_cm lab=0}
C {capa.sym} -900 800 0 0 {name=Cinp m=1 value="\{cin\}"}
N -900 770 -900 750 {lab=inp}
C {lab_pin.sym} -900 750 3 0 {name=l_Cinp_p lab=inp}
N -900 830 -900 850 {lab=vss}
C {lab_pin.sym} -900 850 1 0 {name=l_Cinp_n lab=vss}
C {capa.sym} -740 800 0 0 {name=Cinn m=1 value="\{cin\}"}
N -740 770 -740 750 {lab=inn}
C {lab_pin.sym} -740 750 3 0 {name=l_Cinn_p lab=inn}
N -740 830 -740 850 {lab=vss}
C {lab_pin.sym} -740 850 1 0 {name=l_Cinn_n lab=vss}
C {vsource.sym} -600 600 0 0 {name=Vswc value="pulse(1 0 \{td0-topen\} \{tedge\} \{tedge\} \{topen+tper/2+tclose-tedge\} \{tper\})" savecurrent=false}
N -600 570 -600 550 {lab=swc}
C {lab_pin.sym} -600 550 3 0 {name=l_Vswc_p lab=swc}
N -600 630 -600 650 {lab=0}
C {lab_pin.sym} -600 650 1 0 {name=l_Vswc_n lab=0}
C {code_shown.sym} 400 -460 0 0 {name=SETUP only_toplevel=true place=header value="** Conditions: CACE placeholders, substituted per run (by CACE or by the project's runner)
.param vdd=CACE\{vdd\} vlat=CACE\{vlat\} vcm=CACE\{vcm\} vid=CACE\{vid\} tdr=CACE\{t_dR\} cl=CACE\{cload\} fclk=CACE\{fclk\} cin=CACE\{cin\}
** |vid|: decision k sees +va for odd k, -va for even k (the input pulse toggles every period, mid-reset)
.param va=\{abs(vid)\}
** Clock at the buffer input: period tper = 1/fclk, 50 ps edges, first rising edge at td0; rstn = clk delayed by tdr
.param tper=\{1/fclk\} tedge=50p td0=1n
** Inputs switch at tsw (3/4 of the first period: the middle of the reset phase) and every period after, edges tin
.param tsw=\{td0+0.75*tper\} tin=100p
** Input switches: open (swc 1 -> 0) at td0 + (k-1) tper - topen, close again at td0 + (k-1) tper + tper/2 + tclose (swc edges tedge, threshold 0.5)
.param topen=\{tper/20\} tclose=\{tper/10\}
.model swin sw vt=0.5 vh=0 ron=10 roff=1e12
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option num_threads=1
"}
C {code_shown.sym} 400 -160 0 0 {name=MEASURE only_toplevel=true value=".control
set num_threads=1
* decision k at the k-th rising edge of the ideal clk source, t_k = td0 + (k-1) tper (td0 = 1 ns); 3 decisions
let tper = 1/CACE\{fclk\}
let td0 = 1n
let tstopv = td0 + 2.6*tper + 1n
tran 5p $&tstopv
let tlast = 0
let tlast = time[length(time)-1]
let va = abs(CACE\{vid\})
let nok = 0
let kb_k = vector(4)*0
let kbp_k = vector(4)*0
let kbn_k = vector(4)*0
let res_k = vector(4)*0
* per decision: reference = v(input) at t_k (the switches opened tper/20 before; the clk pin has not moved yet);
* peak window t_k .. t_k + tper/2 + tper/10 (the switches close again); residual at t_k + tper/2 (ideal clk fall)
let k = 2
while k le 3
  let tk = td0 + (k-1)*tper
  let tf = tk + 0.5*tper
  let tc = tf + 0.1*tper
  let r_p = -100
  let r_n = -100
  let e_p = -100
  let e_n = -100
  let hi_p = -100
  let lo_p = -100
  let hi_n = -100
  let lo_n = -100
  meas tran r_p find v(inp) at=$&tk
  meas tran r_n find v(inn) at=$&tk
  meas tran e_p find v(inp) at=$&tf
  meas tran e_n find v(inn) at=$&tf
  meas tran hi_p max v(inp) from=$&tk to=$&tc
  meas tran lo_p min v(inp) from=$&tk to=$&tc
  meas tran hi_n max v(inn) from=$&tk to=$&tc
  meas tran lo_n min v(inn) from=$&tk to=$&tc
* log only (not in the data file): the peaks within the evaluation phase alone, t_k .. t_k + tper/2
  let ehi_p = 0
  let elo_p = 0
  let ehi_n = 0
  let elo_n = 0
  meas tran ehi_p max v(inp) from=$&tk to=$&tf
  meas tran elo_p min v(inp) from=$&tk to=$&tf
  meas tran ehi_n max v(inn) from=$&tk to=$&tf
  meas tran elo_n min v(inn) from=$&tk to=$&tf
  let found = (r_p gt -100) + (r_n gt -100) + (e_p gt -100) + (e_n gt -100) + (hi_p gt -100) + (lo_p gt -100) + (hi_n gt -100) + (lo_n gt -100)
  if found eq 8
    let nok = nok + 1
    let kbp = hi_p - r_p
    if r_p - lo_p gt kbp
      let kbp = r_p - lo_p
    end
    let kbn = hi_n - r_n
    if r_n - lo_n gt kbn
      let kbn = r_n - lo_n
    end
    let kb = kbp
    if kbn gt kb
      let kb = kbn
    end
    let res = abs(e_p - r_p)
    if abs(e_n - r_n) gt res
      let res = abs(e_n - r_n)
    end
    let kb_k[k] = kb
    let kbp_k[k] = kbp
    let kbn_k[k] = kbn
    let res_k[k] = res
    let ev_p = max(abs(ehi_p - r_p), abs(r_p - elo_p))
    let ev_n = max(abs(ehi_n - r_n), abs(r_n - elo_n))
    echo tb_kickback: k $&k at $&tk inp $&r_p inn $&r_n, peaks kb_inp $&kbp kb_inn $&kbn, at $&tf inp $&e_p inn $&e_n, peaks within evaluation only inp $&ev_p inn $&ev_n
  end
  let k = k + 1
end
* lines only if the transient reached its stop time and both decisions were measured
if nok eq 2
  if tlast ge tstopv - 1p
* data file lines (k = 2: vid < 0, then k = 3: vid > 0): vid kickback kb_inp kb_inn kb_residual
    let vs = -va
    let a1 = kb_k[2]
    let a2 = kbp_k[2]
    let a3 = kbn_k[2]
    let a4 = res_k[2]
    echo $&vs $&a1 $&a2 $&a3 $&a4 > CACE\{filename\}_CACE\{N\}.data
    let vs = va
    let a1 = kb_k[3]
    let a2 = kbp_k[3]
    let a3 = kbn_k[3]
    let a4 = res_k[3]
    echo $&vs $&a1 $&a2 $&a3 $&a4 >> CACE\{filename\}_CACE\{N\}.data
  else
    echo tb_kickback: the transient stopped at $&tlast s before its stop time $&tstopv s: no data line written
  end
else
  echo tb_kickback: $&nok of 2 decisions measured: no data line written
end
quit
.endc
"}
