v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_energy: energy per decision at fclk; 6 decisions: k = 1, 2 settle, k = 3..6 measured} -900 -620 0 0 0.4 0.4 {}
T {clk and rstn reach the DUT through clkbuf (kit devices) on their own supply Vdrv = vlat; ideal pulses at the buffer inputs; Vclkm / Vrstm: 0 V ammeters at the pins} -900 -585 0 0 0.3 0.3 {}
T {energy of decision k = integral over one clock period (clk pin rising 50 % crossing k to crossing k+1) of v*i of Vdd, Vlat, the clk pin and the rstn pin} -900 -560 0 0 0.3 0.3 {}
T {e_driver = what Vdrv (the two buffers' supply) delivered in the same period: reported beside, not in energy; input sources and loads' sources are not counted} -900 -535 0 0 0.3 0.3 {}
T {vid alternates (+ odd k, - even k); data file lines: vid energy e_driver e_vdd e_vlat e_clk e_rstn (J), + line = mean of k = 3, 5, - line = mean of k = 4, 6} -900 -510 0 0 0.3 0.3 {}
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
C {vsource.sym} -100 300 0 0 {name=Vinp value="pulse(\{vcm+va/2\} \{vcm-va/2\} \{tsw\} \{tin\} \{tin\} \{tper-tin\} \{2*tper\})" savecurrent=false}
N -100 270 -100 250 {lab=inp}
C {lab_pin.sym} -100 250 3 0 {name=l_Vinp_p lab=inp}
N -100 330 -100 350 {lab=0}
C {lab_pin.sym} -100 350 1 0 {name=l_Vinp_n lab=0}
C {vsource.sym} 0 300 0 0 {name=Vinn value="pulse(\{vcm-va/2\} \{vcm+va/2\} \{tsw\} \{tin\} \{tin\} \{tper-tin\} \{2*tper\})" savecurrent=false}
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
.param vdd=CACE\{vdd\} vlat=CACE\{vlat\} vcm=CACE\{vcm\} vid=CACE\{vid\} tdr=CACE\{t_dR\} cl=CACE\{cload\} fclk=CACE\{fclk\}
** |vid|: decision k sees +va for odd k, -va for even k (the input pulse toggles every period, mid-reset)
.param va=\{abs(vid)\}
** Clock at the buffer input: period tper = 1/fclk, 50 ps edges, first rising edge at td0; rstn = clk delayed by tdr
.param tper=\{1/fclk\} tedge=50p td0=1n
** Inputs switch at tsw (3/4 of the first period: the middle of the reset phase) and every period after, edges tin
.param tsw=\{td0+0.75*tper\} tin=100p
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option num_threads=1
"}
C {code_shown.sym} 400 -160 0 0 {name=MEASURE only_toplevel=true value=".control
set num_threads=1
* decision k at the k-th rising clk edge; 6 decisions; the 7th clk edge closes the window of the 6th
let tper = 1/CACE\{fclk\}
let tstopv = 1n + 6*tper + 2n
tran 5p $&tstopv
let tlast = 0
let tlast = time[length(time)-1]
let va = abs(CACE\{vid\})
let vhc = 0.5*CACE\{vlat\}
* power delivered: ngspice's current of a voltage source is positive when it flows through the source
* from its + node to its - node, so a supply that delivers power has i < 0 and p = -v*i.
* Vclkm / Vrstm have + at the buffer output and - at the pin: i > 0 flows into the pin, p = v(pin)*i.
let p_vdd = -v(vdd)*i(Vdd)
let p_vlat = -v(vlat)*i(Vlat)
let p_drv = -v(vdrv)*i(Vdrv)
let p_clk = v(clk)*i(Vclkm)
let p_rst = v(rstn)*i(Vrstm)
let e_vdd = vector(7)*0
let e_vlat = vector(7)*0
let e_drv = vector(7)*0
let e_clk = vector(7)*0
let e_rst = vector(7)*0
let nok = 0
* window of decision k: the clk pin's rising vlat/2 crossing k to crossing k+1 (one clock period)
let k = 3
while k le 6
  let kk = k + 1
  let ta = -1
  let tb = -1
  meas tran ta when v(clk)=$&vhc rise=$&k
  meas tran tb when v(clk)=$&vhc rise=$&kk
  if ta gt 0
    if tb gt ta
      let nok = nok + 1
      meas tran ev integ p_vdd from=$&ta to=$&tb
      meas tran el integ p_vlat from=$&ta to=$&tb
      meas tran ed integ p_drv from=$&ta to=$&tb
      meas tran ec integ p_clk from=$&ta to=$&tb
      meas tran er integ p_rst from=$&ta to=$&tb
      let e_vdd[k] = ev
      let e_vlat[k] = el
      let e_drv[k] = ed
      let e_clk[k] = ec
      let e_rst[k] = er
      let e_k = ev + el + ec + er
      echo tb_energy: k $&k from $&ta to $&tb energy $&e_k e_vdd $&ev e_vlat $&el e_clk $&ec e_rstn $&er e_driver $&ed
    end
  end
  let k = k + 1
end
let e_tot = e_vdd + e_vlat + e_clk + e_rst
* lines only if the transient reached its stop time and all four windows were found
if nok eq 4
  if tlast ge tstopv - 1p
* data file lines: vid energy e_driver e_vdd e_vlat e_clk e_rstn; + sign: mean of k = 3, 5; - sign: mean of k = 4, 6
    let vs = va
    let m1 = (e_tot[3]+e_tot[5])/2
    let m2 = (e_drv[3]+e_drv[5])/2
    let m3 = (e_vdd[3]+e_vdd[5])/2
    let m4 = (e_vlat[3]+e_vlat[5])/2
    let m5 = (e_clk[3]+e_clk[5])/2
    let m6 = (e_rst[3]+e_rst[5])/2
    echo $&vs $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 > CACE\{filename\}_CACE\{N\}.data
    let vs = -va
    let m1 = (e_tot[4]+e_tot[6])/2
    let m2 = (e_drv[4]+e_drv[6])/2
    let m3 = (e_vdd[4]+e_vdd[6])/2
    let m4 = (e_vlat[4]+e_vlat[6])/2
    let m5 = (e_clk[4]+e_clk[6])/2
    let m6 = (e_rst[4]+e_rst[6])/2
    echo $&vs $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 >> CACE\{filename\}_CACE\{N\}.data
  else
    echo tb_energy: the transient stopped at $&tlast s before its stop time $&tstopv s: no data line written
  end
else
  echo tb_energy: $&nok of 4 measurement windows found: no data line written
end
quit
.endc
"}
