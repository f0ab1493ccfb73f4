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

    test read-lines-numbered {blank and comment lines are passed over, the rest keep their line numbers} -setup {
        set file [makeFile "# temp_c vref_v\n\n  -40 0.59505  \n# hot end\n125 0.60495\n" measure_lines.txt]
    } -body {
        ::measure::read_lines $file "table file"
    } -cleanup {
        removeFile measure_lines.txt
    } -result {3 {-40 0.59505} 5 {125 0.60495}}

    test read-lines-missing {a missing file fails and names what was read} -body {
        variable cases
        set path [file join $cases no_such_table.txt]
        list [error_code {::measure::read_lines $path "noise summary"}] \
            [catch {::measure::read_lines $path "noise summary"} message] \
            [expr {$message eq "noise summary $path is missing"}]
    } -result {MISSING 1 1}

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

    # ranking and noise contributors

    test ranked-both-orders {the largest comes first whatever the input order} -body {
        list [::measure::ranked {code1 12.5 code14 30.25 code30 7.0} line] \
            [::measure::ranked {code30 7.0 code14 30.25 code1 12.5} line] \
            [::measure::ranked {code1 30.25 code14 12.5 code30 7.0} line]
    } -result {{{code14 30.25} {code1 12.5} {code30 7.0}} {{code14 30.25} {code1 12.5} {code30 7.0}} {{code1 30.25} {code14 12.5} {code30 7.0}}}

    test ranked-ties-negative {equal values go in name order, negative values rank below positive} -body {
        ::measure::ranked {b 2 a 2 c -5 d 0.5} figures
    } -result {{a 2.0} {b 2.0} {d 0.5} {c -5.0}}

    test ranked-bad {an empty list, a lone name, a garbled value or a name twice fails} -body {
        list [error_code {::measure::ranked {} line}] \
            [error_code {::measure::ranked {code1} line}] \
            [error_code {::measure::ranked {code1 12.5 code14 x} line}] \
            [error_code {::measure::ranked {code1 12.5 code1 3} line}]
    } -result {SHORT TABLE NUMBER TABLE}

    test device-name {type letter, kit inner instance and array index are taken off} -body {
        lmap name {n.xdut.xptat.xm4.nsg13_lv_pmos n.xdut.xptat.xr1[27].nr1 r.xdut.xbuffer.rz rtrim0 n1} {
            ::measure::device_name $name
        }
    } -result {xdut.xptat.xm4 {xdut.xptat.xr1[*]} xdut.xbuffer.rz rtrim0 n1}

    # noise_sources.txt: xm1 12 and 16 uV (20), two rppd units of 8 and 6 uV each (14.142),
    # rload 12, xm2 9, rz and xm3 5 each, rtrim 2, rtrim_en 1; the device total of xm1 reads
    # 990 uV as ngspice 45 writes it for an OSDI device
    test noise-by-device {each device is summed from its own sources, largest first} -body {
        variable cases
        set summary [::measure::read_noise [file join $cases noise_sources.txt]]
        set devices [::measure::noise_by_device [dict get $summary sources] [dict get $summary total]]
        lmap pair [::measure::ranked $devices devices] {
            list [lindex $pair 0] [rounded [expr {[lindex $pair 1] * 1e6}] 3]
        }
    } -result {{xdut.xa.xm1 20.000} {{xdut.xa.xr1[*]} 14.142} {rload 12.000} {xdut.xb.xm2 9.000} {xdut.xb.rz 5.000} {xdut.xb.xm3 5.000} {rtrim 2.000} {rtrim_en 1.000}}

    test noise-total-disagrees {sources that do not add up to the total fail, twice or half} -body {
        variable cases
        set summary [::measure::read_noise [file join $cases noise_sources.txt]]
        set sources [dict get $summary sources]
        set total [dict get $summary total]
        list [error_code {::measure::noise_by_device $sources [expr {$total * 2}]}] \
            [error_code {::measure::noise_by_device $sources [expr {$total / 2}]}] \
            [error_code {::measure::noise_by_device $sources 0}]
    } -result {VALUE VALUE VALUE}

    test noise-read-bad {a missing file, a line without a value, no total or a garbled value fails} -setup {
        set garbled_value [makeFile "onoise_total = 1e-5\nonoise_total_r1 = 1e-5\nonoise_total_r1_thermal = 1e-5x\n" noise_value.txt]
        set empty [makeFile "" noise_empty.txt]
    } -body {
        variable cases
        list [error_code {::measure::read_noise [file join $cases no_such_noise.txt]}] \
            [error_code {::measure::read_noise [file join $cases noise_garbled.txt]}] \
            [error_code {::measure::read_noise [file join $cases noise_no_total.txt]}] \
            [error_code {::measure::read_noise $garbled_value}] \
            [error_code {::measure::read_noise $empty}]
    } -cleanup {
        removeFile noise_value.txt
        removeFile noise_empty.txt
    } -result {MISSING TABLE MISSING NUMBER MISSING}

    test run-dir {the run folder comes from SIGNOFF_DIR, and an unset or empty one fails} -setup {
        set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? [list $::env(SIGNOFF_DIR)] : {}}]
    } -body {
        set ::env(SIGNOFF_DIR) /tmp/run_a
        set found [::measure::run_dir]
        set ::env(SIGNOFF_DIR) ""
        set empty [error_code {::measure::run_dir}]
        unset ::env(SIGNOFF_DIR)
        list $found $empty [error_code {::measure::run_dir}]
    } -cleanup {
        if {[llength $saved]} { set ::env(SIGNOFF_DIR) [lindex $saved 0] } else { unset -nocomplain ::env(SIGNOFF_DIR) }
    } -result {/tmp/run_a MISSING MISSING}
}

cleanupTests
