package require tcltest
namespace import ::tcltest::*

namespace eval measure_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    source [file join $root scripts measure.tcl]
    source [file join $root tests support.tcl]

    # fields as written, so that the procs meet garbled values themselves
    proc raw {name} {
        variable cases
        return [::support::case_rows [file join $cases $name]]
    }

    proc reversed {rows} {
        return [lreverse $rows]
    }

    namespace import ::support::error_code

    proc rounded {value digits} {
        return [format %.${digits}f $value]
    }

    # temperature coefficient

    test tc-rising {a straight rise of 100 ppm/C reads 100} -body {
        rounded [::measure::tc_ppm [raw tc_rising.txt]] 6
    } -result 100.000000

    test tc-falling {a straight fall reads 100 with a positive sign} -body {
        rounded [::measure::tc_ppm [raw tc_falling.txt]] 6
    } -result 100.000000

    test tc-bowed-both-orders {the box spans the extremes wherever they lie} -body {
        list [rounded [::measure::tc_ppm [raw tc_bowed.txt]] 3] \
            [rounded [::measure::tc_ppm [raw tc_bowed_reversed.txt]] 3]
    } -result {45.398 45.398}

    test tc-unsorted {temperatures out of order fail} -body {
        error_code {::measure::tc_ppm [raw tc_unsorted.txt]}
    } -result ORDER

    test tc-duplicated {a temperature listed twice fails} -body {
        error_code {::measure::tc_ppm [raw tc_duplicated.txt]}
    } -result ORDER

    test tc-short {a single point fails} -body {
        error_code {::measure::tc_ppm [raw tc_short.txt]}
    } -result SHORT

    test tc-garbled {a value that is not a number fails} -body {
        list [error_code {::measure::tc_ppm [raw tc_garbled.txt]}] \
            [error_code {::measure::tc_ppm {{-40 0.6} {125 abc}}}] \
            [error_code {::measure::tc_ppm {{-40 0.6} {125}}}] \
            [error_code {::measure::tc_ppm {}}]
    } -result {FINITE NUMBER TABLE SHORT}

    # step between adjacent codes

    test step-largest-first {the largest step at the start is found} -body {
        rounded [::measure::step_max_pct [raw step_first.txt]] 4
    } -result 2.0000

    test step-largest-last {the largest step at the end is found} -body {
        rounded [::measure::step_max_pct [raw step_last.txt]] 4
    } -result 2.0000

    test step-falling {a ladder falling with the code gives a positive step} -body {
        rounded [::measure::step_max_pct [raw step_falling.txt]] 4
    } -result 1.9608

    test step-gap {a missing code fails} -body {
        error_code {::measure::step_max_pct [raw step_gap.txt]}
    } -result ORDER

    test step-unsorted {codes out of order fail} -body {
        list [error_code {::measure::step_max_pct [raw step_unsorted.txt]}] \
            [error_code {::measure::step_max_pct [reversed [raw step_first.txt]]}]
    } -result {ORDER ORDER}

    test step-short-garbled {one code, a garbled value or a fractional code fails} -body {
        list [error_code {::measure::step_max_pct {{0 100}}}] \
            [error_code {::measure::step_max_pct {{0 100} {1 x}}}] \
            [error_code {::measure::step_max_pct {{0 100} {0.5 101}}}]
    } -result {SHORT NUMBER VALUE}

    # line regulation

    test line-rising {2.4 mV over 0.24 V reads 10 mV/V} -body {
        rounded [::measure::line_mv_per_v [raw line_rising.txt]] 6
    } -result 10.000000

    test line-falling {a falling output reads 10 mV/V with a positive sign} -body {
        rounded [::measure::line_mv_per_v [raw line_falling.txt]] 6
    } -result 10.000000

    test line-bowed {the extremes count wherever they lie in the sweep} -body {
        rounded [::measure::line_mv_per_v [raw line_bowed.txt]] 6
    } -result 12.500000

    test line-unsorted {a supply sweep out of order fails} -body {
        list [error_code {::measure::line_mv_per_v [raw line_unsorted.txt]}] \
            [error_code {::measure::line_mv_per_v [reversed [raw line_rising.txt]]}]
    } -result {ORDER ORDER}

    test line-short-garbled {one point or a garbled supply fails} -body {
        list [error_code {::measure::line_mv_per_v {{1.2 600}}}] \
            [error_code {::measure::line_mv_per_v {{1.08 600} {1.32V 601}}}]
    } -result {SHORT NUMBER}

    # trimmed and untrimmed output

    test trimmed-error-magnitude {3 mV either side of 600 mV is 0.5 %} -body {
        list [rounded [::measure::trimmed_error_pct 603] 6] [rounded [::measure::trimmed_error_pct 597] 6]
    } -result {0.500000 0.500000}

    test untrimmed-signed {30 mV high is +5 % and 30 mV low is -5 %} -body {
        list [rounded [::measure::untrimmed_pct 630] 6] [rounded [::measure::untrimmed_pct 570] 6]
    } -result {5.000000 -5.000000}

    test output-garbled {a missing or garbled output fails} -body {
        list [error_code {::measure::trimmed_error_pct ""}] \
            [error_code {::measure::trimmed_error_pct 600mV}] \
            [error_code {::measure::untrimmed_pct ""}] \
            [error_code {::measure::untrimmed_pct inf}]
    } -result {MISSING NUMBER MISSING FINITE}

    # headroom

    test headroom-codes {codes left to the nearer end of 0 to 31} -body {
        lmap code {0 3 14 16 28 31} {::measure::headroom_codes $code}
    } -result {0 3 14 15 3 0}

    test headroom-bad-code {a code outside 0 to 31, fractional or garbled fails} -body {
        lmap code {-1 32 2.5 x {}} {error_code {::measure::headroom_codes $code}}
    } -result {VALUE VALUE VALUE NUMBER MISSING}

    # column minimum

    test column-min-anywhere {the minimum is found in the first, middle and last row} -body {
        set rows [raw tc_margins.txt]
        lmap column {1 2 3} {::measure::column_min $rows $column}
    } -result {0.15 0.12 0.045}

    test column-min-reversed {row order does not change the minimum} -body {
        set rows [reversed [raw tc_margins.txt]]
        lmap column {1 2 3} {::measure::column_min $rows $column}
    } -result {0.15 0.12 0.045}

    test column-min-bad {an empty table, a missing column or a garbled value fails} -body {
        list [error_code {::measure::column_min {} 1}] \
            [error_code {::measure::column_min {{1 2} {3}} 1}] \
            [error_code {::measure::column_min {{1 2} {3 z}} 1}] \
            [error_code {::measure::column_min {{1 2}} x}]
    } -result {SHORT TABLE NUMBER VALUE}

    # table files and solver logs

    test read-rows-file {a case file reads as numeric rows} -body {
        variable cases
        llength [::measure::read_rows [file join $cases tc_rising.txt] 2]
    } -result 4

    test read-rows-bad {a missing file, a wrong column count or an empty file fails} -setup {
        set empty [makeFile "# nothing\n" measure_empty.txt]
    } -body {
        variable cases
        list [error_code {::measure::read_rows [file join $cases no_such_table.txt] 2}] \
            [error_code {::measure::read_rows [file join $cases tc_margins.txt] 2}] \
            [error_code {::measure::read_rows $empty 2}]
    } -cleanup {
        removeFile measure_empty.txt
    } -result {MISSING TABLE SHORT}

    test solver-clean-log {gmin stepping that ends in a solution is no trouble} -body {
        variable cases
        set channel [open [file join $cases ngspice_log_clean.txt] r]
        set text [read $channel]
        close $channel
        ::measure::solver_trouble $text
    } -result {}

    test solver-fallback-log {a transient operating point and a failed source step are trouble} -body {
        variable cases
        set channel [open [file join $cases ngspice_log_fallback.txt] r]
        set text [read $channel]
        close $channel
        ::measure::solver_trouble $text
    } -result {{Warning: source stepping failed} {Note: Transient op started} {Note: Transient op finished successfully}}

    test check-log-clean {a clean log passes} -body {
        variable cases
        ::measure::check_log [file join $cases ngspice_log_clean.txt] "a sweep"
    } -result {}

    test check-log-fallback {a log with a transient operating point fails} -body {
        variable cases
        error_code { ::measure::check_log [file join $cases ngspice_log_fallback.txt] "a sweep" }
    } -result SOLVER

    test check-log-missing {a missing log fails} -body {
        variable cases
        error_code { ::measure::check_log [file join $cases no_such_log.txt] "a sweep" }
    } -result MISSING
}

cleanupTests
