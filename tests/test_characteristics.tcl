package require tcltest
namespace import ::tcltest::*

namespace eval characteristics_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    source [file join $root doc characteristics.tcl]
    source [file join $root tests support.tcl]

    namespace import ::support::error_code ::support::case

    proc values {name} {
        return [::plots::read_values [case $name]]
    }

    proc limits {} {
        return [::characteristics::read_limits [case characteristics_limits.toml]]
    }

    variable views {extracted {ptat_core sum_trim} schematic {buffer trim_decode}}

    # one row of the table, as its min, typ and max cells
    proc figures {file row} {
        variable views
        set line [::characteristics::line $row $row "" circuit [values $file] [limits] $views]
        return [lrange $line 2 4]
    }

    # where

    test where-forms {a corner alone, with settings, with a sample and with a statistic} -body {
        lmap where {tt {slow_cold temp=-40 vdd=1.32} {tt sample 3} {fast_hot temp=27 vdd=1.08 sample 12}
                {tt temp=27 vdd=1.08, 3sigma of 20 samples}} {
            ::characteristics::parse_where $where
        }
    } -result {{corner tt settings {} sample {} statistic {}} {corner slow_cold settings {temp -40 vdd 1.32} sample {} statistic {}} {corner tt settings {} sample 3 statistic {}} {corner fast_hot settings {temp 27 vdd 1.08} sample 12 statistic {}} {corner tt settings {temp 27 vdd 1.08} sample {} statistic 3sigma}}

    test where-text {settings read as units and the sample stays} -body {
        lmap where {tt {slow_cold temp=-40 vdd=1.32} {fast_hot temp=27 vdd=1.08 sample 12}} {
            ::characteristics::where_text $where
        }
    } -result {tt {slow_cold, -40 C, 1.32 V} {fast_hot, 27 C, 1.08 V, sample 12}}

    test where-garbled {a place without a corner or with loose words fails} -body {
        lmap where {{} {tt at 27 C} {tt temp=27 vdd=1.08, sample 1} {Tt}} {
            error_code {::characteristics::parse_where $where}
        }
    } -result {TABLE TABLE TABLE TABLE}

    # min, typ and max

    test figures-corners {least and greatest over the corners, typ at tt} -body {
        figures characteristics_values.csv tc_box
    } -result {{30 (tt)} 30 {100 (fast_hot)}}

    test figures-corners-reversed {the same values in the other order give the same figures} -body {
        figures characteristics_values_reversed.csv tc_box
    } -result {{30 (tt)} 30 {100 (fast_hot)}}

    test figures-conditions {several points at tt give their span as typ} -body {
        list [figures characteristics_values.csv startup] [figures characteristics_values_reversed.csv startup]
    } -result {{{6 (tt, 125 C, 1.32 V)} {6 to 8} {16 (slow_cold, -40 C, 1.32 V)}} {{6 (tt, 125 C, 1.32 V)} {6 to 8} {16 (slow_cold, -40 C, 1.32 V)}}}

    test figures-samples-high {a row with a max keeps its highest sample, in both orders} -body {
        list [figures characteristics_values.csv trim_mismatch] [figures characteristics_values_reversed.csv trim_mismatch]
    } -result {{{0.4 (tt, sample 2)} 0.4 {0.4 (tt, sample 2)}} {{0.4 (tt, sample 2)} 0.4 {0.4 (tt, sample 2)}}}

    test figures-samples-low {a row with a min keeps the lowest sample of each corner and supply, in both orders} -body {
        list [figures characteristics_values.csv trim_range] [figures characteristics_values_reversed.csv trim_range]
    } -result {{{2 (fast_hot, 27 C, 1.32 V, sample 1)} 10 {10 (tt, 27 C, 1.08 V, sample 2)}} {{2 (fast_hot, 27 C, 1.32 V, sample 1)} 10 {10 (tt, 27 C, 1.08 V, sample 2)}}}

    test figures-statistic {both ends of a 3 sigma band stay, with their signs} -body {
        list [figures characteristics_values.csv untrimmed_spread] [figures characteristics_values_reversed.csv untrimmed_spread]
    } -result {{{-9 (fast_hot, 27 C, 1.32 V)} {-2.5 to 0.5} {0.5 (tt, 27 C, 1.08 V)}} {{-9 (fast_hot, 27 C, 1.32 V)} {-2.5 to 0.5} {0.5 (tt, 27 C, 1.08 V)}}}

    test worst-sample-both-orders {the worst of two unequal samples is found in either order} -body {
        list [::characteristics::worst_of_samples r {{{tt sample 1} 1.0} {{tt sample 2} 3.0}} high] \
            [::characteristics::worst_of_samples r {{{tt sample 2} 3.0} {{tt sample 1} 1.0}} high] \
            [::characteristics::worst_of_samples r {{{tt sample 1} 1.0} {{tt sample 2} 3.0}} low] \
            [::characteristics::worst_of_samples r {{{tt sample 2} 3.0} {{tt sample 1} 1.0}} low]
    } -result {{{{tt sample 2} 3.0}} {{{tt sample 2} 3.0}} {{{tt sample 1} 1.0}} {{{tt sample 1} 1.0}}}

    test summary-both-orders {least and greatest of two unequal values in either order} -body {
        list [::characteristics::summary {{tt 2.0} {fast_hot -4.0}}] [::characteristics::summary {{fast_hot -4.0} {tt 2.0}}]
    } -result {{min {fast_hot -4.0} max {tt 2.0} typical 2.0} {min {fast_hot -4.0} max {tt 2.0} typical 2.0}}

    test row-missing {a row that the run lacks is shown as not in this run, with its limit} -body {
        variable views
        ::characteristics::line model_agreement "Model" "tt" model [values characteristics_values.csv] [limits] $views
    } -result {Model tt {} {not in this run} {} mV {at most 3} model}

    test row-one-run {a logic or flow row names no corner, while a circuit row keeps its corner} -body {
        variable views
        lmap kind {logic flow circuit} {
            lrange [::characteristics::line tc_box "Drift" "box" $kind [values characteristics_values.csv] [limits] $views] 2 4
        }
    } -result {{{30 (one run)} 30 {100 (one run)}} {{30 (one run)} 30 {100 (one run)}} {{30 (tt)} 30 {100 (fast_hot)}}}

    test row-limits {limits read as at most, at least, a span, reported and stretch} -body {
        set limits [limits]
        lmap row {startup trim_range startup_level untrimmed_spread tc_box_stretch} {
            ::characteristics::limit_text [dict get $limits $row]
        }
    } -result {{at most 20} {at least 1} {510 to 690} {reported, stretch} {at most 100, stretch}}

    test row-bad {mixed units, or samples in a row without a lone limit, fail} -body {
        variable views
        list [error_code {::characteristics::line supply_current_corners p c circuit [values characteristics_two_units.csv] [limits] $views}] \
            [error_code {::characteristics::worst_of_samples r {{{tt sample 1} 1.0}} ""}] \
            [error_code {::characteristics::summary {}}]
    } -result {TABLE TABLE SHORT}

    # inputs

    test values-bad {a missing file, a missing column, a garbled number or a garbled place fails} -body {
        variable views
        list [error_code {values characteristics_no_such_values.csv}] \
            [error_code {values characteristics_missing_column.csv}] \
            [error_code {values characteristics_garbled_number.csv}] \
            [error_code {::characteristics::line trim_range p c circuit [values characteristics_garbled_where.csv] [limits] $views}]
    } -result {MISSING TABLE NUMBER TABLE}

    test limits-read {rows of the configuration and of the file that it includes} -body {
        set limits [limits]
        list [lsort [dict keys $limits]] \
            [lmap key {max unit stretch} {dict get $limits startup $key}] \
            [lmap key {min unit stretch} {dict get $limits trim_range $key}] [dict exists $limits trim_range max] \
            [dict get $limits tc_box_stretch stretch]
    } -result {{model_agreement startup startup_level tc_box tc_box_stretch trim_mismatch trim_range untrimmed_spread} {20.0 us 0} {1.0 codes 0} 0 1}

    test limits-bad {a missing file, a garbled limit, a row without a name or a row given twice fails} -body {
        list [error_code {::characteristics::read_limits [case characteristics_no_such_limits.toml]}] \
            [error_code {::characteristics::read_limits [case characteristics_limits_garbled.toml]}] \
            [error_code {::characteristics::read_limits [case characteristics_limits_unnamed.toml]}] \
            [error_code {::characteristics::read_limits [case characteristics_limits_twice.toml]}]
    } -result {MISSING NUMBER TABLE TABLE}

    test views-known {extracted and schematic cells from the kept netlists} -body {
        ::characteristics::netlist_views {sum_trim.spice buffer.schematic.spice ptat_core.spice trim_decode.schematic.spice kit}
    } -result {extracted {ptat_core sum_trim} schematic {buffer trim_decode}}

    test views-bad {a run without netlists fails} -setup {
        set run [makeDirectory characteristics_empty_run]
        file mkdir [file join $run netlists]
    } -body {
        list [error_code {::characteristics::netlist_views {}}] \
            [error_code {::characteristics::run_views $run}] \
            [error_code {::characteristics::run_views [file join $run no_such_run]}]
    } -cleanup {
        removeDirectory characteristics_empty_run
    } -result {MISSING MISSING MISSING}

    # whole table

    proc write_run {run values} {
        file mkdir [file join $run spec] [file join $run netlists]
        file copy -force [case $values] [file join $run spec values.csv]
        foreach name {ptat_core.spice sum_trim.spice buffer.schematic.spice trim_decode.schematic.spice} {
            close [open [file join $run netlists $name] w]
        }
    }

    test table-written {the table names its generator and run, keeps every row and says what was extracted} -setup {
        set run [makeDirectory characteristics_run]
        write_run $run characteristics_values.csv
        set saved $::characteristics::config
        set ::characteristics::config tests/cases/characteristics_limits.toml
    } -body {
        set output [file join $run table.rst]
        ::characteristics::main [list $run "test run, two blocks extracted" $output]
        set channel [open $output r]
        set lines [split [read $channel] \n]
        close $channel
        set rows [lsearch -all -inline -regexp $lines {^   \* - }]
        set model [lsearch $lines "   * - Model against transistors, largest difference"]
        list [string match {.. generated by doc/characteristics.tcl *"test run, two blocks extracted"*} [lindex $lines 0]] \
            [lindex $lines 2] [llength $rows] \
            [lrange $lines $model $model+7] \
            [lindex $lines end-1]
    } -cleanup {
        set ::characteristics::config $saved
        removeDirectory characteristics_run
    } -result {1 {.. list-table:: Electrical characteristics, test run, two blocks extracted} 39 {{   * - Model against transistors, largest difference} {     - -40 to 125 C at the trimmed code, tt} {     -} {     - not in this run} {     -} {     - mV} {     - at most 3} {     - model}} {In this run ptat_core and sum_trim were simulated from their extracted layouts, and buffer and trim_decode from their schematics.}}

    test table-bad-input {a missing value table, a missing netlist folder or an empty label fails} -setup {
        set run [makeDirectory characteristics_bad_run]
        set output [file join $run table.rst]
    } -body {
        set missing_values [error_code {::characteristics::main [list $run label $output]}]
        write_run $run characteristics_values.csv
        file delete -force [file join $run netlists]
        list $missing_values [error_code {::characteristics::main [list $run label $output]}] \
            [catch {::characteristics::main [list $run " " $output]}] [file exists $output]
    } -cleanup {
        removeDirectory characteristics_bad_run
    } -result {MISSING MISSING 1 0}

    cleanupTests
}
namespace delete characteristics_tests
