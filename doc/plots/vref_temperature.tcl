package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots.tcl]

proc prepare {run dir} {
    set tables {}
    set titles {}
    foreach corner $::plots::corners {
        set folder [file join $run spec tc $corner]
        set path [file join $folder tc_sweep.txt]
        set rows [::plots::table $path 5 2]
        set table [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] * 1000.0}]}]
        lappend tables [list $path $rows]
        set code [::plots::figure [file join $folder command.log] code]
        lappend titles [format "%s, code %d, %.1f ppm/C" $corner [expr {int($code)}] [::measure::tc_ppm $table]]
        ::plots::write_rows [file join $dir $corner.txt] $table
    }
    ::plots::same_span $tables
    return [dict create arrays [dict create corners $::plots::corners titles $titles]]
}

::plots::main [info script] prepare
