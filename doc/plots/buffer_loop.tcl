package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots.tcl]

# tt and the corner with the least phase margin
proc prepare {run dir} {
    set tables {}
    set margins {}
    foreach corner $::plots::corners {
        set path [file join $run spec buffer $corner loop_gain.txt]
        set rows [::plots::table $path 3 2]
        if {[catch {::measure::phase_margin $rows} result]} {
            error "$path: $result"
        }
        dict set tables $corner [list $path $rows]
        dict set results $corner $result
        lappend margins $corner [dict get $result pm_deg]
    }
    ::plots::same_span [dict values $tables]
    set picked tt
    set worst [lindex [::plots::least $margins "buffer phase margin"] 0]
    if {$worst ne "tt"} {
        lappend picked $worst
    }

    set titles {}
    foreach corner $picked {
        ::plots::write_rows [file join $dir $corner.txt] [::measure::bode [lindex [dict get $tables $corner] 1]]
        set result [dict get $results $corner]
        lappend titles [format "%s, %.1f deg at %.3g MHz" $corner [dict get $result pm_deg] [expr {[dict get $result ugf_hz] / 1e6}]]
    }
    return [dict create arrays [dict create corners $picked titles $titles]]
}

::plots::main [info script] prepare
