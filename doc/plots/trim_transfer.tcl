package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots.tcl]

set corner tt

# ladder table rows: supply, code, output in V
proc prepare {run dir} {
    global corner
    set path [file join $run spec ladder $corner ladder_table.txt]
    set rows [::measure::read_rows $path 3]
    if {[llength $rows] != $::ladder::codes} {
        error "$path holds [llength $rows] codes, $::ladder::codes expected"
    }
    set table [lmap row $rows {list [lindex $row 1] [expr {[lindex $row 2] * 1000.0}]}]
    if {[lindex $table 0 0] != 0} {
        error "$path starts at code [lindex $table 0 0], not 0"
    }
    if {[catch {::measure::steps_pct $table} steps]} {
        error "$path: $steps"
    }
    ::plots::write_rows [file join $dir output.txt] $table
    ::plots::write_rows [file join $dir steps.txt] $steps
    set largest [::tcl::mathfunc::max {*}[lmap step $steps {expr {abs([lindex $step 1])}}]]
    return [dict create values [dict create corner $corner target $::ladder::target_mv \
        default_code $::ladder::default_code largest $largest last_code [expr {$::ladder::codes - 1}]]]
}

::plots::main [info script] prepare
