* Independent output-difference deck (ufcimlatch.independent, figure "dv_out": the latch
* difference v(x1.latp) - v(x1.latn), times the sign of vid, t_dv after the clk pin's 50 % crossing).
* Written apart from the datasheet bench comparator/xschem/tb_delay.sch: not netlisted by xschem,
* its own clock/reset drivers, its own measurement (waveforms written with wrdata; the crossings
* are found in Python with numpy).
*
* Words between two at-signs are filled by ufcimlatch.independent. The lines between
* "* >>> condition" and "* <<< condition" are written once per condition (temperature, vcm, ...),
* so that one ngspice process (one load of the model library) runs every condition of a corner.
*
* Clock: period per = 1/fclk; the ideal edges at the drivers' inputs are centred on
* t1 + (k-1)*per (rising, decision k = 1, 2, 3) and half a period later (falling).
* rstn: the same pulse, t_dR later. Inputs: vid > 0 for odd k, vid < 0 for even k, switched
* at t1 + (k-1)*per + 3/4 per (the middle of the reset phase). Decisions k = 2 (vid < 0) and
* k = 3 (vid > 0) are measured; the run stops at t1 + 2.5 per (clk's third falling edge).
* The internal nodes x1.latp / x1.latn are read by name: the schematic and the extracted netlist
* both carry them.
.lib @lib@ @corner@
.include @dut@
.param vdd=@vdd@ vlat=@vlat@ vcm=@vcm@ vid=@vid@ tdr=@tdr@ cload=@cload@ per=@per@
.param t1=2n tin=50p tsw=100p

vdd_s vdd 0 {vdd}
vlat_s vlat 0 {vlat}
vdrv_s vdrv 0 {vlat}
vss_s vss 0 0

* ideal pulses at the drivers' inputs
vck_a cka 0 pulse(0 {vlat} {t1-tin/2} {tin} {tin} {per/2-tin} {per})
vrs_a rsa 0 pulse(0 {vlat} {t1+tdr-tin/2} {tin} {tin} {per/2-tin} {per})
* drivers: two inverters each (kit lvt devices, L 0.35 um) on vdrv = vlat
xck1n ckb cka vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.5
xck1p ckb cka vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
xck2n ckd ckb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4
xck2p ckd ckb vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12
xrs1n rsb rsa vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.5
xrs1p rsb rsa vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
xrs2n rsd rsb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4
xrs2p rsd rsb vdrv vdrv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12
vam_ck ckd clk 0
vam_rs rsd rstn 0

* inputs: +vid/2 and -vid/2 about vcm, sign toggled every period in the middle of the reset phase
vin_p inp 0 pulse({vcm+vid/2} {vcm-vid/2} {t1+0.75*per} {tsw} {tsw} {per-tsw} {2*per})
vin_n inn 0 pulse({vcm-vid/2} {vcm+vid/2} {t1+0.75*per} {tsw} {tsw} {per-tsw} {2*per})

x1 inp inn clk rstn outp outn vdd vlat vss comparator
cl_p outp 0 {cload}
cl_n outn 0 {cload}

* the conditions as the simulator applied them, written beside the waveforms
bc_temp c_temp 0 V=temper
vc_vcm c_vcm 0 {vcm}
vc_vid c_vid 0 {vid}
vc_tdr c_tdr 0 {tdr*1e9}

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
reset
option temp=@temp@
save v(c_temp) v(c_vcm) v(c_vid) v(c_tdr) v(vdd) v(vlat) v(clk) v(x1.latp) v(x1.latn)
tran 5p @tstop@
wrdata @wave@ v(c_temp) v(c_vcm) v(c_vid) v(c_tdr) v(vdd) v(vlat) v(clk) v(x1.latp) v(x1.latn)
destroy all
* <<< condition
quit
.endc
.end
