package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots.tcl]

set corner tt

proc prepare {run dir} {
    global corner
    set path [file join $run $corner spec model $corner records_codes.txt]
    set rows [::measure::read_rows $path 4]
    if {[llength $rows] != 32 * 34} {
        return -code error -errorcode {MEASURE SHORT} "$path holds [llength $rows] points, [expr {32 * 34}] expected"
    }
    set tables {}
    for {set code 0} {$code < 32} {incr code} {
        set table {}
        foreach row $rows {
            if {[lindex $row 0] == $code} {
                lappend table [list [lindex $row 2] [expr {[lindex $row 3] * 1000.0}]]
            }
        }
        ::measure::ascending $table "$path at code $code"
        lappend tables [list "$path at code $code" $table]
        ::plots::write_rows [file join $dir code$code.txt] $table
    }
    ::plots::same_span $tables
    return [dict create values [dict create corner $corner]]
}

::plots::main [info script] prepare
