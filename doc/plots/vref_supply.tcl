package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots.tcl]

set corner tt
set codes {1 14 30}

proc prepare {run dir} {
    global corner codes
    set tables {}
    set titles {}
    foreach code $codes {
        set path [file join $run spec line $corner line_code$code.txt]
        # supply, vref and the tap beside it; the plot takes vref
        set rows [lmap row [::plots::table $path 3 2] {lrange $row 0 1}]
        lappend tables [list $path $rows]
        set change [::plots::relative_mv $rows]
        set regulation [::measure::line_mv_per_v [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] * 1000.0}]}]]
        lappend titles [format "code %d, %.1f mV at %.2f V, %.1f mV/V" $code [dict get $change mv] [dict get $change supply] $regulation]
        ::plots::write_rows [file join $dir code$code.txt] [dict get $change rows]
    }
    ::plots::same_span $tables
    return [dict create values [dict create corner $corner reference [dict get $change supply]] \
        arrays [dict create codes $codes titles $titles]]
}

::plots::main [info script] prepare
