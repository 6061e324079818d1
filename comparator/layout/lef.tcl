# lef.tcl -- Magic LEF abstract of cell `comparator` (sky130A).
#
# Run:
#   UFC_OUT=build/layout magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       comparator/layout/lef.tcl
# Reads $UFC_OUT/comparator.mag and writes $UFC_OUT/comparator.lef
# (lef write -hide: pins from the port labels, the rest of each layer as one
# obstruction).  The LEF origin follows the cell's lower-left corner.

if {![info exists env(UFC_OUT)]} {
    puts stderr "lef.tcl: set UFC_OUT to the output folder"
    quit -noprompt
}
set OUT [file normalize $env(UFC_OUT)]
if {![file exists [file join $OUT comparator.mag]]} {
    puts stderr "lef.tcl: $OUT/comparator.mag not found"
    quit -noprompt
}
cd $OUT
addpath $OUT
load comparator
select top cell
expand
lef write [file join $OUT comparator.lef] -hide
puts "lef.tcl: wrote $OUT/comparator.lef"
quit -noprompt
