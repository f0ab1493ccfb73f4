package require tcltest
namespace import ::tcltest::*

namespace eval rules_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests rules]
    source [file join $root tests gds.tcl]
    file mkdir $work

    proc slurp {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # figures as a dict, or the script's message as a RULES FAIL error
    proc rules {args} {
        variable root
        variable work
        set errors [file join $work stderr.txt]
        if {[catch {exec [info nameofexecutable] [file join $root layout rules.tcl] {*}$args 2> $errors} output]} {
            return -code error -errorcode {RULES FAIL} [string trim [slurp $errors]]
        }
        set figures {}
        foreach line [split $output \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
                return -code error -errorcode {RULES OUTPUT} "unexpected line \"$line\""
            }
            dict set figures $name $value
        }
        return $figures
    }

    proc layout {name} {
        variable root
        variable work
        return [::gds::write_case [file join $root tests cases rules_$name.txt] [file join $work $name.gds]]
    }

    proc figures {name args} {
        set figures [rules [layout $name] top]
        return [lmap key $args {dict get $figures $key}]
    }

    proc lub {name} {
        lassign [figures $name lub_violations lub_far_um] count far
        return [list $count [format %.2f $far]]
    }

    proc wide {name} {
        return [figures $name wide_space_metal1 wide_space_metal2 wide_space_metal3 \
            wide_space_metal4 wide_space_metal5 wide_space_topmetal2]
    }

    # the message of a run that must fail
    proc refusal {args} {
        if {[catch {rules {*}$args} message]} {
            return $message
        }
        return "no failure"
    }

    # a stand-in for the Python interpreter that prints a case file as its output
    proc fake_python {case} {
        variable root
        variable work
        set path [file join $work fake_python_$case]
        set channel [open $path w]
        puts $channel "#!/usr/bin/env tclsh"
        puts $channel [list puts -nonewline [slurp [file join $root tests cases rules_$case.txt]]]
        close $channel
        file attributes $path -permissions 0755
        return $path
    }

    proc with_python {python script} {
        global env
        set saved [array get env PYTHON_EXE]
        set env(PYTHON_EXE) $python
        catch {uplevel 1 $script} result options
        unset env(PYTHON_EXE)
        array set env $saved
        return -options $options $result
    }

    test lub_within {N+ ending 19.9 um from the tie passes} -body {
        lub lub_19_9
    } -result {0 19.90}

    test lub_beyond {N+ ending 20.1 um from the tie is one violation} -body {
        lub lub_20_1
    } -result {1 20.10}

    test lub_diagonal_within {a corner 19.8 um away on the diagonal passes} -body {
        lub lub_diagonal_19_8
    } -result {0 19.80}

    test lub_diagonal_beyond {a corner 20.2 um away on the diagonal is one violation} -body {
        lub lub_diagonal_20_2
    } -result {1 20.20}

    test lub_worst {the farthest of three N+ areas is reported and two are counted} -body {
        lub lub_worst
    } -result {2 25.00}

    test lub_worst_swapped {the same with the far areas exchanged and listed in reverse} -body {
        lub lub_worst_swapped
    } -result {2 25.00}

    test lub_nwell {N+ inside a well is left out} -body {
        lub lub_nwell
    } -result {0 10.00}

    test lub_ring {a guard ring in a subcell reaches N+ in its middle from every side} -body {
        lub lub_ring
    } -result {1 29.00}

    test lub_no_nplus {a layout with no N+ reports zero} -body {
        lub m1_space_021
    } -result {0 0.00}

    test lub_pplus_in_nwell {P+ inside a well is no substrate tie} -body {
        refusal [layout lub_pplus_in_nwell] top
    } -match glob -result {*no substrate tie*}

    test lub_no_tie {N+ without any substrate tie fails} -body {
        refusal [layout lub_no_tie] top
    } -match glob -result {*no substrate tie*}

    test metal1_space_021 {0.21 um beside a wide Metal1 line} -body {
        wide m1_space_021
    } -result {1 0 0 0 0 0}

    test metal1_space_023 {0.23 um beside a wide Metal1 line} -body {
        wide m1_space_023
    } -result {0 0 0 0 0 0}

    test metal1_run_09 {0.20 um over a run of 0.9 um needs no wide space} -body {
        wide m1_run_09
    } -result {0 0 0 0 0 0}

    test metal1_run_11 {0.20 um over a run of 1.1 um} -body {
        wide m1_run_11
    } -result {1 0 0 0 0 0}

    test metal1_width_030 {lines of exactly 0.30 um are not wide} -body {
        wide m1_width_030
    } -result {0 0 0 0 0 0}

    test metal1_width_031 {a line of 0.31 um is wide} -body {
        wide m1_width_031
    } -result {1 0 0 0 0 0}

    test metal1_notch {a notch inside one shape counts} -body {
        wide m1_notch
    } -result {1 0 0 0 0 0}

    test metal1_plate_059 {0.59 um beside a 12 um plate over 12 um} -body {
        wide m1_plate_059
    } -result {1 0 0 0 0 0}

    test metal1_plate_061 {0.61 um beside a 12 um plate over 12 um} -body {
        wide m1_plate_061
    } -result {0 0 0 0 0 0}

    test metal2_space_023 {0.23 um beside a wide Metal2 line} -body {
        wide m2_space_023
    } -result {0 1 0 0 0 0}

    test metal2_space_025 {0.25 um beside a wide Metal2 line} -body {
        wide m2_space_025
    } -result {0 0 0 0 0 0}

    test metal2_width_035 {a Metal2 line of 0.35 um is not wide} -body {
        wide m2_width_035
    } -result {0 0 0 0 0 0}

    test metal2_plate_059 {0.59 um beside a 12 um Metal2 plate over 12 um} -body {
        wide m2_plate_059
    } -result {0 1 0 0 0 0}

    test metal2_plate_061 {0.61 um beside a 12 um Metal2 plate over 12 um} -body {
        wide m2_plate_061
    } -result {0 0 0 0 0 0}

    test metal2_plate_run_95 {0.59 um beside a 12 um plate over 9.5 um} -body {
        wide m2_plate_run_95
    } -result {0 0 0 0 0 0}

    test metal_layers {each metal layer is counted on its own, TopMetal1 not at all} -body {
        wide metal_layers
    } -result {0 0 1 1 1 0}

    test topmetal2_space_49 {4.9 um beside a 6 um TopMetal2 line over 60 um} -body {
        wide tm2_space_49
    } -result {0 0 0 0 0 1}

    test topmetal2_space_51 {5.1 um beside a 6 um TopMetal2 line over 60 um} -body {
        wide tm2_space_51
    } -result {0 0 0 0 0 0}

    test topmetal2_run_45 {4.9 um over a run of 45 um} -body {
        wide tm2_run_45
    } -result {0 0 0 0 0 0}

    test topmetal2_width_50 {a TopMetal2 line of exactly 5 um is not wide} -body {
        wide tm2_width_50
    } -result {0 0 0 0 0 0}

    test topmetal2_inductor {TopMetal2 inside an inductor is not checked} -body {
        wide tm2_inductor
    } -result {0 0 0 0 0 0}

    test sums {the totals add both rules} -body {
        figures sum lub_violations wide_space_violations rule_violations
    } -result {1 2 3}

    test output_sums {figures in any order are read and added} -body {
        with_python [fake_python output_valid] {
            rules [layout m1_space_021] top
        }
    } -result {lub_violations 2 lub_far_um 31.500 wide_space_violations 13 wide_space_metal1 1 wide_space_metal2 0 wide_space_metal3 4 wide_space_metal4 0 wide_space_metal5 0 wide_space_topmetal2 8 rule_violations 15}

    test output_garbled {a figure that is no count fails} -body {
        with_python [fake_python output_garbled] {
            refusal [layout m1_space_021] top
        }
    } -match glob -result {*not a count*}

    test output_missing {a figure left out fails} -body {
        with_python [fake_python output_missing] {
            refusal [layout m1_space_021] top
        }
    } -match glob -result {*no wide_space_topmetal2*}

    test output_stray_line {a line that is no figure fails} -body {
        with_python [fake_python output_warning] {
            refusal [layout m1_space_021] top
        }
    } -match glob -result {*cannot read the measurement line*}

    test python_fails {a measurement that exits with an error fails} -body {
        with_python false {
            refusal [layout m1_space_021] top
        }
    } -match glob -result {*failed*}

    test python_missing {a missing interpreter fails} -body {
        with_python [file join $work no_such_python] {
            refusal [layout m1_space_021] top
        }
    } -match glob -result {*failed*}

    test gds_missing {a missing layout fails} -body {
        refusal [file join $work no_such_layout.gds] top
    } -match glob -result {*no readable layout*}

    test gds_truncated {a layout cut off halfway fails} -body {
        set channel [open [layout m1_space_021] rb]
        set text [read $channel]
        close $channel
        set path [file join $work truncated.gds]
        set channel [open $path wb]
        puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
        close $channel
        refusal $path top
    } -match glob -result {*cannot read*}

    test gds_text {a text file given as layout fails} -body {
        refusal [file join $root tests cases rules_m1_space_021.txt] top
    } -match glob -result {*cannot read*}

    test cell_missing {a top cell that the layout lacks fails} -body {
        refusal [layout m1_space_021] ptat_core
    } -match glob -result {*has no cell ptat_core*}

    test arguments {a call without the cell fails} -body {
        refusal [layout m1_space_021]
    } -match glob -result {*usage*}

    cleanupTests
}
