package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots.tcl]

proc prepare {run dir} {
    set tables {}
    set titles {}
    foreach corner $::plots::corners {
        set path [file join $run $corner spec model $corner records_supply_27.txt]
        set rows [::measure::read_rows $path 4]
        set table [lmap row $rows {list [lindex $row 1] [expr {[lindex $row 3] * 1000.0}]}]
        ::measure::ascending $table $path
        lappend tables [list $path $table]
        set regulation [::measure::line_mv_per_v $table]
        lappend titles [format "%s, code %d, %.1f mV/V" $corner [expr {int([lindex $rows 0 0])}] $regulation]
        ::plots::write_rows [file join $dir $corner.txt] $table
    }
    ::plots::same_span $tables
    return [dict create arrays [dict create corners $::plots::corners titles $titles]]
}

::plots::main [info script] prepare
