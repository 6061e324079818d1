# drc.tcl -- Magic full DRC of cell `comparator` (sky130A).
#
# Run:
#   UFC_OUT=build/layout magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       comparator/layout/drc.tcl
# Reads $UFC_OUT/comparator.mag (and its device cells), checks a flattened
# copy with style drc(full) and writes $UFC_OUT/comparator.drc.rpt:
#   ufcimlatch magic drc report
#   cell comparator               (the flattened copy, as Magic names it)
#   subcells 0
#   style drc(full)               (as Magic reports it loaded)
#   rule <count> <rule text>      (one line per distinct rule, may be none)
#   total <N>                     (drc list count total)
#   end

if {![info exists env(UFC_OUT)]} {
    puts stderr "drc.tcl: set UFC_OUT to the output folder"
    quit -noprompt
}
set OUT [file normalize $env(UFC_OUT)]
source [file join [file dirname [file normalize [info script]]] drc_report.tcl]
cd $OUT
if {![file exists [file join $OUT comparator.mag]]} {
    puts stderr "drc.tcl: $OUT/comparator.mag not found"
    quit -noprompt
}

load comparator
select top cell
# Check a flattened copy under the block's name `comparator` (the hierarchical cell is
# renamed comparator_hier in memory only; nothing is saved), as extract.tcl does.  The
# report states the name and the subcell count (0) of the cell that was checked.
cellname rename comparator comparator_hier
flatten comparator
load comparator
select top cell

set total [ufc_drc_report [file join $OUT comparator.drc.rpt]]
set rpt [file join $OUT comparator.drc.rpt]
puts "drc.tcl: total $total, report $rpt"
quit -noprompt
