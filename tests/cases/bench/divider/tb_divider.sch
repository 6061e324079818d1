v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_divider: a test input of tests/test_bench_paths.py, not a bench of the comparator} -560 -520 0 0 0.4 0.4 {}
T {an ideal resistor divider; one run writes one data line per sign and size of vid: vid vdiv gain} -560 -490 0 0 0.3 0.3 {}
C {vsource.sym} -200 0 0 0 {name=Vin value="\{vcm\}" savecurrent=false}
N -200 -30 -200 -60 {lab=in}
C {lab_pin.sym} -200 -60 3 0 {name=l1 lab=in}
N -200 30 -200 60 {lab=0}
C {lab_pin.sym} -200 60 1 0 {name=l2 lab=0}
C {res.sym} 0 -60 0 0 {name=R1 value="\{rtop\}" m=1}
N 0 -90 0 -120 {lab=in}
C {lab_pin.sym} 0 -120 3 0 {name=l3 lab=in}
N 0 -30 0 0 {lab=mid}
C {lab_pin.sym} 0 0 0 1 {name=l4 lab=mid}
C {res.sym} 0 60 0 0 {name=R2 value=1k m=1}
N 0 30 0 0 {lab=mid}
N 0 90 0 120 {lab=0}
C {lab_pin.sym} 0 120 1 0 {name=l5 lab=0}
C {code_shown.sym} 200 -460 0 0 {name=SETUP only_toplevel=true place=header value="** Conditions: CACE placeholders
.param vcm=CACE\{vcm\} rtop=CACE\{rtop\}
.temp CACE\{temperature\}
.option num_threads=1
"}
C {code_shown.sym} 200 -160 0 0 {name=MEASURE only_toplevel=true value=".control
set num_threads=1
let vidv = CACE\{vid\}
* line 1: vid; then -vid, 2 vid, -2 vid (four data lines of one run)
let vk = vidv
alter @Vin[dc] = CACE\{vcm\} + vk
op
let vdiv = v(mid)
let g = v(mid)/v(in)
echo $&vk $&vdiv $&g > CACE\{filename\}_CACE\{N\}.data
foreach s -1 2 -2
  let vk = $s*vidv
  alter @Vin[dc] = CACE\{vcm\} + vk
  op
  let vdiv = v(mid)
  let g = v(mid)/v(in)
  echo $&vk $&vdiv $&g >> CACE\{filename\}_CACE\{N\}.data
end
quit
.endc
"}
