package require tcltest
namespace import ::tcltest::*

namespace eval crossings_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    source [file join $root scripts crossings.tcl]
    source [file join $root tests support.tcl]

    namespace import ::support::error_code

    proc text {name} {
        variable cases
        set channel [open [file join $cases $name] r]
        set result [read $channel]
        close $channel
        return $result
    }

    test names-in-order {corners and benches are listed in the order written} -body {
        set config [text crossings_config.toml]
        list [::crossings::table_names $config corner] [::crossings::table_names $config bench]
    } -result {{fs slow_cold_fastres} {idd startup_residual}}

    test figures-of-run {the figures of the asked bench and corner, not of a longer corner name} -body {
        ::crossings::figures [text crossings_sim_ok.txt] 0 idd sf
    } -result {supply_avg -2.4067e-05 idd_ua 24.067 vref_mv 631.56 offset_mv -0.0405}

    test figures-other-bench {a bench whose name starts another's is told apart} -body {
        ::crossings::figures [text crossings_sim_ok.txt] 0 startup_residual sf
    } -result {inject_end -5.1e-10 residual_na 0.51}

    test figures-failed-run {a run that exits non-zero fails with its message} -body {
        list [error_code {::crossings::figures [text crossings_sim_failed.txt] 1 idd sf}] \
            [catch {::crossings::figures [text crossings_sim_failed.txt] 1 idd sf} message] \
            [string match "*exited with 1: the post of bench idd*" $message]
    } -result {STATUS 1 1}

    test figures-missing-garbled {no figure line, an empty output or a garbled figure fails} -body {
        list [error_code {::crossings::figures [text crossings_sim_ok.txt] 0 idd ff}] \
            [error_code {::crossings::figures "" 0 idd sf}] \
            [error_code {::crossings::figures "" 2 idd sf}] \
            [error_code {::crossings::figures [text crossings_sim_garbled.txt] 0 idd sf}]
    } -result {MISSING MISSING STATUS NUMBER}

    test record-lines {figures and failures are written one line each} -body {
        list [::crossings::line sf idd {figures {idd_ua 24.067 vref_mv 631.56}}] \
            [::crossings::line sf idd {failed {signoff sim exited with 1: no log}}]
    } -result {{sf idd: idd_ua = 24.067, vref_mv = 631.56} {sf idd: FAILED signoff sim exited with 1: no log}}

    cleanupTests
}
