# comparator.tcl -- Magic layout script for cell `comparator` (SKY130, sky130A).
#
# StrongARM-type clocked latch comparator, first cut.
# Pin order (kept by every view): inp inn clk rstn outp outn vdd vlat vss
#
# Run (the output folder comes from the environment, nothing is written
# into the source tree):
#   UFC_OUT=build/layout magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       comparator/layout/comparator.tcl
# Writes $UFC_OUT/comparator.mag, one .mag per generated device cell
# (writeall force) and $UFC_OUT/comparator.gds.
#
# Every transistor is drawn by the kit's device generator
# (magic::gencell_makecell sky130::sky130_fd_pr__{n,p}fet_01v8_lvt) with its
# own tap ring (guard 1).  Cells of one row abut on their ring centre lines,
# so the rings of a row (and of the stacked nfet rows) share tap and li1.
# Routing is painted in the parent cell: li1 straps tie sources to their tap
# ring; met1 for gate bars, gate-to-gate columns, drain joins and rails; met2
# for the lines that cross other nets and for the signal pins.
#
# Floor plan (bottom to top):
#   N1  M0 (tail, clk)                                     p-tap ring -> vss
#   N2  M1 M2 (input pair)                                 abuts N1
#   N3  M3 M4 (latch nfets)                                abuts N2
#   P1  M9 M7 M5 M6 M8 M10 (latch and reset pfets)         n-well 1 -> vlat
#   P2  M13 M11 (output pfets)                             n-well 2 -> vdd
#   N4  M14 M12 (output nfets)                             p-tap ring -> vss
# The latch gates form two columns: latp = gates of M3, M5, M13, M14 (left),
# latn = gates of M4, M6, M11, M12 (right), joined by met1 from pad to pad
# (M5, M6, M11, M13 have gate contacts on both ends).  The two n-wells are
# kept apart by GAP_PP (well spacing 1.27 um); N4 is tied to vss by a met1
# spine on the left.

# ---------------------------------------------------------------------------
# Device table: edit here to re-size.  W is the total width (um), L (um),
# nf fingers; the generator gets w = W/nf per finger.  gc gives the gate
# contact rows the routing uses (t top, b bottom, tb both); the generator
# draws only those (topc / botc), so no unused gate pad is left.
#   name type W    L    nf  gc  d      g      s      b
set DEVTABLE {
    M0  nfet 4    0.35 2   b   tail   clk    vss    vss
    M1  nfet 6    0.5  2   b   sn     inp    tail   vss
    M2  nfet 6    0.5  2   b   sp     inn    tail   vss
    M3  nfet 1    0.35 1   t   latn   latp   sn     vss
    M4  nfet 1    0.35 1   t   latp   latn   sp     vss
    M5  pfet 2    0.35 1   tb  latn   latp   vlat   vlat
    M6  pfet 2    0.35 1   tb  latp   latn   vlat   vlat
    M7  pfet 1    0.35 1   t   latn   rstn   vlat   vlat
    M8  pfet 1    0.35 1   t   latp   rstn   vlat   vlat
    M9  pfet 1    0.35 1   t   sn     rstn   vlat   vlat
    M10 pfet 1    0.35 1   t   sp     rstn   vlat   vlat
    M11 pfet 2    0.35 1   tb  outp   latn   vdd    vdd
    M12 nfet 1    0.35 1   b   outp   latn   vss    vss
    M13 pfet 2    0.35 1   tb  outn   latp   vdd    vdd
    M14 nfet 1    0.35 1   b   outn   latp   vss    vss
}
# (The d/g/s/b columns document the netlist the routing below implements;
# comparator/netlist/comparator.spice, exported from the xschem schematic, is the
# LVS reference.)

# Rows, bottom to top, left to right.
set ROW_N1 {M0}
set ROW_N2 {M1 M2}
set ROW_N3 {M3 M4}
set ROW_P1 {M9 M7 M5 M6 M8 M10}
set ROW_P2 {M13 M11}
set ROW_N4 {M14 M12}

# Source strips tied to their tap ring by a li1 strap (strip index, ring side
# l/r).  Strip k = 0..nf of a device; the generator calls even strips drain
# and odd strips source.  These strips need no met1, so the generator is told
# to leave it off (viadrn / viasrc 0).
set STRAPS {
    M0  {0 l 2 r}
    M5  {1 r}   M6  {0 l}   M7  {0 l}   M8  {1 r}   M9  {1 r}   M10 {0 l}
    M11 {0 l}   M12 {0 l}   M13 {1 r}   M14 {1 r}
}

# Partial met1 over source / drain strips that carry only one via at one end
# (generator viasrc / viadrn coverage in %, "+" keeps the bottom end, "-" the
# top end): less parallel metal between the tail and sn / sp strips.
set VIACOV {
    M0  {viasrc -40}
    M1  {viasrc +40 viadrn -40}
    M2  {viasrc +40 viadrn -40}
}

# Tap-ring contacts: where two rings overlap, only one of them keeps its
# contact row.  The generator draws the ring tap and li1 all round (full_metal)
# whatever the contact flags, so the rings stay joined; but the GDS contact
# cuts of two overlapping rows from different cells do not line up (a read-back
# of the GDS showed licon.2 spacing errors on the N2/N3 line).  Cells after the
# first of a row drop their left contacts (glc 0); at a row-on-row line the
# narrower row drops its contacts (gtc / gbc 0).
set RINGOPT [dict create M0 {gtc 0} M3 {gbc 0} M4 {gbc 0}]
foreach row [list $ROW_N1 $ROW_N2 $ROW_N3 $ROW_P1 $ROW_P2 $ROW_N4] {
    foreach n [lrange $row 1 end] { dict lappend RINGOPT $n glc 0 }
}

# Floor-plan constants (um)
set GAP_NP  0.57   ;# N3 -> P1 and P2 -> N4: ring line to ring line (tallest cells)
set GAP_PP  1.90   ;# P1 ring top line -> P2 ring bottom line (n-well gap 1.37)
set TRK_A   0.45   ;# latn cross-link track above the N3 ring top line
set TRK_B   0.95   ;# latp cross-link track above the N3 ring top line
set MARGIN  0.50   ;# pin metal beyond the outermost rings (bottom and top)
set SPINE   0.50   ;# vss spine: distance left of the P1 ring

# Wire widths (um)
set W1  0.23       ;# met1 rails / tracks
set W2  0.14       ;# met2 signal wires
set WG  0.17       ;# met1 gate lines from pad to pad (narrower than the pads)
set WLI 0.20       ;# li1 source-to-ring straps

# Pin order and port indices
set PINS {inp inn clk rstn outp outn vdd vlat vss}

# ---------------------------------------------------------------------------
if {![info exists env(UFC_OUT)]} {
    puts stderr "comparator.tcl: set UFC_OUT to the output folder"
    quit -noprompt
}
set OUT [file normalize $env(UFC_OUT)]
file mkdir $OUT
cd $OUT

drc off
snap internal
# start from an empty cell: an earlier comparator.mag in the output folder
# would otherwise be loaded and drawn over
file delete -force [file join $OUT comparator.mag]
load comparator

# --- unit helpers: geometry in um, Magic internal unit = 0.005 um ---------
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [iu $xa] [iu $ya] [iu $xb] [iu $yb]
    paint $layer
}
# horizontal / vertical wire, ends extended by half the width
proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] \
                [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] \
                [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
# Manhattan path through a list of points {x y x y ...}
proc path {layer w pts} {
    set n [llength $pts]
    for {set i 0} {$i + 3 < $n} {incr i 2} {
        set xa [lindex $pts $i];       set ya [lindex $pts [expr {$i+1}]]
        set xb [lindex $pts [expr {$i+2}]]; set yb [lindex $pts [expr {$i+3}]]
        if {abs($ya - $yb) < 1e-6} {
            hwire $layer $xa $xb $ya $w
        } elseif {abs($xa - $xb) < 1e-6} {
            vwire $layer $xa $ya $yb $w
        } else {
            error "path: segment ($xa,$ya)-($xb,$yb) is not Manhattan"
        }
    }
}
# via1 (Magic via1 area 0.26 um = cut 0.15 + 2 x 0.055); met1 and met2
# extended 0.03 um on two opposite sides (o = v: north/south, h: east/west)
proc via1 {x y {o v}} {
    set a 0.13; set b 0.16
    if {$o eq "v"} { set hx $a; set hy $b } else { set hx $b; set hy $a }
    rect m1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect m2 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect via1 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}
# mcon (li1 -> met1) on a tap ring side; met1 0.29 x 0.23 around 0.17 cut
proc mcon {x y {o h}} {
    if {$o eq "h"} { set hx 0.145; set hy 0.115 } else { set hx 0.115; set hy 0.145 }
    rect m1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# --- generate the device cells ----------------------------------------------
# Each distinct (model, w, L, nf, gc) is generated once.  The generator centres
# the tap ring on the cell origin; with one gate-contact row the device itself
# sits off centre, so the diffusion-contact and poly-contact positions are
# measured in the generated cell (select area ...; select bbox).
proc measure {cell type} {
    load $cell
    box values -100000 -100000 100000 100000
    select clear
    select area [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    set dc [select bbox]
    select clear
    box values -100000 -100000 100000 100000
    select area polycont
    set pc [select bbox]
    select clear
    return [list $dc $pc]
}
array set D {}
set GEN [dict create]
foreach {name type W L nf gc d g s b} $DEVTABLE {
    set w [expr {double($W) / $nf}]
    if {$type eq "nfet"} {
        set model sky130_fd_pr__nfet_01v8_lvt
    } else {
        set model sky130_fd_pr__pfet_01v8_lvt
    }
    set viasrc 100
    set viadrn 100
    if {[dict exists $STRAPS $name]} {
        foreach {k side} [dict get $STRAPS $name] {
            if {$k % 2 == 0} { set viadrn 0 } else { set viasrc 0 }
        }
    }
    if {[dict exists $VIACOV $name]} {
        foreach {opt val} [dict get $VIACOV $name] { set $opt $val }
    }
    set ringopt [expr {[dict exists $RINGOPT $name] ? [dict get $RINGOPT $name] : {}}]
    set key "$model $w $L $nf $gc $viasrc $viadrn $ringopt"
    if {![dict exists $GEN $key]} {
        set topc [expr {[string first t $gc] >= 0 ? 1 : 0}]
        set botc [expr {[string first b $gc] >= 0 ? 1 : 0}]
        load comparator
        set cell [magic::gencell_makecell sky130::$model \
                      w $w l $L nf $nf m 1 guard 1 topc $topc botc $botc \
                      viasrc $viasrc viadrn $viadrn {*}$ringopt]
        set fb [cellname list property $cell FIXED_BBOX]
        lassign [measure $cell $type] dc pc
        set nfi [expr {int($nf)}]
        # strip k (k = 0..nf) centre x = sx0 + k * pitch; met1 of a strip is
        # the contact column grown by 0.06 um at both ends
        set sx0 [expr {[lindex $dc 0] / 200.0 + 0.085}]
        set sxn [expr {[lindex $dc 2] / 200.0 - 0.085}]
        dict set GEN $key [dict create cell $cell \
            fx1 [expr {[lindex $fb 0] / 200.0}] fy1 [expr {[lindex $fb 1] / 200.0}] \
            fx2 [expr {[lindex $fb 2] / 200.0}] fy2 [expr {[lindex $fb 3] / 200.0}] \
            sx0 $sx0 pitch [expr {($sxn - $sx0) / $nfi}] \
            sy  [expr {([lindex $dc 1] + [lindex $dc 3]) / 400.0}] \
            shw [expr {([lindex $dc 3] - [lindex $dc 1]) / 400.0 + 0.06}] \
            padb [expr {[lindex $pc 1] / 200.0 + 0.085}] \
            padt [expr {[lindex $pc 3] / 200.0 - 0.085}]]
    }
    set D($name) [dict merge [dict get $GEN $key] \
        [dict create type $type w $w l $L nf [expr {int($nf)}] gc $gc]]
}
load comparator

proc dv {n key} { global D; return [dict get $D($n) $key] }
proc place {n cx cy} {
    global D
    box values 0 0 0 0
    getcell [dv $n cell] child 0 0 parent [iu $cx] [iu $cy]
    identify $n
    dict set D($n) cx $cx
    dict set D($n) cy $cy
}
proc cwidth {n} { return [expr {[dv $n fx2] - [dv $n fx1]}] }
proc chalf  {n} { return [expr {([dv $n fy2] - [dv $n fy1]) / 2.0}] }
# place a row of abutting cells, centred on x = 0, all centred on y = cy
proc place_row {names cy} {
    set tot 0.0
    foreach n $names { set tot [expr {$tot + [cwidth $n]}] }
    set x [expr {-$tot / 2.0}]
    foreach n $names {
        place $n [expr {$x - [dv $n fx1]}] $cy
        set x [expr {$x + [cwidth $n]}]
    }
}
proc row_half {names} {
    set h 0.0
    foreach n $names { set h [expr {max($h, [chalf $n])}] }
    return $h
}

# --- terminal geometry (from the measured generated cell) --------------------
# strip k = 0..nf: source/drain contact column (met1 over the full width w);
# gate j = 0..nf-1: one poly-contact pad per finger and gate-contact row, met1
# 0.23 um tall and (L - 0.16) + 0.12 um wide.
proc pitch {n}   { return [dv $n pitch] }
proc sx {n k}    { return [expr {[dv $n cx] + [dv $n sx0] + $k * [dv $n pitch]}] }
proc gx {n j}    { return [expr {[sx $n $j] + [dv $n pitch] / 2.0}] }
proc scy {n}     { return [expr {[dv $n cy] + [dv $n sy]}] }
proc stop {n}    { return [expr {[scy $n] + [dv $n shw]}] }
proc sbot {n}    { return [expr {[scy $n] - [dv $n shw]}] }
proc padt {n}    { return [expr {[dv $n cy] + [dv $n padt]}] }
proc padb {n}    { return [expr {[dv $n cy] + [dv $n padb]}] }
proc pad {n}     { return [expr {[dv $n gc] eq "t" ? [padt $n] : [padb $n]}] }
proc padhw {n}   { return [expr {([dv $n l] - 0.16) / 2.0 + 0.06}] }
proc ringl {n}   { return [expr {[dv $n cx] + [dv $n fx1]}] }
proc ringr {n}   { return [expr {[dv $n cx] + [dv $n fx2]}] }
proc ringb {n}   { return [expr {[dv $n cy] + [dv $n fy1]}] }
proc ringt {n}   { return [expr {[dv $n cy] + [dv $n fy2]}] }
# li1 strap from the middle of strip k to the left (l) or right (r) ring side
proc strap {n k side} {
    global WLI
    set x [sx $n $k]
    set xr [expr {$side eq "l" ? [ringl $n] : [ringr $n]}]
    hwire li $x $xr [scy $n] $WLI
}
# met1 bar joining all gate pads of a device
proc gatebar {n} {
    set y [pad $n]
    set x1 [expr {[gx $n 0] - [padhw $n]}]
    set x2 [expr {[gx $n [expr {[dv $n nf] - 1}]] + [padhw $n]}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}
# met1 line (width WG) from a gate pad (finger 0; side t or b, default the
# device's only row) to a y coordinate
proc gatestub {n y2 {side ""}} {
    global WG
    set y [expr {$side eq "t" ? [padt $n] : ($side eq "b" ? [padb $n] : [pad $n])}]
    set x [gx $n 0]
    set h [expr {$WG / 2.0}]
    rect m1 [expr {$x - $h}] [expr {min($y,$y2) - 0.115}] \
            [expr {$x + $h}] [expr {max($y,$y2) + 0.115}]
}
# y of a horizontal met1 join between the strips of two devices of one row
proc joiny {a b} {
    global W1
    set lo [expr {max([sbot $a], [sbot $b])}]
    set hi [expr {min([stop $a], [stop $b])}]
    if {$hi - $lo < $W1} { error "joiny: strips of $a and $b do not overlap" }
    return [expr {round(($lo + $hi) * 100.0) / 200.0}]
}

# --- placement ---------------------------------------------------------------
set y 0.0
set hN1 [row_half $ROW_N1]; place_row $ROW_N1 [expr {$y + $hN1}]; set yT1 [expr {$y + 2*$hN1}]
set hN2 [row_half $ROW_N2]; place_row $ROW_N2 [expr {$yT1 + $hN2}]; set yT2 [expr {$yT1 + 2*$hN2}]
set hN3 [row_half $ROW_N3]; place_row $ROW_N3 [expr {$yT2 + $hN3}]; set yT3 [expr {$yT2 + 2*$hN3}]
set hP1 [row_half $ROW_P1]
set cyP1 [expr {$yT3 + $GAP_NP + $hP1}]
place_row $ROW_P1 $cyP1
set yT4 [expr {$cyP1 + $hP1}]
set hP2 [row_half $ROW_P2]
set cyP2 [expr {$yT4 + $GAP_PP + $hP2}]
place_row $ROW_P2 $cyP2
set yT5 [expr {$cyP2 + $hP2}]
set hN4 [row_half $ROW_N4]
set cyN4 [expr {$yT5 + $GAP_NP + $hN4}]
place_row $ROW_N4 $cyN4
set yT6 [expr {$cyN4 + $hN4}]
set ybot [expr {0.0 - $MARGIN}]
set ytop [expr {$yT6 + $MARGIN}]

# --- routing -----------------------------------------------------------------
# source straps (li1), see STRAPS
dict for {n lst} $STRAPS {
    foreach {k side} $lst { strap $n $k $side }
}
# vss: M0 outer strips and M12 / M14 inner strips are strapped to the p-tap
# rings; the rings of N1, N2, N3 touch, one met1 rail on the bottom ring of
# M0; N4 joins it through a met1 spine left of everything.
set xa [expr {[ringl M0] - 0.085}]
set xb [expr {[ringr M0] + 0.085}]
set yb0 [ringb M0]
rect m1 $xa [expr {$yb0 - $W1/2 - 0.2}] $xb [expr {$yb0 + $W1/2}]
for {set x [expr {[ringl M0] + 0.3}]} {$x < [ringr M0] - 0.2} {set x [expr {$x + 0.4}]} {
    mcon $x $yb0 h
}
set VSS_BOX [list $xa [expr {$yb0 - $W1/2 - 0.2}] $xb [expr {$yb0 + $W1/2}]]

# clk: gate bar of M0 (bottom), met2 down to the bottom edge
set k0 [expr {[dv M0 nf] / 2}]
set xclk [sx M0 $k0]
gatebar M0
via1 $xclk [pad M0] h
vwire m2 $xclk [pad M0] $ybot $W2
set CLK_BOX [list [expr {$xclk - $W2/2}] $ybot [expr {$xclk + $W2/2}] [expr {$ybot + 0.3}]]

# tail: M0 middle strip (top end) and M1 / M2 middle strips (bottom end),
# met2 along the N1/N2 ring line
set k1 [expr {[dv M1 nf] / 2}]
set k2 [expr {[dv M2 nf] / 2}]
set y0v [expr {[stop M0] - 0.16}]
set y1v [expr {[sbot M1] + 0.16}]
set y2v [expr {[sbot M2] + 0.16}]
via1 [sx M0 $k0] $y0v v
via1 [sx M1 $k1] $y1v v
via1 [sx M2 $k2] $y2v v
path m2 $W2 [list [sx M0 $k0] $y0v [sx M0 $k0] $yT1]
path m2 $W2 [list [sx M1 $k1] $y1v [sx M1 $k1] $yT1 [sx M2 $k2] $yT1 [sx M2 $k2] $y2v]

# inp / inn: gate bars of M1 / M2 (bottom), met2 down from the outer finger
gatebar M1
gatebar M2
set xinp [gx M1 0]
set xinn [gx M2 [expr {[dv M2 nf] - 1}]]
via1 $xinp [pad M1] h
via1 $xinn [pad M2] h
vwire m2 $xinp [pad M1] $ybot $W2
vwire m2 $xinn [pad M2] $ybot $W2
set INP_BOX [list [expr {$xinp - $W2/2}] $ybot [expr {$xinp + $W2/2}] [expr {$ybot + 0.3}]]
set INN_BOX [list [expr {$xinn - $W2/2}] $ybot [expr {$xinn + $W2/2}] [expr {$ybot + 0.3}]]

# sn / sp: outer strips of M1 / M2 (top ends), M3 / M4 sources (inner
# strips), M9 / M10 drains (outer strips); met2 along the N2/N3 ring line
set nf1 [dv M1 nf]
set nf2 [dv M2 nf]
set ys1 [expr {[stop M1] - 0.16}]
set ys2 [expr {[stop M2] - 0.16}]
foreach k [list 0 $nf1] { via1 [sx M1 $k] $ys1 v; path m2 $W2 [list [sx M1 $k] $ys1 [sx M1 $k] $yT2] }
foreach k [list 0 $nf2] { via1 [sx M2 $k] $ys2 v; path m2 $W2 [list [sx M2 $k] $ys2 [sx M2 $k] $yT2] }
via1 [sx M3 1] [scy M3] v
via1 [sx M4 0] [scy M4] v
path m2 $W2 [list [sx M3 1] [scy M3] [sx M3 1] $yT2]
path m2 $W2 [list [sx M4 0] [scy M4] [sx M4 0] $yT2]
via1 [sx M9 0] [scy M9] v
via1 [sx M10 1] [scy M10] v
path m2 $W2 [list [sx M9 0] [scy M9] [sx M9 0] $yT2 [sx M1 $nf1] $yT2]
path m2 $W2 [list [sx M10 1] [scy M10] [sx M10 1] $yT2 [sx M2 0] $yT2]

# vlat: pfet sources are strapped to the n-tap ring; met1 rail pieces with mcons on the
# bottom ring sides of M9 and M10
foreach n {M9 M10} {
    set yb [ringb $n]
    rect m1 [expr {[ringl $n] - 0.085}] [expr {$yb - $W1/2}] [expr {[ringr $n] + 0.085}] [expr {$yb + $W1/2}]
    for {set x [expr {[ringl $n] + 0.3}]} {$x < [ringr $n] - 0.2} {set x [expr {$x + 0.4}]} {
        mcon $x $yb h
    }
}
# The cell's left edge is the outer edge of the vss spine (drawn below).  A router reaches
# the vlat pin there: a met2 strip (0.26 um, the via1 pad height) from that edge over the
# vss spine to a via1 on the M9 rail piece, kept left of the sn met2 line of M9.
set XEDGE [expr {[ringl M9] - $SPINE - $W1/2}]
set xvl [expr {[ringl M9] + 0.09}]
via1 $xvl [ringb M9] h
rect m2 $XEDGE [expr {[ringb M9] - 0.13}] [expr {$xvl + 0.16}] [expr {[ringb M9] + 0.13}]
set VLAT_BOX [list $XEDGE [expr {[ringb M9] - 0.13}] [expr {$xvl + 0.16}] [expr {[ringb M9] + 0.13}]]

# rstn: top gate pads of M7..M10 up to a met2 track on the P1 top ring line
# (met2, as the latch gate columns cross it in met1), out to the cell's left edge (over
# the vss spine) where a router reaches the pin
foreach n {M9 M7 M8 M10} { gatestub $n $yT4; via1 [gx $n 0] $yT4 h }
set xr1 $XEDGE
set xr2 [expr {[gx M10 0] + 0.16}]
rect m2 $xr1 [expr {$yT4 - $W1/2}] $xr2 [expr {$yT4 + $W1/2}]
set RSTN_BOX [list $xr1 [expr {$yT4 - $W1/2}] $xr2 [expr {$yT4 + $W1/2}]]

# latn (drains on the left, gates on the right) and latp (mirror)
set yA [expr {$yT3 + $TRK_A}]
set yB [expr {$yT3 + $TRK_B}]
set yjl [joiny M5 M7]
set yjr [joiny M6 M8]
#   drains M3 / M5 (outer strips) joined by met2, vias shifted 0.045 um outward
set xln [expr {[sx M3 0] - 0.045}]
set xln5 [expr {[sx M5 0] - 0.045}]
via1 $xln [scy M3] v
via1 $xln5 $yjl v
path m2 $W2 [list $xln [scy M3] $xln $yjl $xln5 $yjl]
set xlp [expr {[sx M4 1] + 0.045}]
set xlp6 [expr {[sx M6 1] + 0.045}]
via1 $xlp [scy M4] v
via1 $xlp6 $yjr v
path m2 $W2 [list $xlp [scy M4] $xlp $yjr $xlp6 $yjr]
#   drains M5 / M7 (and M6 / M8) joined by met1 across the shared ring
hwire m1 [sx M7 1] [sx M5 0] $yjl $W1
hwire m1 [sx M6 1] [sx M8 0] $yjr $W1
#   gate columns: latp = M3 top pad - M5 - M13 - M14 bottom pad (left),
#   latn = M4 top pad - M6 - M11 - M12 bottom pad (right); through each
#   device the gate poly joins its bottom and top pads
gatestub M3 [padb M5]
gatestub M5 [padb M13] t
gatestub M13 [padb M14] t
gatestub M4 [padb M6]
gatestub M6 [padb M11] t
gatestub M11 [padb M12] t
#   latn track A: M3/M5 drain line -> latn gate column
via1 [gx M4 0] $yA v
path m2 $W2 [list $xln $yA [gx M4 0] $yA]
#   latp track B: latp gate column -> M4/M6 drain line
via1 [gx M3 0] $yB v
path m2 $W2 [list [gx M3 0] $yB $xlp $yB]

# vdd: output pfet sources are strapped to the n-tap ring; met1 with mcons on
# the outer ring sides of M13 and M11
foreach {n x} [list M13 [ringl M13] M11 [ringr M11]] {
    set y1 [expr {[ringb $n] + 0.3}]
    set y2 [expr {[ringt $n] - 0.3}]
    rect m1 [expr {$x - $W1/2}] [expr {$y1 - 0.2}] [expr {$x + $W1/2}] [expr {$y2 + 0.2}]
    for {set y $y1} {$y <= $y2} {set y [expr {$y + 0.4}]} { mcon $x $y v }
}
# The vdd pin is a met2 pad over the M13 rail, joined to it by via1s: met2 elsewhere
# becomes an obstruction in the LEF, so a pin on this met1 rail could not be reached; on
# the pad a router lands a via2 from met3, which the layout does not use.  The pad keeps
# 0.18 um of met2 spacing to the outn via on M13.
set xvd [ringl M13]
set yv1 [expr {[ringb M13] + 0.5}]
set yv2 [expr {[ringt M13] - 0.5}]
foreach y [list $yv1 [expr {($yv1 + $yv2) / 2.0}] $yv2] { via1 $xvd $y v }
set VDD_BOX [list [expr {$xvd - 0.40}] [expr {$yv1 - 0.16}] [expr {$xvd + 0.16}] [expr {$yv2 + 0.16}]]
rect m2 {*}$VDD_BOX

# vss for N4: met1 with mcons on the left ring side of M14, met1 spine down
# the left edge to the N1 rail
set xs4 [ringl M14]
set y1 [expr {[ringb M14] + 0.3}]
set y2 [expr {[ringt M14] - 0.3}]
rect m1 [expr {$xs4 - $W1/2}] [expr {$y1 - 0.2}] [expr {$xs4 + $W1/2}] [expr {$y2 + 0.2}]
for {set y $y1} {$y <= $y2} {set y [expr {$y + 0.4}]} { mcon $xs4 $y v }
set xsp [expr {[ringl M9] - $SPINE}]
path m1 $W1 [list $xs4 [dv M14 cy] $xsp [dv M14 cy] $xsp $yb0 [ringl M0] $yb0]

# outp / outn: M11 / M12 (M13 / M14) outer strips, met2 up to the top edge,
# 0.1 um outside the strip (met1 bridge to the via) to keep away from the
# gate columns
set xop [expr {[sx M11 1] + 0.1}]
set xon [expr {[sx M13 0] - 0.1}]
foreach {n k x} [list M11 1 $xop M12 1 $xop M13 0 $xon M14 0 $xon] {
    rect m1 [sx $n $k] [expr {[scy $n] - 0.16}] $x [expr {[scy $n] + 0.16}]
    via1 $x [scy $n] v
}
vwire m2 $xop [scy M11] $ytop $W2
vwire m2 $xon [scy M13] $ytop $W2
set OUTP_BOX [list [expr {$xop - $W2/2}] [expr {$ytop - 0.3}] [expr {$xop + $W2/2}] $ytop]
set OUTN_BOX [list [expr {$xon - $W2/2}] [expr {$ytop - 0.3}] [expr {$xon + $W2/2}] $ytop]

# internal nets: plain labels (no ports) on parent met2, for readable netlists
proc netlabel {name layer x y} {
    box values [iu [expr {$x - 0.05}]] [iu [expr {$y - 0.05}]] [iu [expr {$x + 0.05}]] [iu [expr {$y + 0.05}]]
    label $name c $layer
}
netlabel tail m2 [expr {([sx M1 $k1] + [sx M2 $k2]) / 2.0}] $yT1
netlabel sn   m2 [expr {([sx M1 0] + [sx M1 $nf1]) / 2.0}] $yT2
netlabel sp   m2 [expr {([sx M2 0] + [sx M2 $nf2]) / 2.0}] $yT2
netlabel latn m2 [expr {($xln + [gx M4 0]) / 2.0}] $yA
netlabel latp m2 [expr {([gx M3 0] + $xlp) / 2.0}] $yB

# --- ports (labels on parent metal), in pin order ----------------------------
# Rail ports cover the whole rail; signal ports sit at the cell edge.
proc mkport {name layer bx idx class use} {
    box values [iu [lindex $bx 0]] [iu [lindex $bx 1]] [iu [lindex $bx 2]] [iu [lindex $bx 3]]
    label $name c $layer
    port make $idx
    port class $class
    port use $use
}
mkport inp  m2 $INP_BOX  1 input  signal
mkport inn  m2 $INN_BOX  2 input  signal
mkport clk  m2 $CLK_BOX  3 input  signal
mkport rstn m2 $RSTN_BOX 4 input  signal
mkport outp m2 $OUTP_BOX 5 output signal
mkport outn m2 $OUTN_BOX 6 output signal
mkport vdd  m2 $VDD_BOX  7 inout  power
mkport vlat m2 $VLAT_BOX 8 inout  power
mkport vss  m1 $VSS_BOX  9 inout  ground

# --- write -------------------------------------------------------------------
select top cell
set bb [box values]
puts [format "comparator: bbox %.3f x %.3f um, area %.2f um2" \
    [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] \
    [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}] \
    [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) / 40000.0}]]
select clear
# write the top cell and the generated device cells (a bare `writeall force`
# would also try Magic's empty start-up cell)
set cells [list comparator]
foreach key [dict keys $GEN] { lappend cells [dict get $GEN $key cell] }
writeall force {*}$cells
gds write comparator.gds
quit -noprompt
