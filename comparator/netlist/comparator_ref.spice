* comparator: StrongARM-type clocked latch comparator, SKY130 first cut (device table for the spine).
* Pin order (kept by every view): inp inn clk rstn outp outn vdd vlat vss
* Core (input pair, latch, reset devices) on vlat; output inverters on vdd.
* clk: tail switch, evaluate while high. rstn: reset (precharge) while low; the bench drives it
* as clk delayed by t_dR (delayed reset). inp > inn gives outp high, outn low.
.subckt comparator inp inn clk rstn outp outn vdd vlat vss
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 m=1 mult=1
XM1 sn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=2 m=1 mult=1
XM2 sp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=2 m=1 mult=1
XM3 latn latp sn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1 mult=1
XM4 latp latn sp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1 mult=1
XM5 latn latp vlat vlat sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1 mult=1
XM6 latp latn vlat vlat sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1 mult=1
XM7 latn rstn vlat vlat sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1 mult=1
XM8 latp rstn vlat vlat sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1 mult=1
XM9 sn rstn vlat vlat sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1 mult=1
XM10 sp rstn vlat vlat sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 m=1 mult=1
XM11 outp latn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1 mult=1
XM12 outp latn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1 mult=1
XM13 outn latp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1 mult=1
XM14 outn latp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=1 mult=1
.ends
