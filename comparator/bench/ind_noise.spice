* Independent noise estimate, part 1 (ufcimlatch.noise_check): a noiseless transient of the comparator,
* the waveforms the kT/C-type estimate is computed from (the integration nodes sn, sp, the latch nodes,
* the input pair's gm and drain current, the latch nfets' threshold, all against time).
* Written apart from the datasheet bench comparator/xschem/tb_noise.sch: not netlisted by xschem, the
* DUT netlist without noise sources, its own clock/reset drivers, DC inputs, its own measurement (the
* waveforms are written with wrdata; the estimate is computed in Python with numpy).
*
* Words between two at-signs are filled by ufcimlatch.noise_check (@vectors@: the device vectors,
* found from the DUT's devices by role, so that the schematic and the extracted netlist both work).
*
* Clock: period per, high for tev; the ideal edges at the drivers' inputs are centred on
* t1 + (k-1)*per (rising, decision k = 1, 2). rstn: the same pulse, t_dR later. Inputs: DC,
* inp = vcm + vid/2, inn = vcm - vid/2 (vid small: the pair near balance). Decision 2 is the one
* measured (its reset phase follows a decision, as in continuous clocking); the run stops at the end
* of its evaluation phase.
.lib @lib@ @corner@
.include @dut@
.temp @temp@
.param vdd=@vdd@ vlat=@vlat@ vcm=@vcm@ vid=@vid@ tdr=@tdr@ cload=@cload@ per=@per@ tev=@tev@
.param t1=2n tin=50p

vdd_s vdd 0 {vdd}
vlat_s vlat 0 {vlat}
vdrv_s vdrv 0 {vlat}
vss_s vss 0 0

* ideal pulses at the drivers' inputs
vck_a cka 0 pulse(0 {vlat} {t1-tin/2} {tin} {tin} {tev-tin} {per})
vrs_a rsa 0 pulse(0 {vlat} {t1+tdr-tin/2} {tin} {tin} {tev-tin} {per})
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

vin_p inp 0 {vcm+vid/2}
vin_n inn 0 {vcm-vid/2}

x1 inp inn clk rstn outp outn vdd vlat vss comparator
cl_p outp 0 {cload}
cl_n outn 0 {cload}

* the temperature as the simulator applied it, written beside the waveforms
bc_temp c_temp 0 V=temper

.control
set wr_singlescale
set wr_vecnames
save v(c_temp) v(clk) v(vlat) v(x1.sn) v(x1.sp) v(x1.latn) v(x1.latp) v(x1.tail) @vectors@
tran 2p @tstop@
wrdata @wave@ v(c_temp) v(clk) v(vlat) v(x1.sn) v(x1.sp) v(x1.latn) v(x1.latp) v(x1.tail) @vectors@
quit
.endc
.end
