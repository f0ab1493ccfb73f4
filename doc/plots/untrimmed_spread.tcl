package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots.tcl]

proc prepare {run dir} {
    ::plots::sample_histogram $run $dir untrimmed 0.5
}

::plots::main [info script] prepare
