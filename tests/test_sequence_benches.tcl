package require tcltest
namespace import ::tcltest::*

namespace eval sequence_bench_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tclsh [info nameofexecutable]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kulsumref_sequence_[pid]]

    proc run_post {script dir} {
        variable root
        variable tclsh
        set status [catch {exec env SIGNOFF_DIR=$dir $tclsh [file join $root benches $script] 2>@1} output]
        set figures {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        return [list $status $figures]
    }

    proc folder {name} {
        variable scratch
        set dir [file join $scratch $name]
        file delete -force $dir
        file mkdir $dir
        set log [open [file join $dir run.log] w]
        puts $log "Note: Simulation executed from .control section"
        close $log
        return $dir
    }

    # time vdd vref supply logic d1 s pd: 20 uA running with a 25 uA burst at entry, 8 nA in
    # power-down of which 2.5 nA logic, vref falling with a 0.2 us time constant and rising
    # once after release with a 3 us time constant
    proc power_down_table {path {release_dip 0.0}} {
        set out [open $path w]
        for {set step 0} {$step <= 8500} {incr step} {
            set t [expr {$step * 1e-8}]
            set pd [expr {$t >= 40e-6 && $t < 60e-6 ? 1.2 : 0.0}]
            if {$t < 40e-6} {
                set vref 0.6
                set supply -20e-6
            } elseif {$t < 60e-6} {
                set vref [expr {0.6 * exp(-($t - 40e-6) / 0.2e-6)}]
                set supply [expr {$t < 40.5e-6 ? -25e-6 : -8e-9}]
            } else {
                set rise [expr {1.0 - exp(-($t - 60e-6) / 3e-6)}]
                if {$release_dip > 0 && $t > 66e-6 && $t < 67e-6} {
                    set rise [expr {$rise - $release_dip}]
                }
                set vref [expr {0.6 * $rise}]
                set supply -20e-6
            }
            set s [expr {$t >= 40e-6 && $t < 62e-6 ? 0.0 : 1.15}]
            puts $out [format "%.8e 1.2 %.8e %.8e -2.5e-9 0.5 %.3f %.2f" $t $vref $supply $s $pd]
        }
        close $out
    }

    proc power_down_folder {name {dip 0.0}} {
        set dir [folder $name]
        foreach code {1 14 30} {
            power_down_table [file join $dir power_down_code$code.txt] $dip
        }
        return $dir
    }

    # a power-down folder with one line added to one of its files; returns the bench's exit status
    proc with_line {name file line} {
        set dir [power_down_folder $name]
        set channel [open [file join $dir $file] a]
        puts $channel $line
        close $channel
        return [lindex [run_post post_power_down.tcl $dir] 0]
    }

    test power-down-known {a known power-down gives its currents, timing and ratio} -body {
        lassign [run_post post_power_down.tcl [power_down_folder known]] status figures
        list $status \
            [expr {abs([dict get $figures idd_pd_na] - 8.0) < 0.01}] \
            [expr {abs([dict get $figures logic_pd_code14_na] - 2.5) < 0.01}] \
            [expr {abs([dict get $figures entry_current_ratio] - 1.25) < 0.001}] \
            [expr {abs([dict get $figures entry_us] - 0.2 * log(10.0)) < 0.02}] \
            [expr {abs([dict get $figures release_us] - 3.0 * log(100.0)) < 0.1}] \
            [dict get $figures release_fall_pct] \
            [expr {[dict get $figures vref_pd_mv] < 0.01}] \
            [dict get $figures s_crossings_code14]
    } -result {0 1 1 1 1 1 0.00 1 1}

    test power-down-dip {a release that dips by 10 % of the final value reads a fall near 10 %} -body {
        lassign [run_post post_power_down.tcl [power_down_folder dip 0.1]] status figures
        list $status [expr {abs([dict get $figures release_fall_pct] - 10.0) < 0.5}]
    } -result {0 1}

    test power-down-garbled {a garbled row fails the bench} -body {
        with_line garbled power_down_code14.txt "9e-5 1.2 x -2e-5 -2.5e-9 0.5 1.15 0"
    } -result 1

    test power-down-missing {a missing code fails the bench} -body {
        set dir [power_down_folder missing]
        file delete [file join $dir power_down_code30.txt]
        lindex [run_post post_power_down.tcl $dir] 0
    } -result 1

    test power-down-fallback {a transient operating point in the log fails the bench} -body {
        with_line fallback run.log "Note: Transient op started"
    } -result 1

    # forced sweeps: v(force) and i(sense) against the sweep variable
    proc sweep_table {path script {last 1.0}} {
        set out [open $path w]
        for {set i 0} {$i <= 100} {incr i} {
            set x [expr {$last * $i / 100.0}]
            set v [expr {1.2 * $x}]
            puts $out [format "%.4f %.6f %.6e" $x $v [apply [list v $script] $v]]
        }
        close $out
    }

    test loop-break-one {one crossing for hold and three for s are counted as such} -body {
        set dir [folder loop_break]
        sweep_table [file join $dir loop_break_hold.txt] {expr {5e-8 - 1e-6 * $v}}
        sweep_table [file join $dir loop_break_s.txt] {expr {sin(8.0 * $v) * 1e-6}}
        lassign [run_post post_loop_break.tcl $dir] status figures
        list $status [dict get $figures hold_crossings] [dict get $figures s_crossings]
    } -result {0 1 3}

    test loop-break-short {a sweep that stops short of vdd fails} -body {
        set dir [folder loop_break_short]
        sweep_table [file join $dir loop_break_hold.txt] {expr {5e-8 - 1e-6 * $v}} 0.5
        sweep_table [file join $dir loop_break_s.txt] {expr {5e-8 - 1e-6 * $v}}
        lindex [run_post post_loop_break.tcl $dir] 0
    } -result 1

    test loop-break-missing {a missing sweep fails} -body {
        set dir [folder loop_break_missing]
        sweep_table [file join $dir loop_break_hold.txt] {expr {5e-8 - 1e-6 * $v}}
        lindex [run_post post_loop_break.tcl $dir] 0
    } -result 1

    file delete -force $scratch
    cleanupTests
}
