* self-written case for tests/test_tau.py: an element that is neither a transistor nor a capacitor
.subckt comparator inp inn clk rstn outp outn vdd vlat vss
X3 latn latp sn vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
R0 latn latp 1k
.ends
