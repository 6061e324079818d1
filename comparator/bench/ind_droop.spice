* Independent droop deck (ufcimlatch.independent, figure "droop").
* Written apart from the datasheet bench comparator/xschem/tb_droop.sch: not netlisted by xschem,
* its own clock/reset drivers (not clkbuf: two inverters each of kit lvt devices, L 0.35 um,
* W 1.5/4 then 4/12 um, the drivers of ind_delay.spice), its own timing, its own source model of
* the droop and its own measurement (waveforms written with wrdata; the crossings, peaks and
* decisions are found in Python with numpy).
*
* The droop by another source model (a Norton equivalent of the datasheet's network). The
* datasheet bench steps each rail's ideal source down by a fraction f (100 ps edge) behind rsup,
* cdec on the pin. Here each rail's ideal source stays at its nominal value V0 behind the same
* rsup and cdec, and a current sink from the pin to ground, i = f * V0 / rsup * s(t), pulls the pin
* down: a source V0 (1 - f s(t)) behind rsup and a source V0 behind rsup in parallel with a sink
* f V0 s(t) / rsup are the same two-terminal network, so the pin sees the same droop (the
* comparator's own current through rsup included) by other elements. s(t) is one PWL shape (0 = no
* droop, 1 = full droop) shared by both rails, each sink scaled by its rail's fraction (fdd, fdl;
* 0 = that rail does not droop).
*
* Timing. Clock: period per = 1/fclk; the ideal edges at the drivers' inputs are centred on
* t1 + (k-1)*per (rising, decision k = 1 .. ndec) and half a period later (falling). rstn: the same
* pulse, t_dR later. The drivers run on their own undrooped source vdrv = vlat. The clk pin's 50 %
* crossing lies tck after the drivers' input edge: each condition first runs a short transient
* (decision 1 only, no droop), measures tck, sets it (alterparam) and then runs the whole
* transient. Decision k's droop starts at t1 + (k-1)*per + tck + t_s (t_s of that decision, after
* the clk pin's 50 % crossing), falls with a 100 ps edge, holds, and recovers (100 ps edge) trec
* after the drivers' input starts to fall (t1 + (k-1)*per + per/2), in the reset half. The PWL of
* s(t), its times written as expressions of tck, is filled in by ufcimlatch.independent (@shape@).
* Inputs: vid > 0 for odd k, vid < 0 for even k, switched at t1 + (k-1)*per + 3/4 per (mid-reset).
* With follow = 1 both inputs scale with the drooping vdd source, (vcm +- vid/2) (1 - fdd s(t)):
* v(vdd source)/vdd of the datasheet's network (here the source that network would have).
*
* Words between two at-signs are filled by ufcimlatch.independent. The lines between
* "* >>> condition" and "* <<< condition" are written once per condition (temperature, vcm, the
* droop case, vid), so that one ngspice process (one load of the model library) runs them all.
.lib @lib@ @corner@
.include @dut@
.param vdd=@vdd@ vlat=@vlat@ vcm=@vcm@ vid=@vid@ tdr=@tdr@ cload=@cload@ per=@per@
.param rsup=@rsup@ cdec=@cdec@ fdd=@fdd@ fdl=@fdl@ follow=@follow@ tck=0
.param t1=2n tin=50p tsw=100p

* the rails: nominal ideal sources behind rsup, cdec on the pins, and the sinks that make the droop
vdd_s vdd_n 0 {vdd}
r_dd vdd_n vdd {rsup}
c_dd vdd 0 {cdec}
g_dd vdd 0 sh 0 {fdd*vdd/rsup}
vlat_s vlat_n 0 {vlat}
r_dl vlat_n vlat {rsup}
c_dl vlat 0 {cdec}
g_dl vlat 0 sh 0 {fdl*vlat/rsup}
vdrv_s vdrv 0 {vlat}
vss_s vss 0 0
* the droop's shape s(t), 0 .. 1
vsh sh 0 pwl(@shape@)

* ideal pulses at the drivers' inputs
vck_a cka 0 pulse(0 {vlat} {t1-tin/2} {tin} {tin} {per/2-tin} {per})
vrs_a rsa 0 pulse(0 {vlat} {t1+tdr-tin/2} {tin} {tin} {per/2-tin} {per})
* drivers: two inverters each (kit lvt devices, L 0.35 um) on vdrv
xck1n ckb cka vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.5
xck1p ckb cka vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
xck2n clk ckb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4
xck2p clk ckb vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12
xrs1n rsb rsa vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.5
xrs1p rsb rsa vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
xrs2n rstn rsb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4
xrs2p rstn rsb vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12

* inputs: the sign of vid toggled every period in the middle of the reset phase (sg = +1 for odd k),
* scaled with the vdd source's droop when follow = 1
vsg sg 0 pulse(1 -1 {t1+0.75*per} {tsw} {tsw} {per-tsw} {2*per})
bin_p inp 0 V = ({vcm} + v(sg)*{vid}/2) * (1 - {follow*fdd}*v(sh))
bin_n inn 0 V = ({vcm} - v(sg)*{vid}/2) * (1 - {follow*fdd}*v(sh))

x1 inp inn clk rstn outp outn vdd vlat vss comparator
cl_p outp 0 {cload}
cl_n outn 0 {cload}

* the conditions as the simulator applied them, written beside the waveforms
bc_temp c_temp 0 V=temper
vc_vcm c_vcm 0 {vcm}
vc_vid c_vid 0 {vid}
vc_tdr c_tdr 0 {tdr*1e9}
vc_dd c_dd 0 {fdd}
vc_dl c_dl 0 {fdl}
vc_fw c_fw 0 {follow}
vc_tck c_tck 0 {tck*1e9}

.control
set wr_singlescale
set wr_vecnames
* >>> condition
alterparam vdd=@vdd@
alterparam vlat=@vlat@
alterparam vcm=@vcm@
alterparam vid=@vid@
alterparam tdr=@tdr@
alterparam cload=@cload@
alterparam per=@per@
alterparam rsup=@rsup@
alterparam cdec=@cdec@
alterparam fdd=@fdd@
alterparam fdl=@fdl@
alterparam follow=@follow@
alterparam tck=0
reset
option temp=@temp@
tran 5p 3n
let tckv = -1
meas tran tckv when v(clk)=@vhc@ rise=1
let tckv = tckv - 2n
alterparam tck=$&tckv
reset
option temp=@temp@
save v(c_temp) v(c_vcm) v(c_vid) v(c_tdr) v(c_dd) v(c_dl) v(c_fw) v(c_tck) v(sh) v(vdd) v(vlat) v(clk) v(inp) v(inn) v(outp) v(outn)
tran 5p @tstop@
wrdata @wave@ v(c_temp) v(c_vcm) v(c_vid) v(c_tdr) v(c_dd) v(c_dl) v(c_fw) v(c_tck) v(sh) v(vdd) v(vlat) v(clk) v(inp) v(inn) v(outp) v(outn)
destroy all
* <<< condition
quit
.endc
.end
