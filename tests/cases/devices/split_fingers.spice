* A comparator in the extracted netlist's form (instance names X<n>, a device of two fingers as two
* instances, drain and source written either way round), written for tests/test_devices.py.
.subckt comparator inp inn clk rstn outp outn vdd vlat vss
X0 latp latn sp vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X1 outp latn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X2 sn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5
X3 tail inp sn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5
X4 latn rstn vlat vlat sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X5 tail clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X6 vlat latp latn vlat sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X7 vlat rstn latp vlat sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X8 vdd latp outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X10 tail inn sp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5
X11 latp latn vlat vlat sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X12 sp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5
X13 outp latn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X16 sn latp latn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X17 vss latp outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
C0 latn vss 1.2f
.ends
