package require tcltest
namespace import ::tcltest::*

namespace eval sequence_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root scripts sequence.tcl]
    source [file join $root tests support.tcl]
    namespace import ::support::error_code

    # a sampled function on an uneven grid
    proc sampled {script first last count} {
        set rows {}
        for {set i 0} {$i <= $count} {incr i} {
            set x [expr {$first + ($last - $first) * ($i / double($count)) ** 1.5}]
            lappend rows [list $x [apply [list x $script] $x]]
        }
        return $rows
    }

    test mean_ramp {a ramp averages to its middle over a window inside the table} -body {
        set ramp [sampled {expr {2.0 * $x}} 0.0 10.0 37]
        expr {abs([::measure::window_mean $ramp 2.0 6.0] - 8.0) < 1e-9}
    } -result 1

    test mean_step {a step halfway through a window averages to half its height} -body {
        set step {{0 0} {4.999 0} {5.001 1} {10 1}}
        expr {abs([::measure::window_mean $step 0 10] - 0.5) < 1e-3}
    } -result 1

    test mean_short {a window past the end of the table is refused} -body {
        error_code { ::measure::window_mean {{0 1} {1 1}} 0 2 }
    } -result SHORT

    test mean_garbled {a garbled row is refused} -body {
        error_code { ::measure::window_mean {{0 1} {1 x}} 0 1 }
    } -result NUMBER

    test crossings_one {one sign change counts once} -body {
        ::measure::crossings [sampled {expr {1e-6 - 1e-6 * $x}} 0.0 1.32 200] 0
    } -result 1

    test crossings_three {a current that turns back twice counts three crossings} -body {
        ::measure::crossings [sampled {expr {sin(7.0 * $x)}} 0.1 1.5 300] 0
    } -result 3

    test crossings_none {a current of one sign counts none} -body {
        ::measure::crossings [sampled {expr {-1e-6 - $x * 1e-7}} 0.0 1.2 50] 0
    } -result 0

    test crossings_touch {touching the level without passing it does not count} -body {
        ::measure::crossings {{0 1} {1 0} {2 1} {3 0} {4 -1}} 0
    } -result 1

    test crossings_level {crossings of half the supply in a waveform that rises, dips and rises} -body {
        ::measure::crossings {{0 0} {1 0.8} {2 0.5} {3 1.1} {4 1.2}} 0.6
    } -result 3

    test crossings_unsorted {a sweep out of order is refused} -body {
        error_code { ::measure::crossings {{0 1} {2 -1} {1 1}} 0 }
    } -result ORDER

    test crossings_flat {a sweep lying on the level is refused} -body {
        error_code { ::measure::crossings {{0 0} {1 0}} 0 }
    } -result VALUE

    test below_interpolated {the first fall below a level is interpolated} -body {
        set fall {{0 1} {1 1} {2 0.5} {3 0}}
        expr {abs([::measure::first_below $fall 0 0.25] - 2.5) < 1e-12}
    } -result 1

    test below_after_start {a fall before the start does not count} -body {
        set dip {{0 0} {1 1} {2 1} {3 0}}
        expr {abs([::measure::first_below $dip 0.5 0.5] - 2.5) < 1e-12}
    } -result 1

    test below_never {a value that stays above the level is refused} -body {
        error_code { ::measure::first_below {{0 1} {1 1}} 0 0.5 }
    } -result REACH

    test max_window {the peak inside a window, not the larger one outside it} -body {
        expr {[::measure::window_max {{0 5} {1 2} {2 3} {3 1} {4 9}} 1 3] == 3}
    } -result 1

    test max_empty {a window with no sample is refused} -body {
        error_code { ::measure::window_max {{0 5} {1 2}} 2 3 }
    } -result SHORT

    cleanupTests
}
