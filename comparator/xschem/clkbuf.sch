v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: clock/reset driver of the comparator benches (bench only, not part of the comparator)} -560 -360 0 0 0.4 0.4 {}
T {two inverters in series (non-inverting), on their own supply vdrv; y follows a} -560 -320 0 0 0.3 0.3 {}
T {stage 1: MN1 W 2 / MP1 W 5; stage 2: MN2 W 5 / MP2 W 15 (µm, L 0.35 µm, lvt)} -560 -290 0 0 0.3 0.3 {}
T {sized for 10-90 % edges of about 60-105 ps at the clk pin (tail gate) and the rstn pin (reset pfet gates)} -560 -260 0 0 0.3 0.3 {}
C {ipin.sym} -520 -180 0 0 {name=p1 lab=a}
C {opin.sym} -440 -140 0 0 {name=p2 lab=y}
C {iopin.sym} -520 -100 0 0 {name=p3 lab=vdrv}
C {iopin.sym} -520 -60 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=MP1
L=0.35
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 -70 -160 -70 {lab=m}
C {lab_pin.sym} -160 -70 0 1 {name=l_MP1_D lab=m}
N -220 -100 -240 -100 {lab=a}
C {lab_pin.sym} -240 -100 0 0 {name=l_MP1_G lab=a}
N -180 -130 -160 -130 {lab=vdrv}
C {lab_pin.sym} -160 -130 0 1 {name=l_MP1_S lab=vdrv}
N -180 -100 -160 -100 {lab=vdrv}
C {lab_pin.sym} -160 -100 0 1 {name=l_MP1_B lab=vdrv}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 60 0 0 {name=MN1
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -180 30 -160 30 {lab=m}
C {lab_pin.sym} -160 30 0 1 {name=l_MN1_D lab=m}
N -220 60 -240 60 {lab=a}
C {lab_pin.sym} -240 60 0 0 {name=l_MN1_G lab=a}
N -180 90 -160 90 {lab=vss}
C {lab_pin.sym} -160 90 0 1 {name=l_MN1_S lab=vss}
N -180 60 -160 60 {lab=vss}
C {lab_pin.sym} -160 60 0 1 {name=l_MN1_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=MP2
L=0.35
W=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 -70 140 -70 {lab=y}
C {lab_pin.sym} 140 -70 0 1 {name=l_MP2_D lab=y}
N 80 -100 60 -100 {lab=m}
C {lab_pin.sym} 60 -100 0 0 {name=l_MP2_G lab=m}
N 120 -130 140 -130 {lab=vdrv}
C {lab_pin.sym} 140 -130 0 1 {name=l_MP2_S lab=vdrv}
N 120 -100 140 -100 {lab=vdrv}
C {lab_pin.sym} 140 -100 0 1 {name=l_MP2_B lab=vdrv}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MN2
L=0.35
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 120 30 140 30 {lab=y}
C {lab_pin.sym} 140 30 0 1 {name=l_MN2_D lab=y}
N 80 60 60 60 {lab=m}
C {lab_pin.sym} 60 60 0 0 {name=l_MN2_G lab=m}
N 120 90 140 90 {lab=vss}
C {lab_pin.sym} 140 90 0 1 {name=l_MN2_S lab=vss}
N 120 60 140 60 {lab=vss}
C {lab_pin.sym} 140 60 0 1 {name=l_MN2_B lab=vss}
