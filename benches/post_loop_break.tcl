package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts sequence.tcl]

# the current that the circuit returns into a forced node crosses zero once where the node
# sits on its own; more crossings would be more operating points
if {[catch {
    set dir [::measure::run_dir]
    ::measure::check_log [file join $dir run.log] "the forced sweeps"
    set result {}
    foreach node {hold s} {
        set table [::measure::read_rows [file join $dir loop_break_$node.txt] 3]
        set sweep {}
        foreach row $table {
            lappend sweep [list [lindex $row 1] [lindex $row 2]]
        }
        if {[lindex $sweep 0 0] > 0.01 || [lindex $sweep end 0] < 1.0} {
            return -code error "the sweep of $node runs from [lindex $sweep 0 0] to [lindex $sweep end 0] V, not from vss to vdd"
        }
        dict set result $node [::measure::crossings $sweep 0]
    }
} message]} {
    puts stderr "post_loop_break: $message"
    exit 1
}
puts "hold_crossings = [dict get $result hold]"
puts "s_crossings = [dict get $result s]"
