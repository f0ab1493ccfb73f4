package require tcltest
namespace import ::tcltest::*

namespace eval dynamic_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root scripts dynamic.tcl]
    source [file join $root tests support.tcl]

    # two real poles: T = gain / ((1 + jf/p1) (1 + jf/p2))
    proc two_pole {gain p1 p2 {sign 1}} {
        set rows {}
        for {set decade 0} {$decade <= 160} {incr decade} {
            set f [expr {10.0 ** ($decade / 20.0)}]
            set a [expr {1.0 - ($f * $f) / ($p1 * $p2)}]
            set b [expr {$f / $p1 + $f / $p2}]
            set d [expr {$a * $a + $b * $b}]
            lappend rows [list $f [expr {$sign * $gain * $a / $d}] [expr {-$sign * $gain * $b / $d}]]
        }
        return $rows
    }

    proc expected_margin {gain p1 p2} {
        set low 1.0
        set high 1e9
        for {set i 0} {$i < 200} {incr i} {
            set f [expr {sqrt($low * $high)}]
            set m [expr {$gain / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
            if {$m > 1} { set low $f } else { set high $f }
        }
        set pi [expr {acos(-1)}]
        return [list [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / $pi}] $f]
    }

    namespace import ::support::error_code

    proc table {name} {
        variable root
        return [::measure::read_rows [file join $root tests cases $name] 2]
    }

    test margin_two_pole {a two-pole loop gives its analytic margin} -body {
        lassign [expected_margin 1000.0 1e3 1e6] margin crossing
        set result [::measure::phase_margin [two_pole 1000.0 1e3 1e6]]
        list [expr {abs([dict get $result pm_deg] - $margin) < 0.5}] \
            [expr {abs([dict get $result ugf_hz] / $crossing - 1) < 0.03}] \
            [expr {abs([dict get $result dc_gain_db] - 60.0) < 0.01}]
    } -result {1 1 1}

    test margin_second_pole_halved {halving the second pole moves the margin by more than 10 deg} -body {
        set wide [dict get [::measure::phase_margin [two_pole 1000.0 1e3 1e6]] pm_deg]
        set narrow [dict get [::measure::phase_margin [two_pole 1000.0 1e3 5e5]] pm_deg]
        list [expr {$wide - $narrow > 10}] [expr {abs($narrow - [lindex [expected_margin 1000.0 1e3 5e5] 0]) < 0.5}]
    } -result {1 1}

    test margin_swapped_sign {an inverted return ratio is refused} -body {
        error_code { ::measure::phase_margin [two_pole 1000.0 1e3 1e6 -1] }
    } -result SIGN

    test margin_no_crossover {a loop that never falls below one is refused} -body {
        error_code { ::measure::phase_margin [lrange [two_pole 1000.0 1e3 1e6] 0 40] }
    } -result VALUE

    test margin_garbled {a garbled row is refused} -body {
        set rows [two_pole 1000.0 1e3 1e6]
        lset rows 10 1 abc
        error_code { ::measure::phase_margin $rows }
    } -result NUMBER

    test margin_missing {an empty table is refused} -body {
        error_code { ::measure::phase_margin {} }
    } -result SHORT

    test margin_reversed {frequencies out of order are refused} -body {
        error_code { ::measure::phase_margin [lreverse [two_pole 1000.0 1e3 1e6]] }
    } -result ORDER

    test settle_exponential {a first-order rise settles to 1 % in 4.6 time constants} -body {
        set rows {}
        for {set i 0} {$i <= 2000} {incr i} {
            set t [expr {$i * 1e-8}]
            lappend rows [list $t [expr {0.6 * (1.0 - exp(-$t / 1e-6))}]]
        }
        set settle [::measure::settle_time $rows 0 0.01]
        expr {abs($settle / (1e-6 * log(100.0)) - 1) < 0.01}
    } -result 1

    test settle_from_ramp_end {the time counts from the given start} -body {
        set rows {}
        for {set i 0} {$i <= 2000} {incr i} {
            set t [expr {$i * 1e-8}]
            lappend rows [list $t [expr {0.6 * (1.0 - exp(-$t / 1e-6))}]]
        }
        set settle [::measure::settle_time $rows 2e-6 0.01]
        expr {abs($settle - (1e-6 * log(100.0) - 2e-6)) < 3e-8}
    } -result 1

    test settle_last_excursion {the later excursion counts, whichever is larger} -body {
        list [format %.2f [expr {[::measure::settle_time [table settle_two_excursions.txt] 0 0.01] * 1e6}]] \
            [format %.2f [expr {[::measure::settle_time [table settle_two_excursions_swapped.txt] 0 0.01] * 1e6}]]
    } -result {5.50 5.94}

    test settle_already_settled {an output inside the band from the start settles at once} -body {
        ::measure::settle_time {{0 0.6} {1e-6 0.601} {2e-6 0.6}} 0 0.01
    } -result 0.0

    test settle_garbled {a garbled sample is refused} -body {
        error_code { ::measure::settle_time {{0 0.6} {1e-6 x} {2e-6 0.6}} 0 0.01 }
    } -result NUMBER

    test settle_missing {an empty transient is refused} -body {
        error_code { ::measure::settle_time {} 0 0.01 }
    } -result SHORT

    test settle_ends_early {a transient that ends before the start is refused} -body {
        error_code { ::measure::settle_time {{0 0.1} {1e-6 0.5} {2e-6 0.6}} 5e-6 0.01 }
    } -result SHORT

    # underdamped second-order step: peaks at k pi / wd, each a factor m below the last
    proc second_order {final zeta} {
        set pi [expr {acos(-1)}]
        set damped [expr {sqrt(1.0 - $zeta * $zeta)}]
        set rows {}
        for {set i 0} {$i <= 4000} {incr i} {
            set x [expr {$i * 20.0 * $pi / 4000}]
            set envelope [expr {exp(-$zeta * $x / $damped)}]
            set y [expr {1.0 - $envelope * (cos($x) + $zeta / $damped * sin($x))}]
            lappend rows [list [expr {$x * 1e-7}] [expr {$final * $y}]]
        }
        lset rows end 1 $final
        return $rows
    }

    proc excursion_pair {rows} {
        set result [::measure::excursion $rows]
        return [list [format %.2f [dict get $result overshoot_pct]] [format %.2f [dict get $result undershoot_pct]]]
    }

    test excursion_second_order {overshoot m and first dip m squared of a second-order step} -body {
        set zeta 0.456
        set m [expr {exp(-acos(-1) * $zeta / sqrt(1.0 - $zeta * $zeta))}]
        set result [::measure::excursion [second_order 0.6 $zeta]]
        list [expr {abs([dict get $result overshoot_pct] - 100.0 * $m) < 0.01}] \
            [expr {abs([dict get $result undershoot_pct] - 100.0 * $m * $m) < 0.01}] \
            [expr {abs(100.0 * $m - 20.0) < 0.2}]
    } -result {1 1 1}

    test excursion_overshoot_first {a large overshoot then a smaller dip} -body {
        excursion_pair [table excursion_overshoot_first.txt]
    } -result {30.00 15.00}

    test excursion_dip_first {a large dip then a smaller overshoot} -body {
        excursion_pair [table excursion_dip_first.txt]
    } -result {15.00 30.00}

    test excursion_clean_rise {a monotonic rise through 90 % has no excursion} -body {
        set rows {}
        for {set i 0} {$i <= 2000} {incr i} {
            set t [expr {$i * 1e-8}]
            lappend rows [list $t [expr {0.6 * (1.0 - exp(-$t / 1e-6))}]]
        }
        lset rows end 1 0.6
        excursion_pair $rows
    } -result {0.00 0.00}

    test excursion_before_reach {a peak and a dip below 90 % before the reach do not count} -body {
        excursion_pair {{0 0} {1e-6 0.5} {2e-6 0.2} {3e-6 0.55} {4e-6 0.6} {5e-6 0.6}}
    } -result {0.00 0.00}

    test excursion_reach_time {the reach is the first sample at 90 %} -body {
        expr {[dict get [::measure::excursion [table excursion_dip_first.txt]] reach_s] * 1e6}
    } -result 2.0

    test excursion_garbled {a garbled sample is refused} -body {
        error_code { ::measure::excursion [::support::case_rows [file join $root tests cases excursion_garbled.txt]] }
    } -result NUMBER

    test excursion_no_reach {an output that reaches 90 % only at the last sample is refused} -body {
        error_code { ::measure::excursion [table excursion_no_reach.txt] }
    } -result REACH

    test excursion_short_unsorted_zero {a short, unsorted or zero-final transient is refused} -body {
        list [error_code { ::measure::excursion {{0 0} {1e-6 0.6}} }] \
            [error_code { ::measure::excursion {{0 0} {2e-6 0.6} {1e-6 0.6}} }] \
            [error_code { ::measure::excursion {{0 0} {1e-6 0.6} {2e-6 0}} }] \
            [error_code { ::measure::excursion {{0 0} {1e-6 0.6} {2e-6}} }]
    } -result {SHORT ORDER VALUE TABLE}

    proc fall_of {rows start} {
        format %.2f [dict get [::measure::excursion $rows $start] fall_pct]
    }

    test fall_rise_fall_rise {a power-up that falls back to 0 V after passing 10 % reads the depth of that fall} -body {
        set rows [table rise_fall_rise.txt]
        list [fall_of $rows 0.1] [format %.2f [dict get [::measure::excursion $rows 0.1] overshoot_pct]]
    } -result {66.67 0.00}

    test fall_whole_record {from the first sample a lift below 10 % counts too} -body {
        fall_of [table rise_fall_rise.txt] 0
    } -result 66.67

    test fall_lift_before_ten_percent {a lift and fall below 10 % counts only from the first sample} -body {
        set rows {{0 0} {1e-6 0.05} {2e-6 0.02} {3e-6 0.3} {4e-6 0.6} {5e-6 0.6}}
        list [fall_of $rows 0.1] [fall_of $rows 0]
    } -result {0.00 5.00}

    test fall_second_order {overshoot m then the first dip m squared: a fall of m + m squared} -body {
        set zeta 0.456
        set m [expr {exp(-acos(-1) * $zeta / sqrt(1.0 - $zeta * $zeta))}]
        set fall [dict get [::measure::excursion [second_order 0.6 $zeta] 0.1] fall_pct]
        expr {abs($fall - 100.0 * ($m + $m * $m)) < 0.01}
    } -result 1

    test fall_two_falls {the larger of two falls counts, in either order} -body {
        list [fall_of [table falls_large_first.txt] 0.1] [fall_of [table falls_small_first.txt] 0.1]
    } -result {12.00 12.00}

    test fall_clean_rise {a monotonic rise has no fall} -body {
        fall_of {{0 0} {1e-6 0.2} {2e-6 0.5} {3e-6 0.6} {4e-6 0.6}} 0.1
    } -result 0.00

    test fall_garbled_start {a start fraction outside 0 to 1 or not a number is refused} -body {
        list [error_code { ::measure::excursion [table falls_large_first.txt] 1.0 }] \
            [error_code { ::measure::excursion [table falls_large_first.txt] -0.1 }] \
            [error_code { ::measure::excursion [table falls_large_first.txt] ten }]
    } -result {VALUE VALUE NUMBER}

    test fall_garbled_waveform {a garbled sample is refused} -body {
        error_code { ::measure::excursion [::support::case_rows [file join $root tests cases excursion_garbled.txt]] 0.1 }
    } -result NUMBER

    test fall_no_reach {an output that reaches 10 % only at the last sample is refused} -body {
        error_code { ::measure::excursion {{0 0} {1e-6 0.01} {2e-6 0.02} {3e-6 0.6}} 0.1 }
    } -result REACH

    cleanupTests
}
