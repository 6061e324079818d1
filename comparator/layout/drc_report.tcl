# drc_report.tcl -- shared by drc.tcl and drc_gds.tcl: full DRC of the cell loaded in the
# window (the flattened copy) and its report in the format that ufcimlatch.reports.parse_drc
# reads.  Every value is read back from Magic, none is taken from the caller:
#   ufcimlatch magic drc report
#   cell <name>                   (cellname list window: the cell that was checked)
#   subcells <N>                  (llength of cellname list children: 0 for a flat copy)
#   style <style>                 (drc list style: the DRC style Magic has loaded)
#   rule <count> <rule text>      (one line per distinct rule, may be none)
#   total <N>                     (drc list count total)
#   end
# A count that is not an integer is written as "total undecided: ...", which the parser
# rejects: an undecided check is never reported as zero.  A style name Magic does not know
# leaves the previous style loaded (drc(fast) at start-up) and the report says so.

proc ufc_drc_report {rpt} {
    drc style drc(full)
    set style [drc list style]
    set cell [cellname list window]
    set subcells [llength [cellname list children $cell]]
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
    puts $fh "subcells $subcells"
    puts $fh "style $style"
    foreach text [lsort [dict keys $rules]] {
        puts $fh "rule [dict get $rules $text] $text"
    }
    puts $fh "total $total"
    puts $fh "end"
    close $fh
    return $total
}
