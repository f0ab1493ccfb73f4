package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts dynamic.tcl]
source [file join $here .. scripts sequence.tcl]

set codes {1 14 30}
set settled {35e-6 40e-6}
set powered_down {54e-6 59e-6}
set end 85e-6

# columns of the tables: time vdd vref supply current logic current d1 s pd
proc column_table {rows index} {
    set table {}
    foreach row $rows {
        lappend table [list [lindex $row 0] [lindex $row $index]]
    }
    return $table
}

proc negated {table} {
    set result {}
    foreach row $table {
        lappend result [list [lindex $row 0] [expr {-[lindex $row 1]}]]
    }
    return $result
}

proc after_time {table start} {
    set result {}
    foreach row $table {
        if {[lindex $row 0] >= $start} {
            lappend result $row
        }
    }
    return $result
}

if {[catch {
    set dir [::measure::run_dir]
    ::measure::check_log [file join $dir run.log] "the power-down transients"
    set figures {}
    set lines {}
    foreach code $codes {
        set rows [::measure::read_rows [file join $dir power_down_code$code.txt] 8]
        set vdd [lindex $rows end 1]
        set vref [column_table $rows 2]
        set supply [negated [column_table $rows 3]]
        set logic [negated [column_table $rows 4]]
        set d1 [column_table $rows 5]
        set s [column_table $rows 6]
        set pd [column_table $rows 7]

        # pd edges at half the supply
        set rise [::measure::first_below [negated $pd] 0 [expr {-$vdd / 2.0}]]
        set fall [::measure::first_below $pd [expr {$rise + 1e-6}] [expr {$vdd / 2.0}]]

        # entry in operation
        set running [::measure::window_mean $supply {*}$settled]
        set vref_running [::measure::window_mean $vref {*}$settled]
        set entry [expr {[::measure::first_below $vref $rise [expr {0.1 * $vref_running}]] - $rise}]
        set peak [::measure::window_max $supply $rise [expr {$rise + 10e-6}]]

        # power-down state
        set idd [::measure::window_mean $supply {*}$powered_down]
        set logic_idd [::measure::window_mean $logic {*}$powered_down]
        set vref_high [::measure::window_max $vref [expr {$rise + 10e-6}] $fall]
        set vref_low [::measure::window_max [negated $vref] [expr {$rise + 10e-6}] $fall]
        set vref_down [expr {max($vref_high, $vref_low)}]

        # release at full supply
        set release [after_time $vref $fall]
        set settle [::measure::settle_time $release $fall 0.01]
        set fall_pct [dict get [::measure::excursion $release 0.1] fall_pct]
        set back [expr {abs([lindex $vref end 1] - $vref_running) * 1e3}]
        set d1_peak [::measure::window_max $d1 $fall $end]
        set d1_final [lindex $d1 end 1]
        set s_crossings [::measure::crossings [after_time $s $fall] [expr {$vdd / 2.0}]]

        dict set figures idd_pd_na code$code [expr {$idd * 1e9}]
        dict set figures vref_pd_mv code$code [expr {$vref_down * 1e3}]
        dict set figures entry_us code$code [expr {$entry * 1e6}]
        dict set figures entry_current_ratio code$code [expr {$peak / $running}]
        dict set figures release_us code$code [expr {$settle * 1e6}]
        dict set figures release_fall_pct code$code $fall_pct
        dict set figures release_final_mv code$code $back
        lappend lines [format "idd_run_code%d_ua = %.3f" $code [expr {$running * 1e6}]]
        lappend lines [format "idd_peak_code%d_ua = %.3f" $code [expr {$peak * 1e6}]]
        lappend lines [format "idd_pd_code%d_na = %.3f" $code [expr {$idd * 1e9}]]
        lappend lines [format "logic_pd_code%d_na = %.3f" $code [expr {$logic_idd * 1e9}]]
        lappend lines [format "analog_pd_code%d_na = %.3f" $code [expr {($idd - $logic_idd) * 1e9}]]
        lappend lines [format "entry_code%d_us = %.3f" $code [expr {$entry * 1e6}]]
        lappend lines [format "release_code%d_us = %.3f" $code [expr {$settle * 1e6}]]
        lappend lines [format "release_fall_code%d_pct = %.2f" $code $fall_pct]
        lappend lines [format "d1_peak_code%d_v = %.3f" $code $d1_peak]
        lappend lines [format "d1_peak_code%d_pct = %.1f" $code [expr {100.0 * $d1_peak / $d1_final}]]
        lappend lines [format "s_crossings_code%d = %d" $code $s_crossings]
    }
    set worst {}
    foreach name [dict keys $figures] {
        dict set worst $name [lindex [::measure::ranked [dict get $figures $name] $name] 0 1]
    }
} message]} {
    puts stderr "post_power_down: $message"
    exit 1
}
puts [join $lines \n]
puts [format "idd_pd_na = %.3f" [dict get $worst idd_pd_na]]
puts [format "vref_pd_mv = %.3f" [dict get $worst vref_pd_mv]]
puts [format "entry_us = %.3f" [dict get $worst entry_us]]
puts [format "entry_current_ratio = %.4f" [dict get $worst entry_current_ratio]]
puts [format "release_us = %.3f" [dict get $worst release_us]]
puts [format "release_fall_pct = %.2f" [dict get $worst release_fall_pct]]
puts [format "release_final_mv = %.3f" [dict get $worst release_final_mv]]
