package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts dynamic.tcl]

set ramp_end 10e-6
set tolerance 0.01
set codes {1 14 30}

if {[catch {
    set dir [::measure::run_dir]
    ::measure::check_log [file join $dir run.log] "the start-up transients"
    set settle_times {}
    set excursions {}
    set lines {}
    foreach code $codes {
        set rows [::measure::read_rows [file join $dir startup_code$code.txt] 2]
        set settle [::measure::settle_time $rows $ramp_end $tolerance]
        set excursion [::measure::excursion $rows]
        set overshoot [dict get $excursion overshoot_pct]
        set undershoot [dict get $excursion undershoot_pct]
        lappend settle_times code$code $settle
        lappend excursions code$code [expr {max($overshoot, $undershoot)}]
        lappend lines [format "settle_code%d_us = %.3f" $code [expr {$settle * 1e6}]]
        lappend lines [format "final_code%d_mv = %.2f" $code [expr {[lindex $rows end 1] * 1e3}]]
        lappend lines [format "overshoot_code%d_pct = %.2f" $code $overshoot]
        lappend lines [format "undershoot_code%d_pct = %.2f" $code $undershoot]
    }
    set settle [lindex [::measure::ranked $settle_times "settling times"] 0 1]
    set excursion [lindex [::measure::ranked $excursions "excursions"] 0 1]
} message]} {
    puts stderr "post_startup: $message"
    exit 1
}
puts [join $lines \n]
puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
puts [format "excursion_pct = %.2f" $excursion]
