package require tcltest
namespace import ::tcltest::*

namespace eval plots_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    source [file join $root doc plots plots.tcl]
    source [file join $root tests support.tcl]

    namespace import ::support::error_code ::support::case

    proc raw {name} {
        return [::support::case_rows [case $name]]
    }

    proc rounded {rows digits} {
        return [lmap row $rows {lmap value $row {format %.${digits}f $value}}]
    }

    proc groups {name} {
        set groups {}
        foreach row [raw $name] {
            dict lappend groups {*}$row
        }
        set result {}
        dict for {group values} $groups {
            lappend result [list $group $values]
        }
        return $result
    }

    # supply sweep about its middle

    test supply-rising {a rise of 25 mV/V reads from -3 to +3 mV about 593 mV at 1.20 V} -body {
        set change [::plots::relative_mv [::plots::table [case plots_supply_rising.txt] 2 2]]
        list [format %.2f [dict get $change supply]] [format %.3f [dict get $change mv]] \
            [rounded [lmap row [dict get $change rows] {lindex $row 1}] 3]
    } -result {1.20 593.000 {-3.000 -1.500 0.000 1.500 3.000}}

    test supply-falling {a falling output gives the changes with the opposite sign} -body {
        set change [::plots::relative_mv [::plots::table [case plots_supply_falling.txt] 2 2]]
        rounded [lmap row [dict get $change rows] {lindex $row 1}] 3
    } -result {3.000 1.500 0.000 -1.500 -3.000}

    test supply-uneven {without a point at the middle the nearest point is the reference} -body {
        set change [::plots::relative_mv [::plots::table [case plots_supply_uneven.txt] 2 2]]
        list [format %.2f [dict get $change supply]] [rounded [lmap row [dict get $change rows] {lindex $row 1}] 3]
    } -result {1.22 {-4.000 -3.000 0.000 6.000}}

    test supply-bad-table {a missing, garbled, unsorted or too short table fails} -body {
        list [error_code {::plots::table [case plots_no_such_table.txt] 2 2}] \
            [error_code {::plots::table [case plots_supply_garbled.txt] 2 2}] \
            [error_code {::plots::table [case plots_supply_unsorted.txt] 2 2}] \
            [error_code {::plots::table [case plots_supply_rising.txt] 2 6}] \
            [error_code {::plots::table [case plots_supply_rising.txt] 3 2}]
    } -result {MISSING NUMBER ORDER SHORT TABLE}

    test supply-message-names-file {the message of a garbled table names its file} -body {
        catch {::plots::table [case plots_supply_garbled.txt] 2 2} message
        string match *plots_supply_garbled.txt* $message
    } -result 1

    test span-cut-short {a curve that ends early against the others fails, in both orders} -body {
        set full [list [case plots_supply_rising.txt] [::plots::table [case plots_supply_rising.txt] 2 2]]
        set short [list [case plots_supply_short.txt] [::plots::table [case plots_supply_short.txt] 2 2]]
        list [error_code {::plots::same_span [list $full $full]}] \
            [error_code {::plots::same_span [list $full $short]}] \
            [error_code {::plots::same_span [list $short $full]}]
    } -result {none SPAN SPAN}

    # trim steps

    test steps-rising {steps of 1, 2 and 0.5 % read as such} -body {
        rounded [::measure::steps_pct [raw plots_ladder_rising.txt]] 4
    } -result {{1.0000 1.0000} {2.0000 2.0000} {3.0000 0.5000}}

    test steps-falling {a falling ladder gives negative steps} -body {
        rounded [::measure::steps_pct [raw plots_ladder_falling.txt]] 4
    } -result {{1.0000 -1.9608} {2.0000 -1.0000}}

    test steps-bad {a gap, codes out of order, a garbled value or a single code fails} -body {
        list [error_code {::measure::steps_pct [raw plots_ladder_gap.txt]}] \
            [error_code {::measure::steps_pct [lreverse [raw plots_ladder_rising.txt]]}] \
            [error_code {::measure::steps_pct [raw plots_ladder_garbled.txt]}] \
            [error_code {::measure::steps_pct {{0 500}}}] \
            [error_code {::measure::steps_pct {{0 0} {1 505}}}]
    } -result {ORDER ORDER NUMBER SHORT VALUE}

    # loop gain

    test bode-one-pole {one pole at 100 Hz: 60 dB and 0 deg, 3 dB and 45 deg down at the pole} -body {
        rounded [::measure::bode [raw plots_loop_one_pole.txt]] 3
    } -result {{1.000 60.000 -0.573} {100.000 56.990 -45.000} {10000.000 20.000 -89.427}}

    test bode-sign {a loop gain of the opposite sign reads 180 deg away} -body {
        set inverted [lmap row [raw plots_loop_one_pole.txt] {
            lassign $row f re im
            list $f [expr {-$re}] [expr {-$im}]
        }]
        rounded [lmap row [::measure::bode $inverted] {lindex $row 2}] 3
    } -result {179.427 135.000 90.573}

    test bode-past-180 {the phase carries on past -180 deg} -body {
        rounded [lmap row [::measure::bode [raw plots_loop_past_180.txt]] {lindex $row 2}] 3
    } -result {-170.000 -190.000 -260.000}

    test bode-bad {a short row, a zero gain, unsorted frequencies or a single point fails} -body {
        list [error_code {::measure::bode [raw plots_loop_garbled.txt]}] \
            [error_code {::measure::bode [raw plots_loop_zero.txt]}] \
            [error_code {::measure::bode [lreverse [raw plots_loop_one_pole.txt]]}] \
            [error_code {::measure::bode [lrange [raw plots_loop_one_pole.txt] 0 0]}]
    } -result {TABLE VALUE ORDER SHORT}

    # histogram

    test histogram-stacked {counts in 0.5 % bins, stacked group by group} -body {
        rounded [::plots::stacked_histogram [groups plots_histogram.txt] 0.5] 2
    } -result {{-0.25 0.00 1.00} {0.25 2.00 2.00} {0.75 1.00 3.00}}

    test histogram-width {bins twice as wide move the counts} -body {
        rounded [::plots::stacked_histogram [groups plots_histogram.txt] 1.0] 2
    } -result {{-0.50 0.00 1.00} {0.50 3.00 5.00}}

    test histogram-gap {empty bins between filled ones are listed} -body {
        rounded [::plots::stacked_histogram {{a {-0.2 1.2}}} 0.5] 2
    } -result {{-0.25 1.00} {0.25 0.00} {0.75 0.00} {1.25 1.00}}

    test histogram-bad {an empty group, no group, a zero width or a garbled value fails} -body {
        list [error_code {::plots::stacked_histogram {{a {0.1}} {b {}}} 0.5}] \
            [error_code {::plots::stacked_histogram {} 0.5}] \
            [error_code {::plots::stacked_histogram {{a {0.1}}} 0}] \
            [error_code {::plots::stacked_histogram [groups plots_histogram_garbled.txt] 0.5}]
    } -result {SHORT SHORT VALUE NUMBER}

    # picking a curve

    test pick-both-orders {the least and the greatest are found in either order} -body {
        list [::plots::least {tt 70.05 fast_hot 65.06 slow_cold 74.02} margins] \
            [::plots::least {slow_cold 74.02 fast_hot 65.06 tt 70.05} margins] \
            [::plots::greatest {tt 9.9 slow_cold 15.4} times] \
            [::plots::greatest {slow_cold 15.4 tt 9.9} times]
    } -result {{fast_hot 65.06} {fast_hot 65.06} {slow_cold 15.4} {slow_cold 15.4}}

    test pick-tie {equal values go to the name that sorts first} -body {
        list [::plots::least {tt 65 fast_hot 65 slow_cold 70} margins] \
            [::plots::greatest {tt 9 fast_hot 9} times]
    } -result {{fast_hot 65.0} {fast_hot 9.0}}

    test pick-bad {a garbled or missing value fails} -body {
        list [error_code {::plots::least {tt 70 fast_hot 6x} margins}] \
            [error_code {::plots::greatest {tt} times}] \
            [error_code {::plots::greatest {} times}]
    } -result {NUMBER TABLE SHORT}

    # bench reports

    test report-figure {a figure is read past a note line} -body {
        list [::plots::figure [case plots_report.txt] code] [::plots::figure [case plots_report.txt] tc_ppm]
    } -result {15.0 26.9}

    test report-bad {a missing report or figure, a figure given twice or a garbled value fails} -body {
        list [error_code {::plots::figure [case plots_no_such_report.txt] code}] \
            [error_code {::plots::figure [case plots_report.txt] settle_us}] \
            [error_code {::plots::figure [case plots_report_twice.txt] code}] \
            [error_code {::plots::figure [case plots_report_garbled.txt] tc_ppm}]
    } -result {MISSING MISSING TABLE NUMBER}

    # value table and run folders

    test values-read {the value table is read with quoted fields} -body {
        set values [::plots::read_values [case plots_values.txt]]
        list [llength $values] [dict get [lindex $values 3] where] [dict get [lindex $values 3] value]
    } -result {6 {tt temp=27 vdd=1.08, 3sigma of 20 samples} -2.696}

    test values-folders {rows lead to their run folders} -body {
        set values [::plots::read_values [case plots_values.txt]]
        list [::plots::folders $values trim_range values] [::plots::folders $values startup values] \
            [::plots::folders $values trim_mismatch values] [::plots::folders $values tc_box values]
    } -result {{{tt tt_temp_27_vdd_1.08_sample_1} {slow_cold slow_cold_temp_27_vdd_1.32_sample_12}} {{tt tt_temp_-40_vdd_1.32}} {{tt tt_sample_3}} {{tt tt}}}

    test values-bad {a missing table, another header, a wrong field count, a garbled value, an unreadable place or no row fails} -body {
        set values [::plots::read_values [case plots_values.txt]]
        list [error_code {::plots::read_values [case plots_no_such_values.txt]}] \
            [error_code {::plots::read_values [case plots_values_header.txt]}] \
            [error_code {::plots::read_values [case plots_values_fields.txt]}] \
            [error_code {::plots::read_values [case plots_values_number.txt]}] \
            [error_code {::plots::folders [::plots::read_values [case plots_values_where.txt]] trim_range values}] \
            [error_code {::plots::folders $values untrimmed_spread values}] \
            [error_code {::plots::folders $values line_regulation values}]
    } -result {MISSING TABLE TABLE NUMBER TABLE TABLE MISSING}

    # mismatch samples of a run

    proc write_run {dir corners} {
        set spec [file join $dir spec]
        file mkdir $spec
        set lines {row,where,value,unit,netlist}
        set sample 0
        foreach {corner untrimmed trimmed} $corners {
            incr sample
            set folder [file join $spec trim ${corner}_temp_27_vdd_1.08_sample_$sample]
            file mkdir $folder
            foreach {name volts} [list trim_default.txt $untrimmed trim_chosen.txt $trimmed] {
                if {$volts ne "-"} {
                    set channel [open [file join $folder $name] w]
                    puts $channel " 1.08 $volts"
                    close $channel
                }
            }
            lappend lines "trim_range,$corner temp=27 vdd=1.08 sample $sample,3.0,codes,schematic"
        }
        set channel [open [file join $spec values.csv] w]
        puts $channel [join $lines \n]
        close $channel
    }

    test samples-deviation {untrimmed and trimmed outputs read as signed % of 600 mV, by corner} -setup {
        set run [makeDirectory plots_run]
        write_run $run {tt 0.612 0.5994 fast_hot 0.552 0.6021 tt 0.594 0.6003}
        set saved $::plots::corners
        set ::plots::corners {tt fast_hot}
    } -body {
        set samples [::plots::trim_samples $run]
        list [dict get $samples corners] \
            [rounded [list [dict get $samples untrimmed tt] [dict get $samples untrimmed fast_hot]] 2] \
            [rounded [list [dict get $samples trimmed tt] [dict get $samples trimmed fast_hot]] 2]
    } -cleanup {
        set ::plots::corners $saved
        removeDirectory plots_run
    } -result {{tt fast_hot} {{2.00 -1.00} -8.00} {{-0.10 0.05} 0.35}}

    test samples-bad {a missing output, a corner without samples or one not drawn fails} -setup {
        set saved $::plots::corners
        set ::plots::corners {tt fast_hot}
        set missing [makeDirectory plots_run_missing]
        write_run $missing {tt 0.612 - fast_hot 0.552 0.6021}
        set lacking [makeDirectory plots_run_lacking]
        write_run $lacking {tt 0.612 0.5994}
        set other [makeDirectory plots_run_other]
        write_run $other {tt 0.612 0.5994 fast_hot 0.552 0.6021 nokit_corner 0.6 0.6}
    } -body {
        list [error_code {::plots::trim_samples $missing}] \
            [error_code {::plots::trim_samples $lacking}] \
            [error_code {::plots::trim_samples $other}]
    } -cleanup {
        set ::plots::corners $saved
        removeDirectory plots_run_missing
        removeDirectory plots_run_lacking
        removeDirectory plots_run_other
    } -result {MISSING MISSING TABLE}

    # a generator on a broken run

    # the generator writes build/plots under its working folder, so it runs in a folder of its
    # own: the temporary directory is the project root when the tests run from there
    test generator-fails {a generator stops with the file named, and draws nothing} -setup {
        set run [makeDirectory plots_run_empty]
        set work [makeDirectory plots_work]
        set png [file join $work plots_never.png]
    } -body {
        variable root
        set saved [expr {[info exists ::env(PLOT_LABEL)] ? $::env(PLOT_LABEL) : ""}]
        set ::env(PLOT_LABEL) "test run"
        set here [pwd]
        cd $work
        set status [catch {exec [info nameofexecutable] [file join $root doc plots vref_supply.tcl] $run $png} message]
        set ::env(PLOT_LABEL) ""
        set unlabelled [catch {exec [info nameofexecutable] [file join $root doc plots vref_supply.tcl] $run $png} label_message]
        cd $here
        set ::env(PLOT_LABEL) $saved
        list $status [string match "*line_code1.txt is missing*" $message] \
            $unlabelled [string match "*PLOT_LABEL is empty*" $label_message] [file exists $png]
    } -cleanup {
        removeDirectory plots_run_empty
        removeDirectory plots_work
    } -result {1 1 1 1 0}
}

cleanupTests
