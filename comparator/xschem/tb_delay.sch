v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_delay: decision delay of the comparator (clk rising 50 % to the rising output 50 %) and sign check} -560 -520 0 0 0.4 0.4 {}
T {one run = one sign of vid; CACE (or ufcimlatch.bench) sweeps vid and substitutes the CACE placeholders} -560 -490 0 0 0.3 0.3 {}
T {data file: <tb>_<N>.data, columns: vid t_delay sign_ok vwrong vright} -560 -460 0 0 0.3 0.3 {}
C {comparator.sym} 0 0 0 0 {name=x1}
N -140 -60 -180 -60 {lab=inp}
C {lab_pin.sym} -180 -60 0 0 {name=l11 lab=inp}
N -140 -20 -180 -20 {lab=inn}
C {lab_pin.sym} -180 -20 0 0 {name=l13 lab=inn}
N -140 20 -180 20 {lab=clk}
C {lab_pin.sym} -180 20 0 0 {name=l15 lab=clk}
N -140 60 -180 60 {lab=rstn}
C {lab_pin.sym} -180 60 0 0 {name=l17 lab=rstn}
N 140 -20 180 -20 {lab=outp}
C {lab_pin.sym} 180 -20 0 1 {name=l19 lab=outp}
N 140 20 180 20 {lab=outn}
C {lab_pin.sym} 180 20 0 1 {name=l21 lab=outn}
N -40 -120 -40 -160 {lab=vdd}
C {lab_pin.sym} -40 -160 3 0 {name=l23 lab=vdd}
N 40 -120 40 -160 {lab=vlat}
C {lab_pin.sym} 40 -160 3 0 {name=l25 lab=vlat}
N 0 120 0 160 {lab=vss}
C {lab_pin.sym} 0 160 1 0 {name=l27 lab=vss}
C {vsource.sym} -500 300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
N -500 270 -500 250 {lab=vdd}
C {lab_pin.sym} -500 250 3 0 {name=l30 lab=vdd}
N -500 330 -500 350 {lab=0}
C {lab_pin.sym} -500 350 1 0 {name=l32 lab=0}
C {vsource.sym} -400 300 0 0 {name=Vlat value="\{vdd\}" savecurrent=false}
N -400 270 -400 250 {lab=vlat}
C {lab_pin.sym} -400 250 3 0 {name=l35 lab=vlat}
N -400 330 -400 350 {lab=0}
C {lab_pin.sym} -400 350 1 0 {name=l37 lab=0}
C {vsource.sym} -300 300 0 0 {name=Vss value="0" savecurrent=false}
N -300 270 -300 250 {lab=vss}
C {lab_pin.sym} -300 250 3 0 {name=l40 lab=vss}
N -300 330 -300 350 {lab=0}
C {lab_pin.sym} -300 350 1 0 {name=l42 lab=0}
C {vsource.sym} -200 300 0 0 {name=Vinp value="\{vcm+vid/2\}" savecurrent=false}
N -200 270 -200 250 {lab=inp}
C {lab_pin.sym} -200 250 3 0 {name=l45 lab=inp}
N -200 330 -200 350 {lab=0}
C {lab_pin.sym} -200 350 1 0 {name=l47 lab=0}
C {vsource.sym} -100 300 0 0 {name=Vinn value="\{vcm-vid/2\}" savecurrent=false}
N -100 270 -100 250 {lab=inn}
C {lab_pin.sym} -100 250 3 0 {name=l50 lab=inn}
N -100 330 -100 350 {lab=0}
C {lab_pin.sym} -100 350 1 0 {name=l52 lab=0}
C {vsource.sym} 0 300 0 0 {name=Vclk value="pulse(0 \{vdd\} \{td0\} \{tedge\} \{tedge\} \{tper/2-tedge\} \{tper\})" savecurrent=false}
N 0 270 0 250 {lab=clk}
C {lab_pin.sym} 0 250 3 0 {name=l55 lab=clk}
N 0 330 0 350 {lab=0}
C {lab_pin.sym} 0 350 1 0 {name=l57 lab=0}
C {vsource.sym} 100 300 0 0 {name=Vrstn value="pulse(0 \{vdd\} \{td0+tdr\} \{tedge\} \{tedge\} \{tper/2-tedge\} \{tper\})" savecurrent=false}
N 100 270 100 250 {lab=rstn}
C {lab_pin.sym} 100 250 3 0 {name=l60 lab=rstn}
N 100 330 100 350 {lab=0}
C {lab_pin.sym} 100 350 1 0 {name=l62 lab=0}
C {capa.sym} 300 300 0 0 {name=Cloadp m=1 value="\{cl\}"}
N 300 270 300 250 {lab=outp}
C {lab_pin.sym} 300 250 3 0 {name=l65 lab=outp}
N 300 330 300 350 {lab=0}
C {lab_pin.sym} 300 350 1 0 {name=l67 lab=0}
C {capa.sym} 400 300 0 0 {name=Cloadn m=1 value="\{cl\}"}
N 400 270 400 250 {lab=outn}
C {lab_pin.sym} 400 250 3 0 {name=l70 lab=outn}
N 400 330 400 350 {lab=0}
C {lab_pin.sym} 400 350 1 0 {name=l72 lab=0}
C {code_shown.sym} 560 -460 0 0 {name=SETUP only_toplevel=true place=header value="** Conditions: CACE placeholders, substituted per run (by CACE or by ufcimlatch.bench)
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} vid=CACE\{vid\} tdr=CACE\{t_dR\} cl=CACE\{cload\}
** Clock: period tper, edges tedge, first rising edge at td0; rstn = clk delayed by tdr
.param tper=20n tedge=50p td0=1n
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option num_threads=1
"}
C {code_shown.sym} 560 -160 0 0 {name=MEASURE only_toplevel=true value=".control
set num_threads=1
* two clock cycles; the decision of the second rising edge (21 ns) is measured
tran 5p 31n
let vh = 0.5*CACE\{vdd\}
let vhi = 0.9*CACE\{vdd\}
let vidv = CACE\{vid\}
let tclk = -1
let tout = -1
let vwrong = 0
let vright = 0
meas tran tclk when v(clk)=$&vh rise=2
if vidv gt 0
  meas tran tout when v(outp)=$&vh rise=1 td=20.5n
  meas tran vwrong max v(outn) from=20.5n to=30.9n
  meas tran vright find v(outp) at=30.9n
else
  meas tran tout when v(outn)=$&vh rise=1 td=20.5n
  meas tran vwrong max v(outp) from=20.5n to=30.9n
  meas tran vright find v(outn) at=30.9n
end
* no crossing of the expected output: t_delay = 1 s (no decision) and sign_ok = 0
let tdel = 1
let sok = 0
if tout gt 0
  let tdel = tout - tclk
  if vright gt vhi
    if vwrong lt vh
      let sok = 1
    end
  end
end
* data file read by CACE: columns vid t_delay sign_ok vwrong vright
echo $&vidv $&tdel $&sok $&vwrong $&vright > CACE\{filename\}_CACE\{N\}.data
quit
.endc
"}
