# drc_report.tcl -- shared by drc.tcl and drc_gds.tcl: full DRC of the loaded (flattened) cell
# and its report in the format that ufcimlatch.reports.parse_drc reads:
#   ufcimlatch magic drc report
#   cell comparator
#   style drc(full)
#   rule <count> <rule text>      (one line per distinct rule, may be none)
#   total <N>                     (drc list count total)
#   end
# A count that is not an integer is written as "total undecided: ...", which the parser
# rejects: an undecided check is never reported as zero.

proc ufc_drc_report {rpt cell} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set total [drc list count total]
    if {![string is integer -strict $total]} {
        set total "undecided: <$total>"
    }
    # per-rule error counts (number of error areas listed for each rule text)
    set rules [dict create]
    foreach {text boxes} [drc listall why] {
        set text [string map {"\n" " "} $text]
        dict incr rules $text [llength $boxes]
    }
    set fh [open $rpt w]
    puts $fh "ufcimlatch magic drc report"
    puts $fh "cell $cell"
    puts $fh "style drc(full)"
    foreach text [lsort [dict keys $rules]] {
        puts $fh "rule [dict get $rules $text] $text"
    }
    puts $fh "total $total"
    puts $fh "end"
    close $fh
    return $total
}
