package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots.tcl]

set bin_pct 0.5

proc prepare {run dir} {
    global bin_pct
    set samples [::plots::trim_samples $run]
    set corners [dict get $samples corners]
    set groups [lmap corner $corners {list $corner [dict get $samples untrimmed $corner]}]
    ::plots::write_rows [file join $dir bins.txt] [::plots::stacked_histogram $groups $bin_pct]
    set count [::tcl::mathop::+ {*}[lmap group $groups {llength [lindex $group 1]}]]
    return [dict create values [dict create bin $bin_pct count $count] arrays [dict create corners $corners]]
}

::plots::main [info script] prepare
