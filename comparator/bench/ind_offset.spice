* Independent offset deck (ufcimlatch.independent, figure "offset").
* Written apart from the datasheet bench comparator/xschem/tb_offset.sch: not netlisted by xschem,
* its own method and its own measurement. The datasheet bench bisects vid from the reset state
* (one short transient per step, from the DC operating point with clk low); this deck clocks the
* comparator continuously and moves vid along a slow ramp, one decision per clock period, and the
* trip point is where the decision flips (found in Python from the rows the deck writes).
*
* The same Monte Carlo samples: `setseed <seed>; mc_source` per sample, as the datasheet bench
* does, and the devices with mismatch are instantiated in the datasheet bench's order (the DUT
* x1, then the clk buffer xclk, then the rstn buffer xrst; each buffer's four devices in the
* order of comparator/xschem/clkbuf.sch): ngspice draws each instance's mismatch in the order it
* instantiates them, so another order gives other samples (tests/test_independent_offset.py
* compares the draws of the two decks).
*
* Words between two at-signs are filled by ufcimlatch.independent. The lines between
* "* >>> condition" and "* <<< condition" are written once per sample (seed, temperature, vcm,
* ramp), so that one ngspice process (one load of the model library) runs every sample of a corner.
* The temperature is set after mc_source (which reloads the circuit and forgets earlier options).
*
* Clock: period per = 1/fclk; the ideal edges at the drivers' inputs are centred on
* t1 + (k-1)*per (rising, decision k = 1 .. ndec) and half a period later (falling); rstn: the
* same pulse, t_dR later. Drivers: two inverters each, the devices and sizes of
* comparator/xschem/clkbuf.sch (the benches' clock buffer), on vdrv = vlat.
* Inputs: vid = v(inp) - v(inn) rises linearly by one step per period (a pulse source's rising
* edge, altered per sample) about vcm: decision k's level at t1 + (k-1)*per + tref (tref about the
* clk pin's edge), one step more per period; the deck writes vid as applied at the clk pin's edge.
* The ramp's edge ends one period after the last decision, past the stop time (an edge ending at the
* last decision made ngspice stop with "timestep too small" at a later clock edge).
* Decision 1 starts from the DC operating point and is not counted; decisions 2 .. ndec are.
* Per decision k the deck writes one row: the clk pin's vlat/2 crossing, vid and the common mode
* at that time, the temperature the simulator applied, outp and outn at the end of the evaluation
* half period (t1 + (k-1)*per + per/2, where the clk driver's input starts to fall), and, at the
* end of the reset before decision k (t1 + (k-1)*per - tin), latp - latn, sp - sn and the tail.
* After the rows: "end <seed> <last time point>" (a run that stopped early is refused).
.lib @lib@ @corner@
.include @dut@
.param vdd=@vdd@ vlat=@vlat@ tdr=@tdr@ cload=@cload@ per=@per@
.param t1=2n tin=50p
* the decision hangs on a differential signal of a fraction of a mV on nodes near 1 V: with the
* default reltol (1e-3) the truncation error moves the trip point (see comparator/bench/README.md)
.option reltol=1e-5

* the benches' clock buffer, written here by hand (comparator/xschem/clkbuf.sch: MP1 MN1 MP2 MN2)
.subckt ind_clkbuf a y vdrv vss
xmp1 m a vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xmn1 m a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmp2 y m vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ nrd=0.019333 nrs=0.019333 sa=0 sb=0 sd=0 mult=1 m=1
xmn2 y m vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
.ends ind_clkbuf

* the devices with mismatch, in the datasheet bench's order: DUT, clk buffer, rstn buffer
x1 inp inn clk rstn outp outn vdd vlat vss comparator
xclk cka clk vdrv vss ind_clkbuf
xrst rsa rstn vdrv vss ind_clkbuf

vdd_s vdd 0 {vdd}
vlat_s vlat 0 {vlat}
vdrv_s vdrv 0 {vlat}
vss_s vss 0 0

* ideal pulses at the drivers' inputs
vck_a cka 0 pulse(0 {vlat} {t1-tin/2} {tin} {tin} {per/2-tin} {per})
vrs_a rsa 0 pulse(0 {vlat} {t1+tdr-tin/2} {tin} {tin} {per/2-tin} {per})

* inputs: replaced per sample by `alter` (a linear ramp: the pulse's rising edge)
vin_p inp 0 pulse(0.85 0.85 1n 1n 1n 1 2)
vin_n inn 0 pulse(0.85 0.85 1n 1n 1n 1 2)

cl_p outp 0 {cload}
cl_n outn 0 {cload}

* the temperature as the simulator applied it, read beside the decisions
bc_temp c_temp 0 V=temper

.control
set wr_singlescale
* >>> condition
setseed @seed@
mc_source
option temp=@temp@
alter vin_p pulse = [ @vp1@ @vp2@ @tramp0@ @tramp@ 1n 1 2 ]
alter vin_n pulse = [ @vn1@ @vn2@ @tramp0@ @tramp@ 1n 1 2 ]
tran @tstep@ @tstop@
let tl = time[length(time)-1]
let vidv = v(inp) - v(inn)
let vcmv = (v(inp) + v(inn))/2
let latd = v(x1.latp) - v(x1.latn)
let sd = v(x1.sp) - v(x1.sn)
let vhc = @vlat@/2
echo seed k tclk vid vcm temp outp outn latd sd tail > @wave@
let k = 1
while k le @ndec@
  let te = 2n + (k-1)*@per@ + @per@/2
  let tz = 2n + (k-1)*@per@ - 50p
  let tc = -1
  let vi = 1e30
  let vc = 1e30
  let tp = 1e30
  let op = 1e30
  let on = 1e30
  let ld = 1e30
  let sdd = 1e30
  let ta = 1e30
  meas tran tc when v(clk)=$&vhc rise=$&k
  meas tran vi find vidv at=$&tc
  meas tran vc find vcmv at=$&tc
  meas tran tp find v(c_temp) at=$&te
  meas tran op find v(outp) at=$&te
  meas tran on find v(outn) at=$&te
  meas tran ld find latd at=$&tz
  meas tran sdd find sd at=$&tz
  meas tran ta find v(x1.tail) at=$&tz
  echo @seed@ $&k $&tc $&vi $&vc $&tp $&op $&on $&ld $&sdd $&ta >> @wave@
  let k = k + 1
end
echo end @seed@ $&tl >> @wave@
destroy all
* <<< condition
quit
.endc
.end
