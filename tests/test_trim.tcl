package require tcltest
namespace import ::tcltest::*

namespace eval trim_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    source [file join $root trim trim.tcl]
    source [file join $root tests support.tcl]

    proc case_rows {name} {
        variable cases
        return [::support::case_rows [file join $cases $name]]
    }

    proc case_table {name} {
        return [concat {*}[case_rows $name]]
    }

    proc reversed_table {table} {
        set pairs {}
        foreach {code mv} $table {
            set pairs [linsert $pairs 0 $code $mv]
        }
        return $pairs
    }

    namespace import ::support::error_code

    # the hand-worked cases below use a uniform ladder of known taps; the tests at the end put
    # back the ladder as built
    variable built_taps $::ladder::taps
    set ::ladder::taps [lmap row [case_rows trim_ladder_uniform.txt] {lindex $row 1}]

    proc run_command {args} {
        variable root
        set status 0
        if {[catch {exec [info nameofexecutable] [file join $root trim trim.tcl] {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        }
        return [list $status $output]
    }

    # prediction from one reading

    test trim-known-readings {each reading gives the code and prediction worked out by hand} -body {
        set wrong {}
        foreach row [case_rows trim_measurements.txt] {
            lassign $row measured code predicted
            set result [::trim::choose $measured]
            if {[dict get $result code] != $code ||
                    abs([dict get $result predicted_mv] - $predicted) > 0.001} {
                lappend wrong [list $measured $result]
            }
        }
        set wrong
    } -result {}

    test trim-error-reported {the remaining error is the predicted deviation in percent} -body {
        set result [::trim::choose 624.4897959183673]
        format %.4f [dict get $result error_pct]
    } -result 0.1666

    test trim-prediction-scale {the prediction scales with the unit counts above vss} -body {
        list [format %.4f [::trim::predict 600 0]] [format %.4f [::trim::predict 600 31]]
    } -result {542.8571 669.3878}

    test trim-refused-nearest {a refused reading still has a nearest code for the report} -body {
        list [dict get [::trim::nearest [::trim::scaled_table 537]] code] \
            [dict get [::trim::nearest [::trim::scaled_table 0]] code]
    } -result {31 0}

    # measured table

    test trim-table-known {a measured table rising 0.6 mV a code picks code 17} -body {
        set result [::trim::nearest [case_table trim_table.txt]]
        list [dict get $result code] [format %.4f [dict get $result error_pct]]
    } -result {17 0.0333}

    test trim-table-reversed {the measured table listed from code 31 down picks the same code} -body {
        dict get [::trim::nearest [reversed_table [case_table trim_table.txt]]] code
    } -result 17

    test trim-candidates-both-orders {unequal candidates give code 13 in either order} -body {
        set table [case_table trim_candidates.txt]
        list [dict get [::trim::nearest $table] code] \
            [dict get [::trim::nearest [reversed_table $table]] code]
    } -result {13 13}

    test trim-tie-lower-code {an exact tie goes to the lower code in either order} -body {
        set table [case_table trim_tie.txt]
        list [dict get [::trim::nearest $table] code] \
            [dict get [::trim::nearest [reversed_table $table]] code]
    } -result {10 10}

    test trim-table-duplicate-code {a table that lists a code twice fails} -body {
        error_code {::trim::nearest {12 598.5 12 600.9}}
    } -result TABLE

    test trim-table-garbled {a table with a garbled output fails} -body {
        list [error_code {::trim::nearest {12 598.5 13 6OO}}] \
            [error_code {::trim::nearest {12 598.5 13}}] \
            [error_code {::trim::nearest {}}] \
            [error_code {::trim::nearest {40 600.0}}]
    } -result {TABLE TABLE TABLE TABLE}

    # refused readings

    test trim-rejected-readings {readings out of reach, out of range or garbled fail with their reason} -body {
        set wrong {}
        foreach row [case_rows trim_rejected.txt] {
            lassign $row measured reason
            set got [error_code [list ::trim::choose $measured]]
            if {$got ne $reason} {
                lappend wrong [list $measured $got]
            }
        }
        set wrong
    } -result {}

    test trim-missing-reading {an empty or blank reading fails} -body {
        list [error_code {::trim::choose ""}] [error_code {::trim::choose "  "}]
    } -result {MISSING MISSING}

    test trim-limit-enforced {a prediction beyond the limit fails although the code keeps a spare} -setup {
        set saved $::ladder::limit_pct
        set ::ladder::limit_pct 0.1
    } -body {
        error_code {::trim::choose 655}
    } -cleanup {
        set ::ladder::limit_pct $saved
    } -result LIMIT

    # command line

    # the ladder as built

    test trim-built-taps {the built ladder lists 32 rising taps} -body {
        variable built_taps
        set rising 1
        foreach lower [lrange $built_taps 0 end-1] upper [lrange $built_taps 1 end] {
            if {$upper <= $lower} { set rising 0 }
        }
        list [llength $built_taps] $rising
    } -result {32 1}

    test trim-built-step {each step of the built ladder is 0.79 % of the tap below it, to 0.01 %} -body {
        variable built_taps
        set wrong {}
        foreach lower [lrange $built_taps 0 end-1] upper [lrange $built_taps 1 end] {
            set step [expr {($upper / $lower - 1.0) * 100.0}]
            if {abs($step - 0.79) > 0.01} { lappend wrong [format %.4f $step] }
        }
        set wrong
    } -result {}

    test trim-built-prediction {on the built ladder a reading of 600 mV over the ratio of code 20 picks code 20} -setup {
        variable built_taps
        set saved $::ladder::taps
        set ::ladder::taps $built_taps
    } -body {
        set result [::trim::choose [expr {600.0 / [::ladder::ratio 20]}]]
        list [dict get $result code] [format %.3f [dict get $result predicted_mv]]
    } -cleanup {
        set ::ladder::taps $saved
    } -result {20 600.000}

    # command line, on the built ladder

    test trim-command-prints {the command prints code, prediction and error} -body {
        variable built_taps
        run_command [expr {600.0 * [lindex $built_taps 14] / [lindex $built_taps 20]}]
    } -result {0 {code = 20
predicted_mv = 600.000
error_pct = 0.0000}}

    test trim-command-missing {the command without a reading fails and names the input} -body {
        lassign [run_command] status output
        list [expr {$status != 0}] [string match "*measurement*missing*" $output]
    } -result {1 1}

    test trim-command-garbled {the command with a garbled reading fails and names it} -body {
        lassign [run_command 6OO] status output
        list [expr {$status != 0}] [string match {*"6OO"*} $output]
    } -result {1 1}

    test trim-command-end-code {the command refuses a reading that needs code 31} -body {
        lassign [run_command 515] status output
        list [expr {$status != 0}] [string match "*code 31*" $output]
    } -result {1 1}
}

cleanupTests
