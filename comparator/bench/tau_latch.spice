* Regeneration time constant of the latch (ufcimlatch.tau): one deck, two views of tau.
*
* Written for ufcimlatch.tau, apart from the datasheet benches: ideal clk and rstn edges at the pins
* (no driver), one evaluation from a clean reset, measurements written to files and computed in Python.
* Words between two at-signs are filled by ufcimlatch.tau (upper-case names below are its constants).
* The lines between "* >>> condition" and "* <<< condition" are written once per condition
* (temperature, vcm), so that one ngspice process (one load of the model library) runs every
* condition of a corner.
*
* Per condition:
*  1. trip point: the input vid (inp - inn) is bisected (NBIS transients, from -VBIS to +VBIS)
*     to the value at which the latch decides either way; each step's vid and latp - latn at the
*     end of its run go to the bisection file.
*  2. growth: four transients at vid = trip +/- DELTAS[0] and trip +/- DELTAS[1]; latp - latn
*     against time goes to the wave files <wave>_<k>.txt (k = 0..3 in that order) for the
*     exponential fit and the delay slope.
*  3. metastable operating point: clk = rstn = vlat (evaluation, reset off; the sources' DC values),
*     inp = inn = vcm; the .nodeset (latn = latp = vlat/2) leads the DC solution to the unstable
*     equilibrium between the two decided states; every device parameter that ufcimlatch.tau
*     reads goes to the operating-point file.
*  4. admittance at that point: ac at FAC Hz with sn, sp, outp, outn held at ac ground by 1 F
*     (1e-24 F during the transients), a unit current into latn, then into latp: the two node
*     voltages of each go to the operating-point file (the 2x2 impedance matrix of latn/latp).
*  5. poles: a pole-zero analysis (poles only) of the whole circuit linearised at that point; the
*     one real pole in the right half-plane is the growth rate 1/tau of the small-signal circuit
*     with sn, sp and the outputs free (recorded beside the two views; it is no part of the check).
.lib @lib@ @corner@
.include @dut@
.param vdd=@vdd@ vlat=@vlat@ vcm=@vcm@ cload=@cload@ tdr=@tdr@
.param tclk=@tclk@ tedge=@tedge@

vdd_s vdd 0 {vdd}
vlat_s vlat 0 {vlat}
vss_s vss 0 0
* DC value vlat for the operating point (evaluation phase, reset off); the transient starts in reset
vclk clk 0 dc {vlat} pulse(0 {vlat} {tclk} {tedge} {tedge} 40n 80n)
vrst rstn 0 dc {vlat} pulse(0 {vlat} {tclk+tdr} {tedge} {tedge} 40n 80n)
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

x1 inp inn clk rstn outp outn vdd vlat vss comparator
cl_p outp 0 {cload}
cl_n outn 0 {cload}

* ac grounds for step 4 (negligible during the transients) and the two ac test currents
cg_sn x1.sn 0 1e-24
cg_sp x1.sp 0 1e-24
cg_op outp 0 1e-24
cg_on outn 0 1e-24
iac_n 0 x1.latn dc 0 ac 0
iac_p 0 x1.latp dc 0 ac 0

* the conditions as the simulator applied them
bc_temp c_temp 0 V=temper
vc_vcm c_vcm 0 {vcm}

.nodeset v(x1.latn)=@vnode@ v(x1.latp)=@vnode@

.control
set wr_singlescale
set wr_vecnames
* >>> condition
alterparam vcm=@vcm@
reset
option temp=@temp@
* 1. trip point
let lo = -@vbis@
let hi = @vbis@
let k = 0
while k lt @nbis@
  let mid = (lo + hi) / 2
  let xp = @vcm@ + mid / 2
  let xn = @vcm@ - mid / 2
  alter vinp dc = xp
  alter vinn dc = xn
  tran @tstep_bis@ @tstop_bis@
  let nn = length(time) - 1
  let dd = v(x1.latp)[nn] - v(x1.latn)[nn]
  let tl = time[nn]
  echo "$&k $&mid $&dd $&tl" >> @bis@
  if dd gt 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip = (lo + hi) / 2
* 2. growth
let vid = trip + @d1@
let xp = @vcm@ + vid / 2
let xn = @vcm@ - vid / 2
alter vinp dc = xp
alter vinn dc = xn
tran @tstep@ @tstop@ 0 @tstep@
wrdata @wave@_0.txt v(c_temp) v(c_vcm) v(inp) v(inn) v(vlat) v(clk) v(x1.latp) v(x1.latn)
destroy all
let vid = trip + -@d1@
let xp = @vcm@ + vid / 2
let xn = @vcm@ - vid / 2
alter vinp dc = xp
alter vinn dc = xn
tran @tstep@ @tstop@ 0 @tstep@
wrdata @wave@_1.txt v(c_temp) v(c_vcm) v(inp) v(inn) v(vlat) v(clk) v(x1.latp) v(x1.latn)
destroy all
let vid = trip + @d2@
let xp = @vcm@ + vid / 2
let xn = @vcm@ - vid / 2
alter vinp dc = xp
alter vinn dc = xn
tran @tstep@ @tstop@ 0 @tstep@
wrdata @wave@_2.txt v(c_temp) v(c_vcm) v(inp) v(inn) v(vlat) v(clk) v(x1.latp) v(x1.latn)
destroy all
let vid = trip + -@d2@
let xp = @vcm@ + vid / 2
let xn = @vcm@ - vid / 2
alter vinp dc = xp
alter vinn dc = xn
tran @tstep@ @tstop@ 0 @tstep@
wrdata @wave@_3.txt v(c_temp) v(c_vcm) v(inp) v(inn) v(vlat) v(clk) v(x1.latp) v(x1.latn)
destroy all
* 3. metastable operating point at vid = 0
let xp = @vcm@
let xn = @vcm@
alter vinp dc = xp
alter vinn dc = xn
op
print v(c_temp) v(c_vcm) v(inp) v(inn) v(vlat) v(clk) v(rstn) v(x1.latn) v(x1.latp) v(x1.sn) v(x1.sp) v(outp) v(outn) > @op@
@op_print@
destroy all
* 4. admittance
alter cg_sn = 1
alter cg_sp = 1
alter cg_op = 1
alter cg_on = 1
alter iac_n ac = 1
ac lin 1 @fac@ @fac@
echo "ac_into_latn" >> @op@
print v(x1.latn) v(x1.latp) >> @op@
destroy all
alter iac_n ac = 0
alter iac_p ac = 1
ac lin 1 @fac@ @fac@
echo "ac_into_latp" >> @op@
print v(x1.latn) v(x1.latp) >> @op@
destroy all
alter iac_p ac = 0
alter cg_sn = 1e-24
alter cg_sp = 1e-24
alter cg_op = 1e-24
alter cg_on = 1e-24
* 5. the poles of the whole circuit linearised at that point (the unstable one is 1/tau)
echo "pz" >> @op@
pz 0 x1.latn x1.latp 0 cur pol
print all >> @op@
destroy all
echo "end" >> @op@
* <<< condition
quit
.endc
.end
