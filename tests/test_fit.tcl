package require tcltest
namespace import ::tcltest::*

namespace eval fit_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    source [file join $root model fit.tcl]
    source [file join $root tests support.tcl]
    namespace import ::support::error_code

    proc case_rows {name} {
        variable cases
        return [::support::case_rows [file join $cases $name]]
    }

    proc rounded {values {digits 6}} {
        return [lmap value $values {format %.${digits}f $value}]
    }

    # least squares

    test polynomial-line {a straight line gives its intercept and slope} -body {
        rounded [::fit::polynomial [case_rows fit_line.txt] 1 line]
    } -result {3.000000 -2.000000}

    test polynomial-parabola {a parabola over a wide span gives its three coefficients} -body {
        rounded [::fit::polynomial [case_rows fit_parabola.txt] 2 parabola]
    } -result {0.500000 0.250000 -0.010000}

    test polynomial-residual {the worst residual of a line through a kinked table is at the kink} -body {
        set rows {{0 0} {1 0} {2 0} {3 3}}
        set line [::fit::polynomial $rows 1 kinked]
        list [rounded $line 4] [format %.4f [::fit::residual $line $rows]]
    } -result {{-0.6000 0.9000} 1.2000}

    test terms-two-regressors {y = 2 x1 - 3 x2 gives 2 and -3, each regressor at its own scale} -body {
        rounded [::fit::terms {{1e-6 4 -10} {2e-6 1 1} {3e-6 5 -9} {5e-6 2 4}} two] 4
    } -result {2000000.0000 -3.0000}

    test polynomial-short {three points cannot show the fit of a parabola} -body {
        error_code {::fit::polynomial [case_rows fit_short.txt] 2 short}
    } -result SHORT

    test polynomial-garbled {a word among the numbers fails} -body {
        error_code {::fit::polynomial [case_rows fit_garbled.txt] 1 garbled}
    } -result NUMBER

    test polynomial-missing {a missing table fails} -body {
        variable cases
        error_code {::fit::polynomial [::measure::read_rows [file join $cases fit_absent.txt] 2] 1 missing}
    } -result MISSING

    test polynomial-singular {one temperature cannot give a slope} -body {
        error_code {::fit::polynomial {{27 1} {27 2} {27 3}} 1 flat}
    } -result SINGULAR

    # line and start-up

    test line-slope {4 mV over 0.24 V is 16.67 mV/V} -body {
        format %.3f [expr {[::fit::line [case_rows fit_line_supplies.txt]] * 1000}]
    } -result 16.667

    test line-unsorted {supplies in falling order fail rather than flip the sign} -body {
        error_code {::fit::line [lreverse [case_rows fit_line_supplies.txt]]}
    } -result ORDER

    proc waveform {delay tau {bump 0}} {
        set rows {}
        for {set i 0} {$i <= 400} {incr i} {
            set t [expr {$i * 0.1e-6}]
            set vdd [expr {min(1.2, 1.2 * $t / 10e-6)}]
            set start [expr {10e-6 / 1.2 + $delay}]
            set v [expr {$t > $start ? 0.6 * (1 - exp(-($t - $start) / $tau)) : 0.0}]
            if {$bump && $t > 4e-6 && $t < 9e-6} {
                set v 0.4
            }
            lappend rows [list $t $vdd $v]
        }
        return $rows
    }

    test startup-known {a delay of 2 us and a time constant of 1 us come back} -body {
        set result [::fit::startup [waveform 2e-6 1e-6]]
        list [format %.2f [expr {[dict get $result delay_s] * 1e6}]] [format %.2f [expr {[dict get $result tau_s] * 1e6}]]
    } -result {2.00 1.00}

    test startup-bump {a lift of the output during the ramp is passed over for the rise that stays} -body {
        set result [::fit::startup [waveform 3e-6 0.5e-6 1]]
        list [format %.2f [expr {[dict get $result delay_s] * 1e6}]] [format %.2f [expr {[dict get $result tau_s] * 1e6}]]
    } -result {3.00 0.50}

    test startup-never {an output already at its final value when the supply comes up has no rise to fit} -body {
        set rows [lmap row [waveform 2e-6 1e-6] {lassign $row t vdd v; list $t $vdd 0.6}]
        error_code {::fit::startup $rows}
    } -result NEVER

    test startup-short {a waveform of three points fails} -body {
        error_code {::fit::startup {{0 0 0} {1e-6 1.2 0.3} {2e-6 1.2 0.6}}}
    } -result SHORT

    # release from power-down

    proc release_waveform {delay tau {high 1.2} {low 0.0}} {
        set rows {}
        for {set i 0} {$i <= 1400} {incr i} {
            set t [expr {$i * 0.05e-6}]
            set pd [expr {$t <= 30e-6 ? $high : ($t >= 30.1e-6 ? $low : $high + ($low - $high) * ($t - 30e-6) / 0.1e-6)}]
            set start [expr {30.05e-6 + $delay}]
            set v [expr {$t > $start ? 0.6 * (1 - exp(-($t - $start) / $tau)) : 0.0}]
            lappend rows [list $t $pd $v]
        }
        return $rows
    }

    proc release_us {rows} {
        set result [::fit::release $rows]
        return [list [format %.2f [expr {[dict get $result delay_s] * 1e6}]] [format %.2f [expr {[dict get $result tau_s] * 1e6}]]]
    }

    test release-known {a delay of 6 us and a time constant of 0.5 us after the pd edge come back} -body {
        release_us [release_waveform 6e-6 0.5e-6]
    } -result {6.00 0.50}

    test release-other {a delay of 3 us and a time constant of 1 us come back, so neither is fixed} -body {
        release_us [release_waveform 3e-6 1e-6]
    } -result {3.00 1.00}

    test release-from-edge {timed from the middle of the pd edge, not from the start of the waveform} -body {
        set rows [release_waveform 6e-6 0.5e-6]
        format %.3f [expr {[dict get [::fit::release $rows] edge_s] * 1e6}]
    } -result 30.050

    test release-bump {a lift of the output after the edge that falls back is passed over for the rise that stays} -body {
        set rows [lmap row [release_waveform 6e-6 0.5e-6] {
            lassign $row t pd v
            list $t $pd [expr {$t > 31e-6 && $t < 33e-6 ? 0.4 : $v}]
        }]
        release_us $rows
    } -result {6.00 0.50}

    test release-rising-pd {pd that rises in place of falling is never released} -body {
        error_code {::fit::release [release_waveform 6e-6 0.5e-6 0.0 1.2]}
    } -result VALUE

    test release-never-held {an output already up before pd falls fails} -body {
        set rows [lmap row [release_waveform 6e-6 0.5e-6] {lassign $row t pd v; list $t $pd [expr {$t > 10e-6 ? 0.6 : 0.0}]}]
        error_code {::fit::release $rows}
    } -result ORDER

    test release-garbled {a word among the numbers of the release table fails} -body {
        error_code {::fit::release [case_rows fit_release_garbled.txt]}
    } -result NUMBER

    test release-missing {a missing release table fails} -body {
        variable cases
        error_code {::fit::release [::measure::read_rows [file join $cases fit_release_absent.txt] 3]}
    } -result MISSING

    test release-columns {a release table without the pd column fails} -body {
        error_code {::fit::release [lmap row [release_waveform 6e-6 0.5e-6] {lrange $row 0 end-1}]}
    } -result TABLE

    # the whole fit on tables made from known coefficients

    proc synthetic {} {
        set truth [dict create RU_OHM 1000.0 RU_TC1 1.3e-4 RU_TC2 4e-7 SLOPE_N0 1.08 SLOPE_N1 3e-4 SLOPE_N2 1e-6 \
            VGS5_V0 0.185 VGS5_S1 -6.4e-4 VGS5_S2 -2e-7 R2_SCALE 0.98 SINK_F0 0.142 SINK_F1 2e-4 SINK_F2 -4e-7 \
            A_COPY 1.003 B_COPY 0.997 OFFSET_V0 20e-6 OFFSET_S1 1e-7]
        dict with truth {}
        set code 15
        set cores {}
        set ladder_tc {}
        set buffer {}
        for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
            set dt [expr {$celsius - 27.0}]
            set ru [expr {$RU_OHM * (1 + $RU_TC1 * $dt + $RU_TC2 * $dt * $dt)}]
            set slope [expr {$SLOPE_N0 + $SLOPE_N1 * $dt + $SLOPE_N2 * $dt * $dt}]
            set vs2 [expr {$slope * [::fit::thermal_voltage $celsius] * log(8)}]
            set vgs5 [expr {$VGS5_V0 + $VGS5_S1 * $dt + $VGS5_S2 * $dt * $dt}]
            set ip [expr {$vs2 / (31 * $ru)}]
            set floor [expr {($SINK_F0 + $SINK_F1 * $dt + $SINK_F2 * $dt * $dt) * $ip}]
            set in [expr {$R2_SCALE * $vgs5 / (78 * $ru) + $floor}]
            lappend cores [list $celsius $vs2 $vgs5 [expr {$A_COPY * $ip}] [expr {-$B_COPY * $in}] $floor]
            lappend ladder_tc [list $celsius [expr {4.5e-6 * $ru * [lindex $::ladder::taps $code]}] -4.5e-6]
            lappend buffer [list $celsius [expr {0.6 + $OFFSET_V0 + $OFFSET_S1 * $dt}] 0.6]
        }
        set ladder {}
        set k 0
        foreach units $::ladder::taps {
            lappend ladder [list $k [expr {4.5e-6 * $RU_OHM * ($units + 0.001 * $k)}] -4.5e-6]
            incr k
        }
        set tables [dict create cores $cores ladder $ladder ladder_tc $ladder_tc buffer $buffer \
            line {{1.08 0.598} {1.32 0.602}} startup [waveform 2e-6 1e-6] release [release_waveform 6e-6 0.5e-6]]
        return [list $truth $tables]
    }

    test model-recovers {every coefficient comes back from tables made with it} -body {
        lassign [synthetic] truth tables
        set fitted [::fit::model $tables 15 1.2]
        set wrong {}
        dict for {name value} $truth {
            if {abs([dict get $fitted $name] - $value) > 1e-6 * abs($value)} {
                lappend wrong $name [dict get $fitted $name] $value
            }
        }
        lappend wrong [format %.4f [lindex [dict get $fitted TAP_UNITS] 31]] \
            [format %.3f [expr {[dict get $fitted LINE_V_PER_V] * 1000}]]
    } -result [list [format %.4f [expr {[lindex $::ladder::taps 31] + 0.031}]] 16.667]

    test model-release {the release delay and time constant reach the fitted parameters} -body {
        lassign [synthetic] truth tables
        set fitted [::fit::model $tables 15 1.2]
        list [format %.2f [expr {[dict get $fitted RELEASE_DELAY_S] * 1e6}]] [format %.2f [expr {[dict get $fitted RELEASE_TAU_S] * 1e6}]]
    } -result {6.00 0.50}

    test model-no-release {tables without the release transient fail} -body {
        lassign [synthetic] truth tables
        error_code {::fit::model [dict remove $tables release] 15 1.2}
    } -result MISSING

    test model-core-columns {a core table without the floor sink's current fails} -body {
        lassign [synthetic] truth tables
        dict set tables cores [lmap row [dict get $tables cores] {lrange $row 0 end-1}]
        error_code {::fit::model $tables 15 1.2}
    } -result TABLE

    test model-copies-apart {a ptat copy 10 % high moves a alone, and an ntat copy 10 % high moves b alone} -body {
        lassign [synthetic] truth tables
        set cores [dict get $tables cores]
        set high_ptat [lmap row $cores {lset row 3 [expr {1.1 * [lindex $row 3]}]}]
        dict set tables cores $high_ptat
        set fitted [::fit::model $tables 15 1.2]
        set result [rounded [list [dict get $fitted A_COPY] [dict get $fitted B_COPY] [dict get $fitted SINK_F0]] 4]
        lassign [synthetic] truth tables
        dict set tables cores [lmap row $cores {lset row 4 [expr {1.1 * [lindex $row 4]}]}]
        set fitted [::fit::model $tables 15 1.2]
        lappend result {*}[rounded [list [dict get $fitted A_COPY] [dict get $fitted B_COPY] \
            [dict get $fitted R2_SCALE] [dict get $fitted SINK_F0]] 4]
    } -result {1.1033 0.9970 0.1420 1.0030 1.0967 0.9800 0.1420}

    test model-short-ladder {a ladder table missing a code fails} -body {
        lassign [synthetic] truth tables
        dict set tables ladder [lrange [dict get $tables ladder] 0 end-1]
        error_code {::fit::model $tables 15 1.2}
    } -result SHORT

    test model-shuffled-ladder {a ladder table out of code order fails} -body {
        lassign [synthetic] truth tables
        set ladder [dict get $tables ladder]
        set swapped [lreplace $ladder 3 4 [lindex $ladder 4] [lindex $ladder 3]]
        dict set tables ladder $swapped
        error_code {::fit::model $tables 15 1.2}
    } -result SHAPE

    test svh-writes {the coefficients come out as SystemVerilog with one tap a code} -body {
        lassign [synthetic] truth tables
        set text [::fit::svh [::fit::model $tables 15 1.2] "test"]
        list [regexp -all {localparam real} $text] [regexp -all {\d+: return} $text] \
            [regexp {localparam real B_COPY = 0\.997;} $text]
    } -result {28 32 1}

    # the bench's comparison
    source [file join $root benches model.tcl]

    test top-instance {the start-up's line is taken from the top level, and an instance it lacks fails} -body {
        set fields [regexp -all -inline {\S+} [::model_bench::top_instance xstart]]
        catch {::model_bench::top_instance xnone} message
        list [lindex $fields 0] [lindex $fields end] [string match "*has no instance xnone" $message]
    } -result {xstart startup 1}

    test release-deck {the release deck holds pd high from the start on a settled supply and lets it fall at 30 us, at code 14} -body {
        set lines [split [::model_bench::release_deck {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice}] \n]
        list [lsearch -inline $lines vsupply*] [lsearch -inline $lines vpd*] \
            [lmap line [lsearch -all -inline $lines etrim*] {lindex $line end}] \
            [lsearch -inline $lines .options*] [lsearch -inline $lines tran*]
    } -result {{vsupply supply 0 dc {vdd}} {vpd pdrive vss pwl(0 {vdd} 30u {vdd} 30.1u 0)} {0 1 1 1 0} {.options method=gear klu} {tran 200n 70u}}

    proc sweeps {name} {
        set rows [case_rows $name]
        return [list [lmap row $rows {lrange $row 0 1}] [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]]
    }

    test difference-worst-first {the largest difference is found where it comes first} -body {
        format %.3f [::model_bench::difference_mv {*}[sweeps model_sweep_worst_first.txt]]
    } -result 2.500

    test difference-worst-last {and where it comes last, with the model low} -body {
        format %.3f [::model_bench::difference_mv {*}[sweeps model_sweep_worst_last.txt]]
    } -result 2.500

    test difference-other-temperatures {sweeps at other temperatures fail} -body {
        lassign [sweeps model_sweep_worst_first.txt] model transistors
        lset transistors 1 0 30
        catch {::model_bench::difference_mv $model $transistors} message
        set message
    } -match glob -result {*at 27.0 C where the transistors are at 30.0 C*}

    test difference-short {a model sweep with a temperature missing fails} -body {
        lassign [sweeps model_sweep_worst_first.txt] model transistors
        catch {::model_bench::difference_mv [lrange $model 0 1] $transistors} message
        set message
    } -match glob -result {*gives 2 temperatures, the transistors 3*}
}

cleanupTests
