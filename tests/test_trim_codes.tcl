package require tcltest
namespace import ::tcltest::*

namespace eval trim_codes_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root doc trim_codes.tcl]
    source [file join $root trim trim.tcl]
    source [file join $root tests support.tcl]

    namespace import ::support::error_code

    proc rounded {bands keys} {
        return [lmap band $bands {
            lmap key $keys {
                set value [dict get $band $key]
                if {$value eq ""} {
                    string cat -
                } else {
                    format %.3f $value
                }
            }
        }]
    }

    # taps 100, 101, 102 and 104 at default code 1: ratios 0.990099, 1, 1.009901, 1.029703, and
    # the edges 2 x 600 over the sum of two neighbouring ratios
    test bands-known {ratios, reading bands and the largest error of a small ladder} -body {
        rounded [::trim_codes::bands {100 101 102 104} 1 600.0] {ratio low_mv high_mv error_pct}
    } -result {{0.990 602.985 - 0.498} {1.000 597.044 602.985 0.498} {1.010 588.350 597.044 0.971} {1.030 - 588.350 0.971}}

    test bands-error-both-sides {the largest error of a code comes from its wider step, below or above} -body {
        list [rounded [lrange [::trim_codes::bands {100 101 103 104} 1 600.0] 1 2] error_pct] \
            [rounded [lrange [::trim_codes::bands {100 102 103 104} 1 600.0] 1 2] error_pct]
    } -result {{0.980 0.980} {0.990 0.488}}

    test bands-bad {garbled, falling or too few taps and a default at an end fail} -body {
        list [error_code {::trim_codes::bands {100 1O1 102} 1 600.0}] \
            [error_code {::trim_codes::bands {100 102 101} 1 600.0}] \
            [error_code {::trim_codes::bands {100 100 101} 1 600.0}] \
            [error_code {::trim_codes::bands {100 101} 0 600.0}] \
            [error_code {::trim_codes::bands {100 101 102} 0 600.0}] \
            [error_code {::trim_codes::bands {100 101 102} 2 600.0}]
    } -result {NUMBER ORDER ORDER SHORT VALUE VALUE}

    # the ladder as built, against the trim procedure itself

    test bands-agree-with-procedure {a reading inside each band of codes 1 to 30 is trimmed to that code} -body {
        set wrong {}
        foreach band [::trim_codes::bands $::ladder::taps $::ladder::default_code $::ladder::target_mv] {
            set code [dict get $band code]
            if {$code == 0 || $code == $::ladder::codes - 1} {
                continue
            }
            foreach share {0.01 0.5 0.99} {
                set reading [expr {[dict get $band low_mv] + $share * ([dict get $band high_mv] - [dict get $band low_mv])}]
                set chosen [dict get [::trim::choose $reading] code]
                if {$chosen != $code} {
                    lappend wrong [list $reading $code $chosen]
                }
            }
        }
        set wrong
    } -result {}

    test bands-ends-refused {readings beyond the bands of codes 1 and 30 are refused} -body {
        set bands [::trim_codes::bands $::ladder::taps $::ladder::default_code $::ladder::target_mv]
        set above [expr {[dict get [lindex $bands 1] high_mv] + 0.5}]
        set below [expr {[dict get [lindex $bands end-1] low_mv] - 0.5}]
        list [error_code {::trim::choose $above}] [error_code {::trim::choose $below}]
    } -result {END END}

    cleanupTests
}
namespace delete trim_codes_tests
