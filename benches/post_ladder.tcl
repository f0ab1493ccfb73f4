package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

if {[catch {
    set dir [::measure::run_dir]
    ::measure::check_log [file join $dir run.log] "the ladder"
    set rows [::measure::read_rows [file join $dir ladder_table.txt] 3]
    if {[llength $rows] != $::ladder::codes} {
        error "ladder_table.txt holds [llength $rows] codes, $::ladder::codes expected"
    }
    set table [lmap row $rows {lrange $row 1 2}]
    if {[lindex $table 0 0] != 0} {
        error "ladder_table.txt starts at code [lindex $table 0 0], not 0"
    }
    set step [::measure::step_max_pct $table]
} message]} {
    puts stderr "post_ladder: $message"
    exit 1
}

puts [format "step_max_pct = %.4f" $step]
