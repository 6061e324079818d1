* Drain-current noise of copies of the comparator's devices at given terminal voltages
* (ufcimlatch.noise.trajectory): the copies of noise_size.spice (the netlist's own instance lines,
* terminals held by ideal sources, drain through a 0 V ammeter into a noiseless 1-ohm CCVS), their
* sources set once per point (alter), then one .noise per copy.
*
* Words between two at-signs are filled by ufcimlatch.noise.
.lib @lib@ @corner@
.temp @temp@

* .noise needs an input source; no figure is referred to it
vnin nin 0 dc 0 ac 1
rnin nin 0 1 noisy=0

@copies@
.control
set wr_singlescale
set wr_vecnames
@points@
echo "noise_points: done"
.endc
.end
