package require tcltest
namespace import ::tcltest::*

namespace eval bench_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root benches loop.tcl]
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

    test trim-refused {a refused reading prints refused = 1 and its untrimmed deviation, and no error or headroom} -body {
        lmap row [case_rows [case trim_bench_refused.txt]] {
            set lines [trim_report $row]
            set values [figures $lines]
            list [dict get $values refused] [dict get $values untrimmed_pct] [dict get $values nearest_code] \
                [dict exists $values error_pct] [dict exists $values headroom_codes] [dict exists $values code] \
                [string match "trim: * at the end of the range, so the part is not trimmed" [lindex $lines 0]]
        }
    } -result {{1 -13.3333 31 0 0 0 1} {1 11.6667 0 0 0 0 1}}

    test trim-garbled {a garbled trimmed reading fails} -body {
        error_code {trim_report [lindex [case_rows [case trim_bench_garbled.txt]] 0]}
    } -result NUMBER
}

cleanupTests
