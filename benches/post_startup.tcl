package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts dynamic.tcl]

set ramp_end 10e-6
set tolerance 0.01
set codes {1 14 30}

# the fall counts once the output has passed 10 % of its final value, the excursion from the first sample
set rise_start 0.1

if {[catch {
    set dir [::measure::run_dir]
    ::measure::check_log [file join $dir run.log] "the start-up transients"
    set settle_times {}
    set excursions {}
    set falls {}
    set differences {}
    set lines {}
    foreach code $codes {
        set rows [::measure::read_rows [file join $dir startup_code$code.txt] 2]
        set settle [::measure::settle_time $rows $ramp_end $tolerance]
        set whole [::measure::excursion $rows 0]
        set overshoot [dict get $whole overshoot_pct]
        set fall [dict get [::measure::excursion $rows $rise_start] fall_pct]
        set final [lindex $rows end 1]
        set point [::measure::read_rows [file join $dir startup_op_code$code.txt] 2]
        if {[llength $point] != 1} {
            error "startup_op_code$code.txt holds [llength $point] operating points, 1 expected"
        }
        set difference [expr {abs($final - [lindex $point 0 1]) * 1e3}]
        lappend settle_times code$code $settle
        lappend excursions code$code [expr {max($overshoot, [dict get $whole fall_pct])}]
        lappend falls code$code $fall
        lappend differences code$code $difference
        lappend lines [format "settle_code%d_us = %.3f" $code [expr {$settle * 1e6}]]
        lappend lines [format "final_code%d_mv = %.2f" $code [expr {$final * 1e3}]]
        lappend lines [format "op_code%d_mv = %.2f" $code [expr {[lindex $point 0 1] * 1e3}]]
        lappend lines [format "overshoot_code%d_pct = %.2f" $code $overshoot]
        lappend lines [format "fall_code%d_pct = %.2f" $code $fall]
    }
    set settle [lindex [::measure::ranked $settle_times "settling times"] 0 1]
    set excursion [lindex [::measure::ranked $excursions "excursions"] 0 1]
    set fall [lindex [::measure::ranked $falls "falls"] 0 1]
    set difference [lindex [::measure::ranked $differences "final against operating point"] 0 1]
} message]} {
    puts stderr "post_startup: $message"
    exit 1
}
puts [join $lines \n]
puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
puts [format "excursion_pct = %.2f" $excursion]
puts [format "fall_pct = %.2f" $fall]
puts [format "final_op_mv = %.3f" $difference]
