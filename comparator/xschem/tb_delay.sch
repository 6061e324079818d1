v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_delay: decision delay (clk pin 50 % to the rising output 50 %), sign and latch difference dv_out} -900 -620 0 0 0.4 0.4 {}
T {clk and rstn reach the DUT through clkbuf (kit devices) on their own supply Vdrv = vlat; ideal pulses at the buffer inputs} -900 -585 0 0 0.3 0.3 {}
T {rstn = the clk pulse delayed by t_dR at the buffer input; Vclkm / Vrstm: 0 V ammeters between the buffer outputs and the pins} -900 -560 0 0 0.3 0.3 {}
T {vid alternates: decision k (k-th rising clk edge) sees +|vid| for odd k, -|vid| for even k; inputs switch mid-reset} -900 -535 0 0 0.3 0.3 {}
T {decisions k = 2 (-) and k = 3 (+) measured; data file lines: vid delay sign dv_out vwrong vright (SI)} -900 -510 0 0 0.3 0.3 {}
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
* three clock periods: decision k = 1 settles, k = 2 (vid < 0) and k = 3 (vid > 0) are measured
let tper = 1/CACE\{fclk\}
let tstopv = 1n + 2.5*tper + 0.5n
tran 5p $&tstopv
* a run that did not reach its stop time writes no line
let tlast = 0
let tlast = time[length(time)-1]
let vhc = 0.5*CACE\{vlat\}
let vh = 0.5*CACE\{vdd\}
let vhi = 0.9*CACE\{vdd\}
let va = abs(CACE\{vid\})
* dv_out is taken tdv after the clk pin's 50 % crossing
let tdv = 500p
let k = 2
while k le 3
  let tc = -1
  let tout = -1
  let vwrong = 0
  let vright = 0
  let lp = 0
  let ln = 0
  meas tran tc when v(clk)=$&vhc rise=$&k
  let tend = tc + 0.5*tper - 0.1n
  let tdvat = tc + tdv
  meas tran lp find v(x1.latp) at=$&tdvat
  meas tran ln find v(x1.latn) at=$&tdvat
  if k eq 3
    let vs = va
    meas tran tout when v(outp)=$&vh rise=1 td=$&tc
    meas tran vwrong max v(outn) from=$&tc to=$&tend
    meas tran vright find v(outp) at=$&tend
  else
    let vs = -va
    meas tran tout when v(outn)=$&vh rise=1 td=$&tc
    meas tran vwrong max v(outp) from=$&tc to=$&tend
    meas tran vright find v(outn) at=$&tend
  end
* a crossing after the evaluation phase (tend) belongs to a later decision: counted as none
  if tout gt tend
    let tout = -1
  end
* no crossing of the expected output: delay = 1 s (no decision) and sign = 0
  let tdel = 1
  let sok = 0
  if tout gt 0
    let tdel = tout - tc
    if vright gt vhi
      if vwrong lt vh
        let sok = 1
      end
    end
  end
  if vs gt 0
    let dvo = lp - ln
  else
    let dvo = ln - lp
  end
  if tc gt 0
    if tlast ge tstopv - 1p
      if k eq 2
        echo $&vs $&tdel $&sok $&dvo $&vwrong $&vright > CACE\{filename\}_CACE\{N\}.data
      else
        echo $&vs $&tdel $&sok $&dvo $&vwrong $&vright >> CACE\{filename\}_CACE\{N\}.data
      end
    end
  end
  let k = k + 1
end
if tlast lt tstopv - 1p
  echo tb_delay: the transient stopped at $&tlast s before its stop time $&tstopv s: no data line written
end
quit
.endc
"}
