* Static-case check of the transient noise sources (ufcimlatch.noise.static_check).
*
* Words between two at-signs are filled by ufcimlatch.noise.
*
* Each sized device of the comparator stands alone at its operating point (the sizing's terminal
* voltages), in a cell nzcell<i> that holds the netlist's own instance line and the noise-source
* lines that ufcimlatch.noise.noisy_netlist writes into the noisy DUT (the same function writes
* both): Vnz (trrandom, a unit Gaussian held for ts) and Bnz (drain to source, sqrt(PSD/(2 ts))
* times that stream, times the phase gate of v(clk), v(rstn), v(vlat)). The gate, source, bulk and
* the phase nets are held by ideal sources; the drain node s<i> is loaded by a noiseless resistor
* rl<i> (to a source at V_d + I_d*R_L, so that the drain sits at V_d) and a capacitor cl<i>.
*
* Transient: ngspice adds no device noise, so v(s<i>) varies only through the added source.
* .noise: the device's own noise at the same point, the sources add nothing (no AC value).
* ufcimlatch.noise compares the transient variance of v(s<i>) with the integral of .noise's
* output PSD of v(s<i>) without the device's 1/f part, weighted by the held sequence's
* sinc^2(pi f ts). The transient's step (the linearized samples) is no multiple of ts, so that the
* samples fall at every phase of the holds.
.lib @lib@ @corner@
.temp @temp@
@option_seed@

* .noise needs an input source; no figure is referred to it
vnin nin 0 dc 0 ac 1
rnin nin 0 1 noisy=0

@cells@

@top@
.control
set filetype=binary
set wr_singlescale
set wr_vecnames
* .noise first: a save list (below) would leave the noise analyses nothing to save
@noise@
@save@
tran @tstep@ @tstop@
linearize
write static.raw
echo "noise_static: done"
.endc
.end
