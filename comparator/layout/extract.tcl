# extract.tcl -- Magic extraction of cell `comparator` (sky130A).
#
# Run:
#   UFC_OUT=build/layout magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       comparator/layout/extract.tcl
# Reads $UFC_OUT/comparator.mag and writes, in $UFC_OUT:
#   comparator.lvs.spice  flat netlist for LVS (devices only, no parasitics)
#   comparator.pex.spice  flat netlist with parasitic capacitance (area,
#                         perimeter and coupling; cthresh 0)
# Both are `.subckt comparator inp inn clk rstn outp outn vdd vlat vss` with
# the devices as kit subcircuits (X... sky130_fd_pr__nfet_01v8_lvt w=.. l=..,
# W and L in um as in the reference netlist), so the pex netlist runs in an
# ngspice bench that loads the combined sky130 library.
# The .ext file of the flattened copy goes to $UFC_OUT/ext.

if {![info exists env(UFC_OUT)]} {
    puts stderr "extract.tcl: set UFC_OUT to the output folder"
    quit -noprompt
}
set OUT [file normalize $env(UFC_OUT)]
if {![file exists [file join $OUT comparator.mag]]} {
    puts stderr "extract.tcl: $OUT/comparator.mag not found"
    quit -noprompt
}
set EXT [file join $OUT ext]
file mkdir $EXT
cd $OUT
addpath $OUT
load comparator
select top cell
expand
# Extract a flattened copy under the name `comparator` (the hierarchical cell
# is renamed in memory only; nothing is saved).  Extracting the hierarchy and
# flattening in ext2spice was seen to count the diffusion area of a net
# shared by several device cells twice (sn: 4.06 um2 against sp: 2.32 um2),
# an asymmetry the real layout does not have.
cellname rename comparator comparator_hier
flatten comparator
load comparator
select top cell
cd $EXT
foreach f [glob -nocomplain -directory $EXT *.ext] { file delete $f }

# One extraction with capacitance; the LVS netlist drops it (cthresh infinite)
extract style ngspice()
extract do capacitance
extract do coupling
extract do local
extract all

# LVS netlist
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o [file join $OUT comparator.lvs.spice] comparator

# Parasitic-capacitance netlist
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o [file join $OUT comparator.pex.spice] comparator

puts "extract.tcl: wrote $OUT/comparator.lvs.spice and $OUT/comparator.pex.spice"
quit -noprompt
