* Noise sizing deck (ufcimlatch.noise.size): the operating point of each of the comparator's
* devices in the phase where it conducts, and the drain-current noise PSD of an identical copy of
* each device biased at those terminal voltages (.noise).
*
* Words between two at-signs are filled by ufcimlatch.noise (the device copies, the vectors read
* after each operating point, one .noise per copy).
*
* DUT x1 at DC: vdd, vlat, vss = 0, inp = inn = vcm.
*   Evaluation: clk = rstn = vlat. latn and latp start from the same value (.nodeset), so that
*   the operating point found is the balanced (metastable) one, latn = latp; ufcimlatch.noise
*   reads |latp - latn| and |sp - sn| and refuses a point that is not balanced.
*   Reset: clk = rstn = 0 (alter), the reset pfets on.
* Copies xc<i>: the netlist's own instance line (model, W, L, nf, m and every other parameter),
* each terminal held by an ideal source at the DUT's voltage of its net in the device's phase
* (alter after each operating point). The drain goes through a 0 V ammeter vam<i>; a noiseless
* current-controlled voltage source h<i> (1 ohm) writes that current on o<i>, so that .noise of
* v(o<i>) is the short-circuit drain-current noise of the copy (A^2/Hz read as V^2/Hz), with its
* per-device parts (the 1/f part apart). No other element of that copy's circuit is noisy.
.lib @lib@ @corner@
.include @dut@
.temp @temp@

vdd_s vdd 0 @vdd@
vlat_s vlat 0 @vlat@
vss_s vss 0 0
vclk_s clk 0 @vlat@
vrst_s rstn 0 @vlat@
vinp_s inp 0 @vcm@
vinn_s inn 0 @vcm@
x1 inp inn clk rstn outp outn vdd vlat vss comparator
.nodeset v(x1.latn)=@vmid@ v(x1.latp)=@vmid@

* .noise needs an input source; no figure is referred to it
vnin nin 0 dc 0 ac 1
rnin nin 0 1 noisy=0

@copies@
.control
set wr_singlescale
set wr_vecnames
* evaluation: clk = rstn = vlat, balanced point
op
@read_eval@
* reset: clk = rstn = 0
alter vclk_s dc = 0
alter vrst_s dc = 0
op
@read_reset@
* the copies at their phases' voltages
op
@read_copies@
@noise@
echo "noise_size: done"
.endc
.end
