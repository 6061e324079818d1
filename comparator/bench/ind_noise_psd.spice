* Independent noise estimate, part 2 (ufcimlatch.noise_check): the drain-current noise PSD of the input
* devices at bias points along the integration window that part 1 (ind_noise.spice) found.
*
* Each input device of the DUT (its own instance line from the netlist: model, W, L, nf and every other
* parameter; on the extracted netlist each finger) is copied once, its terminals held by ideal sources.
* The drain current flows through a 0 V ammeter into a noiseless 1-ohm current-controlled voltage
* source, so that .noise of its output node is the drain-current noise (ngspice's onoise_spectrum, in
* V/sqrt(Hz), read as A/sqrt(Hz); its square is the PSD in A^2/Hz).
* Per bias point (the copy's drain at v(sn), gate at the input, source at v(tail), bulk at vss, read
* from part 1 at that time) one op and one .noise; the PSD is read at @fref@ Hz (the input devices'
* 1/f corner is near 10 kHz: at 1 GHz the total is the white part) and written with the copy's gm.
*
* Words between two at-signs are filled by ufcimlatch.noise_check.
.lib @lib@ @corner@
.temp @temp@

* .noise needs an input source; nothing is referred to it
vnin nin 0 dc 0 ac 1
rnin nin 0 1 noisy=0

@copies@

.control
set wr_singlescale
set wr_vecnames
@points@
quit
.endc
.end
