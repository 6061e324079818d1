# drc.tcl -- Magic full DRC of cell `comparator` (sky130A).
#
# Run:
#   UFC_OUT=build/layout magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       comparator/layout/drc.tcl
# Reads $UFC_OUT/comparator.mag (and its device cells), checks a flattened
# copy with style drc(full) and writes $UFC_OUT/comparator.drc.rpt:
#   ufcimlatch magic drc report
#   cell comparator
#   style drc(full)
#   rule <count> <rule text>      (one line per distinct rule, may be none)
#   total <N>                     (drc list count total)
#   end

if {![info exists env(UFC_OUT)]} {
    puts stderr "drc.tcl: set UFC_OUT to the output folder"
    quit -noprompt
}
set OUT [file normalize $env(UFC_OUT)]
cd $OUT
if {![file exists [file join $OUT comparator.mag]]} {
    puts stderr "drc.tcl: $OUT/comparator.mag not found"
    quit -noprompt
}

load comparator
select top cell
flatten comparator_drcflat
load comparator_drcflat
select top cell

drc style drc(full)
drc on
drc check
drc catchup
set total [drc list count total]
if {$total eq ""} { set total 0 }

# per-rule error counts (number of error areas listed for each rule text)
set rules [dict create]
set why [drc listall why]
foreach {text boxes} $why {
    set text [string map {"\n" " "} $text]
    if {[dict exists $rules $text]} {
        dict set rules $text [expr {[dict get $rules $text] + [llength $boxes]}]
    } else {
        dict set rules $text [llength $boxes]
    }
}

set rpt [file join $OUT comparator.drc.rpt]
set fh [open $rpt w]
puts $fh "ufcimlatch magic drc report"
puts $fh "cell comparator"
puts $fh "style drc(full)"
foreach text [lsort [dict keys $rules]] {
    puts $fh "rule [dict get $rules $text] $text"
}
puts $fh "total $total"
puts $fh "end"
close $fh
puts "drc.tcl: total $total, report $rpt"
quit -noprompt
