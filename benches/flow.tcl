#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# The caller reads any "name = value" line as a figure, so other text goes out with '=' replaced.
proc pass_text {text} {
    foreach line [split [string trimright $text] \n] {
        puts [string map {= :} $line]
    }
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build flow bench]
}
set work [file normalize $work]

# flow
set started [clock seconds]
if {[catch {exec [info nameofexecutable] [file join $root flow run.tcl] $work 2>@1} output]} {
    pass_text $output
    fail "the flow did not finish"
}
pass_text $output
puts "flow finished in [expr {[clock seconds] - $started}] s"

set reports [file join $work reports ihp-sg13g2 trim_decode base]
set logs [file join $work logs ihp-sg13g2 trim_decode base]

# reports
if {[catch {
    set setup [::flow_reports::endpoint_slacks [file join $reports 6_corner_slow.rpt] setup]
    set hold [::flow_reports::endpoint_slacks [file join $reports 6_corner_fast.rpt] hold]
    set violations [::flow_reports::route_violations [file join $logs 5_2_route.json]]
} message]} {
    fail $message
}

# A select that no path reaches would leave its slack out of the worst, so every select must be timed.
foreach {check slacks} [list setup $setup hold $hold] {
    set untimed {}
    foreach {port width} {sel_coarse 4 sel_coarse_n 4 sel_fine 8 sel_fine_n 8} {
        for {set bit 0} {$bit < $width} {incr bit} {
            if {![dict exists $slacks "$port\[$bit\] (output)"]} {
                lappend untimed "$port\[$bit\]"
            }
        }
    }
    if {[llength $untimed] > 0} {
        fail "$check leaves [llength $untimed] selects untimed: [join $untimed {, }]"
    }
    puts "$check timed at [dict size $slacks] endpoints"
}

puts "setup_slack_ns = [::flow_reports::worst $setup]"
puts "hold_slack_ns = [::flow_reports::worst $hold]"
puts "drc_violations = $violations"
