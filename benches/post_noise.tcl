package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set count 5

if {[catch {
    set dir [::measure::run_dir]
    ::measure::check_log [file join $dir run.log] "the noise runs"
    set summary [::measure::read_noise [file join $dir noise_sources.txt]]
    set devices [::measure::noise_by_device [dict get $summary sources] [dict get $summary total]]
    set top [lrange [::measure::ranked $devices "device noise"] 0 [expr {$count - 1}]]
    if {[llength $top] < $count} {
        error "the noise summary holds [llength $top] devices, $count expected at least"
    }
} message]} {
    puts stderr "post_noise: $message"
    exit 1
}

set rank 0
set names {}
foreach pair $top {
    lassign $pair device volts
    incr rank
    puts [format "noise_top%d_uv = %.3f" $rank [expr {$volts * 1e6}]]
    lappend names "$rank $device"
}
puts "largest noise contributors: [join $names {, }]"
