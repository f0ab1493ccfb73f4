package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set lowest_v 1.08
set highest_v 1.32
set points 25
set codes {1 14 30}

# a point whose output is this far from the tap was solved on a wrong branch
set apart_mv 5.0

if {[catch {
    set dir [::measure::run_dir]
    ::measure::check_log [file join $dir run.log] "the supply sweeps"
    set lines {}
    foreach code $codes {
        set name line_code$code.txt
        set rows [::measure::read_rows [file join $dir $name] 3]
        foreach row $rows {
            lassign $row supply vref vtap
            if {abs($vref - $vtap) * 1000.0 > $apart_mv} {
                error "$name: vref [format %.1f [expr {$vref * 1e3}]] mV lies [format %.1f [expr {abs($vref - $vtap) * 1e3}]] mV from the tap at $supply V"
            }
        }
        if {[llength $rows] != $points} {
            error "$name holds [llength $rows] supply points, $points expected"
        }
        if {abs([lindex $rows 0 0] - $lowest_v) > 1e-6 || abs([lindex $rows end 0] - $highest_v) > 1e-6} {
            error "$name does not run from $lowest_v to $highest_v V"
        }
        set table [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] * 1000.0}]}]
        dict set lines code$code [::measure::line_mv_per_v $table]
    }
    set worst [lindex [::measure::ranked $lines "line regulation"] 0 1]
} message]} {
    puts stderr "post_line: $message"
    exit 1
}

dict for {code line} $lines {
    puts [format "line_%s_mv_per_v = %.4f" $code $line]
}
puts [format "line_mv_per_v = %.4f" $worst]
