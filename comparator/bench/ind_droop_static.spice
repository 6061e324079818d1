* Static offset at a drooped supply (ufcimlatch.independent.run_droop_static): the reference for the
* datasheet's offset shift under a supply step (comparator/xschem/tb_droop_offset.sch, droop_offset).
* A step that lasts through the whole evaluation (before the clk edge) should shift each sample's
* trip point by about what a supply simply held at the drooped value shifts it; a step after the
* decision, by about nothing. This deck gives the first: per Monte Carlo sample, the trip point
* by bisection with vdd and vlat at their nominal values and again with both at (1 - f) of them
* (static, ideal sources on the pins; the clock drivers stay on their own nominal supply vdrv).
*
* Method: the bisection of comparator/xschem/tb_offset.sch (one short transient per step from the DC
* reset operating point to the end of the first evaluation half; the decision the sign of
* outp - outn there), written here anew, over +-@vrange@ V in @nsteps@ steps. The same samples as
* the datasheet's offset benches: `setseed <seed>; mc_source` per sample, the devices with mismatch
* instantiated in their order (the DUT x1, then the clk buffer xclk, then the rstn buffer xrst;
* the buffers' four devices in the order and sizes of comparator/xschem/clkbuf.sch, written here by
* hand as ind_offset.spice does).
*
* Words between two at-signs are filled by ufcimlatch.independent. The lines between
* "* >>> condition" and "* <<< condition" are written once per sample. Per sample the deck writes one
* line "<seed> <trip nominal> <trip drooped> <in range nominal> <in range drooped> <undecided>
* <last time point>" (SI) to the sample's file, after a header line.
.lib @lib@ @corner@
.include @dut@
.param vdd=@vdd@ vlat=@vlat@ tdr=@tdr@ cload=@cload@ per=@per@
.param t1=1n tin=50p
.option reltol=1e-5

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

x1 inp inn clk rstn outp outn vdd vlat vss comparator
xclk cka clk vdrv vss ind_clkbuf
xrst rsa rstn vdrv vss ind_clkbuf

vdd_s vdd 0 {vdd}
vlat_s vlat 0 {vlat}
vdrv_s vdrv 0 {vlat}
vss_s vss 0 0
vck_a cka 0 pulse(0 {vlat} {t1-tin/2} {tin} {tin} {per/2-tin} {per})
vrs_a rsa 0 pulse(0 {vlat} {t1+tdr-tin/2} {tin} {tin} {per/2-tin} {per})
vin_p inp 0 @vcm@
vin_n inn 0 @vcm@
cl_p outp 0 {cload}
cl_n outn 0 {cload}

.control
let tstop = 1n + 0.5*@per@
let vr = @vrange@
let nst = @nsteps@
let vcmv = @vcm@
let sup = 0
let j = 0
let k = 0
let vid = 0
let dstep = 0
let lo = 0
let hi = 0
let vp = 0
let vn = 0
let d = 0
let tl = 0
let tlmin = 1
let nup = 0
let ndn = 0
let und = 0
let trip0 = 0
let trip1 = 0
let inr0 = 0
let inr1 = 0
let vh = 0
save outp outn
* >>> condition
echo seed trip_nom trip_droop inrange_nom inrange_droop undecided tlast > @wave@
setseed @seed@
mc_source
option temp=@temp@
let und = 0
let tlmin = 1
let j = 0
while j lt 2
  if j eq 0
    let sup = 1
  else
    let sup = 1 - @fdroop@
  end
  let vp = @vdd@*sup
  let vn = @vlat@*sup
  alter vdd_s dc = $&vp
  alter vlat_s dc = $&vn
  let vh = 0.5*@vdd@*sup
  let vid = 0
  let dstep = vr/2
  let lo = -vr
  let hi = vr
  let nup = 0
  let ndn = 0
  let k = 0
  while k lt nst
    let vp = vcmv + vid/2
    let vn = vcmv - vid/2
    alter vin_p dc = $&vp
    alter vin_n dc = $&vn
    tran 50p $&tstop
    let tl = time[length(time)-1]
    let d = v(outp)[length(time)-1] - v(outn)[length(time)-1]
    destroy all
    if tl lt tlmin
      let tlmin = tl
    end
    if abs(d) lt vh
      let und = und + 1
    end
    if d gt 0
      let hi = vid
      let nup = nup + 1
      let vid = vid - dstep
    else
      let lo = vid
      let ndn = ndn + 1
      let vid = vid + dstep
    end
    let dstep = dstep/2
    let k = k + 1
  end
  if j eq 0
    let trip0 = (lo + hi)/2
    let inr0 = 0
    if nup gt 0
      if ndn gt 0
        let inr0 = 1
      end
    end
  else
    let trip1 = (lo + hi)/2
    let inr1 = 0
    if nup gt 0
      if ndn gt 0
        let inr1 = 1
      end
    end
  end
  let j = j + 1
end
echo @seed@ $&trip0 $&trip1 $&inr0 $&inr1 $&und $&tlmin >> @wave@
* <<< condition
quit
.endc
.end
