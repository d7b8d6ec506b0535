# The report file is the argument after this script; Magic leaves its own options in argv.
set script [lsearch -glob $argv *drc_report.tcl]
set report [lindex $argv [expr {$script + 1}]]
if {$script < 0 || $report eq ""} {
    set report build/layout/vco_core_drc.txt
}

# FLAT COPY
# Errors inside the device cells count once per placement only in a flat cell.
drc off
gds read build/layout/vco_core.gds
load vco_core
select top cell
flatten vco_core_flat
load vco_core_flat
select top cell

# FULL RULES
drc style drc(full)
drc on
drc check
drc catchup

set counts [dict create]
foreach {why boxes} [drc listall why] {
    if {![regexp {\(([^()]+)\)\s*$} $why -> rule]} {set rule $why}
    dict incr counts "$rule\t$why" [llength $boxes]
}

set out [open $report w]
dict for {key count} $counts {
    lassign [split $key \t] rule why
    puts $out "$rule\t$count\t$why"
}
close $out
puts "DRC report in $report: [dict size $counts] rules"
quit -noprompt
