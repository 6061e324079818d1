* Balanced evaluation transient for the noise sources' diagnostic (ufcimlatch.noise.trajectory).
*
* Words between two at-signs are filled by ufcimlatch.noise. The DUT at inp = inn = vcm, no noise
* source: clk rises (ideal 50 ps ramp, 50 % at t1) and rstn follows t_dR later, so the DUT
* integrates and its latch settles at the balanced point, latn = latp (the circuit is symmetric,
* nothing breaks the tie within the run). The waveforms of the devices' nets are written with
* wrdata; ufcimlatch.noise reads each device's terminal voltages at given times after t1 and
* sizes copies of the devices there (noise_points.spice), to compare with the DC sizing.
.lib @lib@ @corner@
.include @dut@
.temp @temp@
.param t1=1n tin=50p

vdd_s vdd 0 @vdd@
vlat_s vlat 0 @vlat@
vss_s vss 0 0
vclk_s clk 0 pulse(0 @vlat@ {t1-tin/2} {tin} {tin} 10n 20n)
vrst_s rstn 0 pulse(0 @vlat@ {t1+@tdr@-tin/2} {tin} {tin} 10n 20n)
vinp_s inp 0 @vcm@
vinn_s inn 0 @vcm@
x1 inp inn clk rstn outp outn vdd vlat vss comparator

.control
set wr_singlescale
set wr_vecnames
tran 1p @tstop@
linearize
wrdata traj.txt @vectors@
echo "noise_traj: done"
.endc
.end
