package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] dynamic.tcl]

set ramp_end 10e-6
set tolerance 0.01
set codes {1 14 30}

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    ::measure::check_log [file join $::env(SIGNOFF_DIR) run.log] "the start-up transients"
    set worst {}
    set lines {}
    foreach code $codes {
        set rows [::measure::read_rows [file join $::env(SIGNOFF_DIR) startup_code$code.txt] 2]
        set settle [::measure::settle_time $rows $ramp_end $tolerance]
        lappend lines [format "settle_code%d_us = %.3f" $code [expr {$settle * 1e6}]]
        lappend lines [format "final_code%d_mv = %.2f" $code [expr {[lindex $rows end 1] * 1e3}]]
        if {$worst eq "" || $settle > $worst} {
            set worst $settle
        }
    }
} message]} {
    puts stderr "post_startup: $message"
    exit 1
}
puts [join $lines \n]
puts [format "settle_us = %.3f" [expr {$worst * 1e6}]]
