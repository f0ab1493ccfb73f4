package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set lowest_v 1.08
set highest_v 1.32
set points 25

proc fail {message} {
    puts stderr "post_line: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set dir $::env(SIGNOFF_DIR)

if {[catch {
    ::measure::check_log [file join $dir run.log] "the supply sweep"
    set rows [::measure::read_rows [file join $dir line_table.txt] 2]
    if {[llength $rows] != $points} {
        error "line_table.txt holds [llength $rows] supply points, $points expected"
    }
    if {abs([lindex $rows 0 0] - $lowest_v) > 1e-6 || abs([lindex $rows end 0] - $highest_v) > 1e-6} {
        error "line_table.txt does not run from $lowest_v to $highest_v V"
    }
    set table [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] * 1000.0}]}]
    set line [::measure::line_mv_per_v $table]
} message]} {
    fail $message
}

puts [format "line_mv_per_v = %.4f" $line]
