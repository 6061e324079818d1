v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM-type clocked latch comparator (SKY130, lvt devices)} -760 -420 0 0 0.5 0.5 {}
T {clk high = evaluate (M0 tail switch); rstn low = reset/precharge (M7-M10)} -760 -380 0 0 0.3 0.3 {}
T {core (M0-M10) on vlat; output inverters (M11-M14) on vdd; inp > inn gives outp high} -760 -350 0 0 0.3 0.3 {}
T {power pins: vdd, vlat, vss} -1100 140 0 0 0.3 0.3 {}
N 20 290 40 290 {lab=tail}
N -20 320 -40 320 {lab=clk}
N 20 350 40 350 {lab=vss}
N 20 320 40 320 {lab=vss}
N -180 130 -160 130 {lab=sn}
N -220 160 -240 160 {lab=inp}
N -180 190 -160 190 {lab=tail}
N -180 160 -160 160 {lab=vss}
N 180 130 160 130 {lab=sp}
N 220 160 240 160 {lab=inn}
N 180 190 160 190 {lab=tail}
N 180 160 160 160 {lab=vss}
N -180 -30 -160 -30 {lab=latn}
N -220 0 -240 0 {lab=latp}
N -180 30 -160 30 {lab=sn}
N -180 0 -160 0 {lab=vss}
N 180 -30 160 -30 {lab=latp}
N 220 0 240 0 {lab=latn}
N 180 30 160 30 {lab=sp}
N 180 0 160 0 {lab=vss}
N -180 -130 -160 -130 {lab=latn}
N -220 -160 -240 -160 {lab=latp}
N -180 -190 -160 -190 {lab=vlat}
N -180 -160 -160 -160 {lab=vlat}
N 180 -130 160 -130 {lab=latp}
N 220 -160 240 -160 {lab=latn}
N 180 -190 160 -190 {lab=vlat}
N 180 -160 160 -160 {lab=vlat}
N -400 -130 -380 -130 {lab=latn}
N -440 -160 -460 -160 {lab=rstn}
N -400 -190 -380 -190 {lab=vlat}
N -400 -160 -380 -160 {lab=vlat}
N 400 -130 380 -130 {lab=latp}
N 440 -160 460 -160 {lab=rstn}
N 400 -190 380 -190 {lab=vlat}
N 400 -160 380 -160 {lab=vlat}
N -400 30 -380 30 {lab=sn}
N -440 0 -460 0 {lab=rstn}
N -400 -30 -380 -30 {lab=vlat}
N -400 0 -380 0 {lab=vlat}
N 400 30 380 30 {lab=sp}
N 440 0 460 0 {lab=rstn}
N 400 -30 380 -30 {lab=vlat}
N 400 0 380 0 {lab=vlat}
N -680 -70 -660 -70 {lab=outp}
N -720 -100 -740 -100 {lab=latn}
N -680 -130 -660 -130 {lab=vdd}
N -680 -100 -660 -100 {lab=vdd}
N -680 10 -660 10 {lab=outp}
N -720 40 -740 40 {lab=latn}
N -680 70 -660 70 {lab=vss}
N -680 40 -660 40 {lab=vss}
N 680 -70 660 -70 {lab=outn}
N 720 -100 740 -100 {lab=latp}
N 680 -130 660 -130 {lab=vdd}
N 680 -100 660 -100 {lab=vdd}
N 680 10 660 10 {lab=outn}
N 720 40 740 40 {lab=latp}
N 680 70 660 70 {lab=vss}
N 680 40 660 40 {lab=vss}
C {ipin.sym} -1080 -280 0 0 {name=p1 lab=inp}
C {ipin.sym} -1080 -240 0 0 {name=p2 lab=inn}
C {ipin.sym} -1080 -200 0 0 {name=p3 lab=clk}
C {ipin.sym} -1080 -160 0 0 {name=p4 lab=rstn}
C {opin.sym} -980 -120 0 0 {name=p5 lab=outp}
C {opin.sym} -980 -80 0 0 {name=p6 lab=outn}
C {iopin.sym} -1080 -40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1080 0 0 0 {name=p8 lab=vlat}
C {iopin.sym} -1080 40 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M0
L=0.35
W=4
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 160 0 0 {name=M1
L=0.5
W=6
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 1 {name=M2
L=0.5
W=6
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=M3
L=0.35
W=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 1 {name=M4
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -160 0 0 {name=M5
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 1 {name=M6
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -160 0 0 {name=M7
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -160 0 1 {name=M8
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 0 0 0 {name=M9
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 1 {name=M10
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -100 0 0 {name=M11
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 40 0 0 {name=M12
L=0.35
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 1 {name=M13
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 40 0 1 {name=M14
L=0.35
W=1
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
C {lab_pin.sym} 40 290 0 1 {name=l_M0_D lab=tail}
C {lab_pin.sym} -40 320 0 0 {name=l_M0_G lab=clk}
C {lab_pin.sym} 40 350 0 1 {name=l_M0_S lab=vss}
C {lab_pin.sym} 40 320 0 1 {name=l_M0_B lab=vss}
C {lab_pin.sym} -160 130 0 1 {name=l_M1_D lab=sn}
C {lab_pin.sym} -240 160 0 0 {name=l_M1_G lab=inp}
C {lab_pin.sym} -160 190 0 1 {name=l_M1_S lab=tail}
C {lab_pin.sym} -160 160 0 1 {name=l_M1_B lab=vss}
C {lab_pin.sym} 160 130 0 0 {name=l_M2_D lab=sp}
C {lab_pin.sym} 240 160 0 1 {name=l_M2_G lab=inn}
C {lab_pin.sym} 160 190 0 0 {name=l_M2_S lab=tail}
C {lab_pin.sym} 160 160 0 0 {name=l_M2_B lab=vss}
C {lab_pin.sym} -160 -30 0 1 {name=l_M3_D lab=latn}
C {lab_pin.sym} -240 0 0 0 {name=l_M3_G lab=latp}
C {lab_pin.sym} -160 30 0 1 {name=l_M3_S lab=sn}
C {lab_pin.sym} -160 0 0 1 {name=l_M3_B lab=vss}
C {lab_pin.sym} 160 -30 0 0 {name=l_M4_D lab=latp}
C {lab_pin.sym} 240 0 0 1 {name=l_M4_G lab=latn}
C {lab_pin.sym} 160 30 0 0 {name=l_M4_S lab=sp}
C {lab_pin.sym} 160 0 0 0 {name=l_M4_B lab=vss}
C {lab_pin.sym} -160 -130 0 1 {name=l_M5_D lab=latn}
C {lab_pin.sym} -240 -160 0 0 {name=l_M5_G lab=latp}
C {lab_pin.sym} -160 -190 0 1 {name=l_M5_S lab=vlat}
C {lab_pin.sym} -160 -160 0 1 {name=l_M5_B lab=vlat}
C {lab_pin.sym} 160 -130 0 0 {name=l_M6_D lab=latp}
C {lab_pin.sym} 240 -160 0 1 {name=l_M6_G lab=latn}
C {lab_pin.sym} 160 -190 0 0 {name=l_M6_S lab=vlat}
C {lab_pin.sym} 160 -160 0 0 {name=l_M6_B lab=vlat}
C {lab_pin.sym} -380 -130 0 1 {name=l_M7_D lab=latn}
C {lab_pin.sym} -460 -160 0 0 {name=l_M7_G lab=rstn}
C {lab_pin.sym} -380 -190 0 1 {name=l_M7_S lab=vlat}
C {lab_pin.sym} -380 -160 0 1 {name=l_M7_B lab=vlat}
C {lab_pin.sym} 380 -130 0 0 {name=l_M8_D lab=latp}
C {lab_pin.sym} 460 -160 0 1 {name=l_M8_G lab=rstn}
C {lab_pin.sym} 380 -190 0 0 {name=l_M8_S lab=vlat}
C {lab_pin.sym} 380 -160 0 0 {name=l_M8_B lab=vlat}
C {lab_pin.sym} -380 30 0 1 {name=l_M9_D lab=sn}
C {lab_pin.sym} -460 0 0 0 {name=l_M9_G lab=rstn}
C {lab_pin.sym} -380 -30 0 1 {name=l_M9_S lab=vlat}
C {lab_pin.sym} -380 0 0 1 {name=l_M9_B lab=vlat}
C {lab_pin.sym} 380 30 0 0 {name=l_M10_D lab=sp}
C {lab_pin.sym} 460 0 0 1 {name=l_M10_G lab=rstn}
C {lab_pin.sym} 380 -30 0 0 {name=l_M10_S lab=vlat}
C {lab_pin.sym} 380 0 0 0 {name=l_M10_B lab=vlat}
C {lab_pin.sym} -660 -70 0 1 {name=l_M11_D lab=outp}
C {lab_pin.sym} -740 -100 0 0 {name=l_M11_G lab=latn}
C {lab_pin.sym} -660 -130 0 1 {name=l_M11_S lab=vdd}
C {lab_pin.sym} -660 -100 0 1 {name=l_M11_B lab=vdd}
C {lab_pin.sym} -660 10 0 1 {name=l_M12_D lab=outp}
C {lab_pin.sym} -740 40 0 0 {name=l_M12_G lab=latn}
C {lab_pin.sym} -660 70 0 1 {name=l_M12_S lab=vss}
C {lab_pin.sym} -660 40 0 1 {name=l_M12_B lab=vss}
C {lab_pin.sym} 660 -70 0 0 {name=l_M13_D lab=outn}
C {lab_pin.sym} 740 -100 0 1 {name=l_M13_G lab=latp}
C {lab_pin.sym} 660 -130 0 0 {name=l_M13_S lab=vdd}
C {lab_pin.sym} 660 -100 0 0 {name=l_M13_B lab=vdd}
C {lab_pin.sym} 660 10 0 0 {name=l_M14_D lab=outn}
C {lab_pin.sym} 740 40 0 1 {name=l_M14_G lab=latp}
C {lab_pin.sym} 660 70 0 0 {name=l_M14_S lab=vss}
C {lab_pin.sym} 660 40 0 0 {name=l_M14_B lab=vss}
