package require tcltest
namespace import ::tcltest::*

namespace eval logic_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build logic tests]
    file mkdir $scratch

    # project script from the root
    proc run {script args} {
        variable root
        set here [pwd]
        cd $root
        set status 0
        if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        }
        cd $here
        return [list $status $output]
    }

    proc read_lines {path} {
        if {[catch {open $path r} channel]} {
            error "cannot read $path (make logic builds the netlist)"
        }
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        return $lines
    }

    # ports of a subcircuit definition or the nodes of an instance, continuation lines joined
    proc spice_statement {path pattern} {
        set text [regsub -all {\n\+} [join [read_lines $path] \n] " "]
        foreach line [split $text \n] {
            if {[regexp -nocase $pattern $line]} {
                return [regexp -all -inline {\S+} $line]
            }
        }
        error "no line matching $pattern in $path"
    }

    # spice view of the gates

    test spice-port-order {the built trim_decode takes its ports in the order of the top level's instance} -body {
        variable root
        set ports [lrange [spice_statement [file join $root build netlist trim_decode.spice] {^\.subckt\s+trim_decode\s}] 2 end]
        set nodes [lrange [spice_statement [file join $root spice kulsumref.spice] {^xdecode\s}] 1 end-1]
        set names [lmap port $ports {string tolower [string map {[ "" ] ""} $port]}]
        list [llength $ports] [expr {$names eq $nodes}]
    } -result {32 1}

    # logic runner

    test runner-passes-count {the figure is passed on unchanged and other '=' lines become text} -body {
        lassign [run benches/logic/run.tcl -rtl -testbench tests/cases/tb_three_failures.sv bench] status output
        set lines [split $output \n]
        list $status [lindex $lines end] [llength [lsearch -all -regexp $lines {=}]]
    } -result {0 {failures = 3} 1}

    test runner-no-figure {a bench that prints no figure line fails} -body {
        run benches/logic/run.tcl -rtl -testbench tests/cases/tb_silent.sv bench
    } -match glob -result {1 {*printed no 'failures = N' line*}}

    test runner-wrong-figure {a bench that prints another figure than the one asked for fails} -body {
        run benches/logic/run.tcl -rtl -testbench tests/cases/tb_three_failures.sv reset
    } -match glob -result {1 {*printed no 'unknown_outputs = N' line*}}

    test runner-garbled-figure {a figure that is not a count fails} -body {
        run benches/logic/run.tcl -rtl -testbench tests/cases/tb_garbled_figure.sv bench
    } -match glob -result {1 {*not a count*}}

    test runner-compile-error {a bench that does not compile fails} -body {
        run benches/logic/run.tcl -rtl -testbench tests/cases/tb_syntax_error.sv bench
    } -match glob -result {1 {*iverilog failed*}}

    test runner-bad-argument {an unknown bench name fails} -body {
        run benches/logic/run.tcl logic
    } -match glob -result {1 {*usage*}}

    test runner-netlist-count {the reset bench counts the unknown outputs of a netlist with ungated pins} -body {
        lindex [split [lindex [run benches/logic/run.tcl -netlist tests/cases/trim_decode_pins_only.v reset] 1] \n] end
    } -result {unknown_outputs = 64}

    # These two read the netlist that make logic builds.
    test runner-built-netlist {the built gate netlist passes the bench} -body {
        run benches/logic/run.tcl bench
    } -match glob -result {0 {*failures = 0}}

    test runner-swapped-outputs {fine outputs 6 and 7 swapped in the built netlist fail their selects and leave their taps unselected: 32 failures} -body {
        variable root
        variable scratch
        set text [join [read_lines [file join $root build logic trim_decode.v]] \n]
        set swapped [file join $scratch trim_decode_swapped.v]
        set channel [open $swapped w]
        puts $channel [string map {sel_fine[6] sel_fine[7] sel_fine[7] sel_fine[6]} $text]
        close $channel
        lindex [split [lindex [run benches/logic/run.tcl -netlist $swapped bench] 1] \n] end
    } -result {failures = 32}

    # signoff hands over the SPICE view, and the bench runs the gates it was written from
    proc run_under_signoff {spice args} {
        variable scratch
        set ::env(SIGNOFF_NETLIST) $spice
        set ::env(SIGNOFF_DIR) $scratch
        set result [run benches/logic/run.tcl {*}$args]
        unset ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
        return $result
    }

    test runner-signoff-view {the built SPICE view handed over as the circuit runs the bench} -body {
        variable root
        run_under_signoff [file join $root build netlist trim_decode.spice] bench
    } -match glob -result {0 {*failures = 0}}

    test runner-signoff-other-view {a SPICE view that was not written from the gates fails} -body {
        variable root
        variable scratch
        set text [join [read_lines [file join $root build netlist trim_decode.spice]] \n]
        set swapped [file join $scratch trim_decode_swapped.spice]
        set channel [open $swapped w]
        puts $channel [string map {{sel_fine[6] sel_fine[7]} {sel_fine[7] sel_fine[6]}} $text]
        close $channel
        run_under_signoff $swapped bench
    } -match glob -result {1 {*is not the SPICE view of build/logic/trim_decode.v*}}

    test runner-signoff-no-block {a netlist without trim_decode fails} -body {
        variable root
        run_under_signoff [file join $root spice kulsumref.spice] reset
    } -match glob -result {1 {*no complete .subckt trim_decode*}}

    test runner-rtl-bench {the decoder RTL passes its own bench} -body {
        lindex [split [lindex [run benches/logic/run.tcl -rtl bench] 1] \n] end
    } -result {failures = 0}
}

# exit status for make logic-test
set logic_tests_failed $::tcltest::numTests(Failed)
cleanupTests
if {$logic_tests_failed > 0} {
    exit 1
}
