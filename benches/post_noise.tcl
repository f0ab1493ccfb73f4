package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# the band of the deck's noise runs, and how far the lone unit may lie from 4kTR
namespace eval ::post_noise {
    variable band_hz {10 100e3}
    variable unit_tolerance 0.10
}

# the lone rppd unit against sqrt(4 k T R B) at its own resistance and temperature
proc ::post_noise::unit_noise {log} {
    variable band_hz
    variable unit_tolerance
    set unit [::measure::log_figures $log {unit_uv unit_ohm unit_celsius} "the noise log"]
    set expected [::measure::thermal_noise_uv [dict get $unit unit_ohm] [dict get $unit unit_celsius] {*}$band_hz]
    set ratio [expr {[dict get $unit unit_uv] / $expected}]
    if {abs($ratio - 1.0) > $unit_tolerance} {
        return -code error -errorcode {MEASURE VALUE} [format \
            "the lone rppd unit gives %.4g uV where 4kTR at %.2f Ohm and %.1f C gives %.4g uV, so the run's noise cannot be trusted" \
            [dict get $unit unit_uv] [dict get $unit unit_ohm] [dict get $unit unit_celsius] $expected]
    }
    return [dict create expected_uv $expected ratio $ratio]
}

if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

set count 5

if {[catch {
    set dir [::measure::run_dir]
    ::measure::check_log [file join $dir run.log] "the noise runs"
    set unit [::post_noise::unit_noise [::measure::read_text [file join $dir run.log] "the log"]]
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

puts [format "unit_expected_uv = %.4f" [dict get $unit expected_uv]]
puts [format "unit_ratio = %.4f" [dict get $unit ratio]]

set rank 0
set names {}
foreach pair $top {
    lassign $pair device volts
    incr rank
    puts [format "noise_top%d_uv = %.3f" $rank [expr {$volts * 1e6}]]
    lappend names "$rank $device"
}
puts "largest noise contributors: [join $names {, }]"
