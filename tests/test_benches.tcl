package require tcltest
namespace import ::tcltest::*

namespace eval bench_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root benches loop.tcl]
    source [file join $root benches post_noise.tcl]
    source [file join $root tests support.tcl]
    namespace import ::support::case ::support::case_rows ::support::error_code

    # name = value lines of a report, other lines left out
    proc figures {lines} {
        set result {}
        foreach line $lines {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set result $name $value
            }
        }
        return $result
    }

    proc trim_report {row} {
        lassign $row untrimmed default trimmed
        set result [::bench::decide $untrimmed $default]
        dict set result trimmed_mv $trimmed
        return [::bench::trim_lines $result]
    }

    # trim report

    test trim-accepted {an accepted reading prints its error, headroom and code, and refused = 0} -body {
        set values [figures [trim_report [lindex [case_rows [case trim_bench_accepted.txt]] 0]]]
        lmap name {refused error_pct headroom_codes code untrimmed_pct} {dict get $values $name}
    } -result {0 0.2000 11 20 -4.7500}

    test trim-refused {a refused reading prints refused = 1, the untrimmed error as its error and no code to spare} -body {
        lmap row [case_rows [case trim_bench_refused.txt]] {
            set lines [trim_report $row]
            set values [figures $lines]
            list [dict get $values refused] [dict get $values untrimmed_pct] [dict get $values nearest_code] \
                [dict get $values error_pct] [dict get $values headroom_codes] [dict exists $values code] \
                [string match "trim: * at the end of the range, so the part is not trimmed" [lindex $lines 0]]
        }
    } -result {{1 -13.3333 31 13.3333 0 0 1} {1 11.6667 0 11.6667 0 0 1}}

    test trim-garbled {a garbled trimmed reading fails} -body {
        error_code {trim_report [lindex [case_rows [case trim_bench_garbled.txt]] 0]}
    } -result NUMBER

    # operating point of the loop benches

    proc case_text {name} {
        return [::measure::read_text [case $name] "test log"]
    }

    proc op_message {log raw} {
        catch {::loop::check_operating_point [case_text $log] [::loop::operating_point [case $raw]]} message
        return $message
    }

    test loop-op-in-range {every node of a running core at tt lies in its range} -body {
        ::loop::check_operating_point [case_text ngspice_log_clean.txt] [::loop::operating_point [case loop_op_in_range.txt]]
    } -result {}

    test loop-op-reads-values {the raw file gives each vector its own value} -body {
        set point [::loop::operating_point [case loop_op_in_range.txt]]
        list [dict get $point v(xdut.xptat.ng)] [dict get $point v(xdut.vtap)] [dict get $point i(vsupply)]
    } -result {0.1472 0.5924 -2.3e-5}

    test loop-op-low {ng at 4 mV fails below its range and is named with its value} -body {
        list [error_code {::loop::check_operating_point [case_text ngspice_log_clean.txt] \
            [::loop::operating_point [case loop_op_ng_low.txt]]}] \
            [op_message ngspice_log_clean.txt loop_op_ng_low.txt]
    } -result {RANGE {ng at 0.0040 V lies outside 0.02 to 0.35 V}}

    test loop-op-high {the tap at 0.93 V fails above its range} -body {
        op_message ngspice_log_clean.txt loop_op_vtap_high.txt
    } -result {vtap at 0.9300 V lies outside 0.45 to 0.75 V}

    test loop-op-gate-at-supply {png 10 mV below vdd, an ntat mirror with no current, fails} -body {
        op_message ngspice_log_clean.txt loop_op_png_at_vdd.txt
    } -result {png at 0.0100 V below v(vdd) lies outside 0.20 to 0.80 V}

    test loop-op-missing {an operating point without png fails and names it} -body {
        list [error_code {::loop::check_operating_point [case_text ngspice_log_clean.txt] \
            [::loop::operating_point [case loop_op_no_png.txt]]}] \
            [op_message ngspice_log_clean.txt loop_op_no_png.txt]
    } -result {MISSING {the operating point has no v(xdut.xntat.png) for png}}

    test loop-op-fallback {a log with a transient operating point fails although every node is in range} -body {
        list [error_code {::loop::check_operating_point [case_text ngspice_log_fallback.txt] \
            [::loop::operating_point [case loop_op_in_range.txt]]}] \
            [op_message ngspice_log_fallback.txt loop_op_in_range.txt]
    } -result {FALLBACK {the operating point fell back to a transient one: Note: Transient op started}}

    test loop-op-short {a raw file with fewer values than it announces fails} -body {
        error_code {::loop::operating_point [case loop_op_short.txt]}
    } -result TABLE

    test loop-op-absent {a raw file that was never written fails} -body {
        error_code {::loop::operating_point [case loop_op_absent.txt]}
    } -result MISSING

    # the lone rppd unit of the noise bench

    test noise-unit-thermal {a unit at 4kTR passes, at 991.26 Ohm and 27 C as at 910.02 Ohm and 125 C} -body {
        lmap name {noise_log_unit_tt.txt noise_log_unit_hot.txt} {
            set unit [::post_noise::unit_noise [case_text $name]]
            list [format %.4f [dict get $unit expected_uv]] [format %.3f [dict get $unit ratio]]
        }
    } -result {{1.2818 1.000} {1.4145 1.000}}

    test noise-unit-double {a unit at twice 4kTR fails and gives both values} -body {
        list [error_code {::post_noise::unit_noise [case_text noise_log_unit_double.txt]}] \
            [catch {::post_noise::unit_noise [case_text noise_log_unit_double.txt]} message] $message
    } -result {VALUE 1 {the lone rppd unit gives 2.564 uV where 4kTR at 991.26 Ohm and 27.0 C gives 1.282 uV, so the run's noise cannot be trusted}}

    test noise-unit-half {a unit at half 4kTR fails} -body {
        error_code {::post_noise::unit_noise [case_text noise_log_unit_half.txt]}
    } -result VALUE

    test noise-unit-missing {a log without the unit's noise fails} -body {
        error_code {::post_noise::unit_noise [case_text noise_log_unit_missing.txt]}
    } -result MISSING

    test noise-unit-twice {a log that prints the unit's resistance twice fails} -body {
        error_code {::post_noise::unit_noise "[case_text noise_log_unit_tt.txt]\nunit_ohm = 1.2e3"}
    } -result TABLE
}

cleanupTests
