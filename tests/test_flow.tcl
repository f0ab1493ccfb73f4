package require tcltest
namespace import ::tcltest::*

namespace eval flow_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    source [file join $root scripts flow_reports.tcl]
    source [file join $root tests support.tcl]
    namespace import ::support::error_code ::support::case

    proc slacks {name check} {
        return [::flow_reports::endpoint_slacks [case $name] $check]
    }

    # timing reports

    test setup-known {three setup endpoints give their own slacks and the least of them} -body {
        set slacks [slacks flow_setup_known.txt setup]
        list [dict size $slacks] [dict get $slacks {sel_fine_n[1] (output)}] [::flow_reports::worst $slacks]
    } -result {3 19.188 19.095}

    test setup-worst-both-orders {a violated endpoint is the worst whether it comes first or last} -body {
        list [::flow_reports::worst [slacks flow_setup_violated_first.txt setup]] \
            [::flow_reports::worst [slacks flow_setup_violated_last.txt setup]]
    } -result {-0.250 -0.250}

    test setup-two-groups {an endpoint in two groups keeps its worse slack} -body {
        set slacks [slacks flow_setup_two_groups.txt setup]
        list [dict size $slacks] [dict get $slacks {sel_fine[0] (output)}]
    } -result {2 9.200}

    test hold-known {hold slack is the arrival less the required time} -body {
        set slacks [slacks flow_hold_known.txt hold]
        list [dict get $slacks {sel_fine[7] (output)}] [::flow_reports::worst $slacks]
    } -result {0.060 0.060}

    test hold-sign-swapped {a slack whose sign does not follow from its times fails} -body {
        error_code {slacks flow_sign_swapped.txt hold}
    } -result GARBLED

    test missing-report {a report that is not there fails} -body {
        error_code {slacks flow_absent.txt setup}
    } -result MISSING

    test missing-section {a report without the asked check fails} -body {
        error_code {slacks flow_hold_known.txt setup}
    } -result SECTION

    test untimed {a report that times nothing fails} -body {
        error_code {slacks flow_untimed.txt setup}
    } -result UNTIMED

    test garbled-row {a cut-off endpoint row fails} -body {
        error_code {slacks flow_garbled_row.txt setup}
    } -result GARBLED

    test garbled-text {a text file that is not a timing report fails} -body {
        error_code {slacks ngspice_log_clean.txt setup}
    } -result GARBLED

    test unknown-check {a check other than setup or hold fails} -body {
        error_code {slacks flow_setup_known.txt recovery}
    } -result CHECK

    # router metrics

    test route-clean {the final count is read, not an earlier iteration} -body {
        list [::flow_reports::route_violations [case flow_route_clean.json]] \
            [::flow_reports::route_violations [case flow_route_left.json]]
    } -result {0 3}

    test route-missing {a missing metrics file or count fails} -body {
        list [error_code {::flow_reports::route_violations [case flow_route_absent.json]}] \
            [error_code {::flow_reports::route_violations [case flow_route_no_count.json]}]
    } -result {MISSING SECTION}

    test route-garbled {a cut-off metrics file or a count that is not whole fails} -body {
        list [error_code {::flow_reports::route_violations [case flow_route_garbled.json]}] \
            [error_code {::flow_reports::route_violations [case flow_route_fraction.json]}]
    } -result {GARBLED GARBLED}

    # bench

    test bench-no-flow {the bench fails and prints no figure when the flow cannot run} -body {
        variable root
        set scratch [file join $root build flow tests]
        file mkdir $scratch
        set status [catch {
            exec env FLOW_HOME=[file join $scratch nokit] SIGNOFF_DIR=$scratch \
                [info nameofexecutable] [file join $root benches flow.tcl] 2>@1
        } output]
        list $status [regexp -line {^\s*\w+\s*=} $output] [string match "*FLOW_HOME*" $output]
    } -result {1 0 1}
}

# exit status for the test runner
set flow_tests_failed $::tcltest::numTests(Failed)
cleanupTests
if {$flow_tests_failed > 0} {
    exit 1
}
