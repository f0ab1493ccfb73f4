package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# loop gain table rows: frequency, real part, imaginary part of T -> frequency,
# gain in dB, phase in deg carried on past +-180 deg from one row to the next
proc ::measure::bode {table {minimum 2}} {
    set rows [rows $table 3 $minimum "loop gain table"]
    ascending $rows "loop gain table"
    set result {}
    set previous {}
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            return -code error -errorcode {MEASURE VALUE} "loop gain is zero at $frequency Hz"
        }
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend result [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $result
}

# loop gain table as for bode, with T taken as the positive return ratio (a
# stable negative-feedback loop starts near 0 deg at low frequency)
proc ::measure::phase_margin {table} {
    set points [bode $table 3]
    if {[lindex $points 0 0] <= 0} {
        return -code error -errorcode {MEASURE VALUE} "loop gain table starts at a frequency that is not positive"
    }

    lassign [lindex $points 0] first_frequency first_db first_phase
    if {$first_db <= 0.0} {
        return -code error -errorcode {MEASURE VALUE} \
            "loop gain is [format %.3g [expr {10.0 ** ($first_db / 20.0)}]] at $first_frequency Hz, below one from the start"
    }
    if {abs($first_phase) > 45.0} {
        return -code error -errorcode {MEASURE SIGN} \
            "loop gain starts at [format %.1f $first_phase] deg, so the loop is not negative feedback as measured"
    }

    # the crossover is interpolated in log frequency between the last row above 0 dB and the next
    set previous {}
    foreach point $points {
        lassign $point frequency db phase
        if {$previous ne "" && $db <= 0.0} {
            lassign $previous f0 db0 p0
            set share [expr {$db0 / ($db0 - $db)}]
            set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            set phase_at [expr {$p0 + $share * ($phase - $p0)}]
            return [dict create pm_deg [expr {180.0 + $phase_at}] ugf_hz $crossing dc_gain_db $first_db]
        }
        set previous $point
    }
    return -code error -errorcode {MEASURE VALUE} \
        "loop gain stays above one up to [lindex $points end 0] Hz, no crossover"
}

# rows: time, value; the final value is the last sample
proc ::measure::settle_time {table start tolerance} {
    set rows [rows $table 2 3 "transient table"]
    ascending $rows "transient table"
    set start [number $start "settling start"]
    set tolerance [number $tolerance "settling tolerance"]
    if {$tolerance <= 0 || $tolerance >= 1} {
        return -code error -errorcode {MEASURE VALUE} "settling tolerance $tolerance is not between 0 and 1"
    }
    set final [lindex $rows end 1]
    if {$final == 0} {
        return -code error -errorcode {MEASURE VALUE} "final value is zero, a relative band has no meaning"
    }
    if {[lindex $rows end 0] <= $start} {
        return -code error -errorcode {MEASURE SHORT} "transient table ends before the settling start $start"
    }
    set band [expr {abs($final) * $tolerance}]

    # last sample outside the band, then the crossing into it
    set last_out -1
    set index 0
    foreach row $rows {
        lassign $row time value
        if {$time >= $start && abs($value - $final) > $band} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return 0.0
    }
    lassign [lindex $rows $last_out] t0 v0
    lassign [lindex $rows [expr {$last_out + 1}]] t1 v1
    set e0 [expr {abs($v0 - $final)}]
    set e1 [expr {abs($v1 - $final)}]
    set share [expr {$e0 == $e1 ? 1.0 : ($e0 - $band) / ($e0 - $e1)}]
    set time [expr {$t0 + $share * ($t1 - $t0)}]
    return [expr {max(0.0, $time - $start)}]
}

# rows: time, value; the final value is the last sample. excursions count from the first
# sample at the start fraction of the final value (0 takes the whole record). a sample counts as
# a dip only once the output has fallen from a higher value, so a clean rise reads 0. fall is the
# largest drop below a value already reached, so a rise that falls back and rises again reads the
# depth of that fall, wherever it ends.
proc ::measure::excursion {table {start 0.9}} {
    set rows [rows $table 2 3 "transient table"]
    ascending $rows "transient table"
    set start [number $start "excursion start fraction"]
    if {$start < 0 || $start >= 1} {
        return -code error -errorcode {MEASURE VALUE} "excursion start fraction $start is not in 0 to 1"
    }
    set final [lindex $rows end 1]
    if {$final == 0} {
        return -code error -errorcode {MEASURE VALUE} "final value is zero, a relative excursion has no meaning"
    }

    set last [expr {[llength $rows] - 1}]
    set reach -1
    for {set index 0} {$index < $last} {incr index} {
        if {[lindex $rows $index 1] / $final >= $start} {
            set reach $index
            break
        }
    }
    if {$reach < 0} {
        return -code error -errorcode {MEASURE REACH} \
            "the output reaches [format %g [expr {100.0 * $start}]] % of its final value [format %.4g $final] only at the last sample"
    }

    set overshoot 0.0
    set undershoot 0.0
    set fall 0.0
    set peak [expr {[lindex $rows $reach 1] / $final}]
    foreach row [lrange $rows $reach end] {
        set ratio [expr {[lindex $row 1] / $final}]
        set overshoot [expr {max($overshoot, ($ratio - 1.0) * 100.0)}]
        if {$ratio > $peak} {
            set peak $ratio
        } elseif {$ratio < $peak} {
            set undershoot [expr {max($undershoot, (1.0 - $ratio) * 100.0)}]
            set fall [expr {max($fall, ($peak - $ratio) * 100.0)}]
        }
    }
    return [dict create overshoot_pct $overshoot undershoot_pct $undershoot fall_pct $fall \
        reach_s [lindex $rows $reach 0]]
}

package provide dynamic 1.0
