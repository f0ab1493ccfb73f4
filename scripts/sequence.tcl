package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# rows: time, value; time average over t0 to t1 by the trapezoid rule, the ends interpolated
proc ::measure::window_mean {table t0 t1} {
    set rows [rows $table 2 2 "transient table"]
    ascending $rows "transient table"
    set t0 [number $t0 "window start"]
    set t1 [number $t1 "window end"]
    if {$t1 <= $t0} {
        return -code error -errorcode {MEASURE VALUE} "window $t0 to $t1 is empty"
    }
    if {[lindex $rows 0 0] > $t0 || [lindex $rows end 0] < $t1} {
        return -code error -errorcode {MEASURE SHORT} "transient table does not cover $t0 to $t1"
    }
    set area 0.0
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            lassign $previous ta va
            lassign $row tb vb
            set start [expr {max($ta, $t0)}]
            set end [expr {min($tb, $t1)}]
            if {$end > $start} {
                set slope [expr {($vb - $va) / ($tb - $ta)}]
                set v_start [expr {$va + $slope * ($start - $ta)}]
                set v_end [expr {$va + $slope * ($end - $ta)}]
                set area [expr {$area + 0.5 * ($v_start + $v_end) * ($end - $start)}]
            }
        }
        set previous $row
    }
    return [expr {$area / ($t1 - $t0)}]
}

# rows: x, y; how often y crosses level. a sample exactly on the level takes the side of the
# sample before it, so touching the level without passing it does not count
proc ::measure::crossings {table level} {
    set rows [rows $table 2 2 "sweep table"]
    ascending $rows "sweep table"
    set level [number $level "crossing level"]
    set count 0
    set side 0
    foreach row $rows {
        set difference [expr {[lindex $row 1] - $level}]
        set now [expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}]
        if {$now == 0} {
            continue
        }
        if {$side != 0 && $now != $side} {
            incr count
        }
        set side $now
    }
    if {$side == 0} {
        return -code error -errorcode {MEASURE VALUE} "every sample of the sweep table lies on the level $level"
    }
    return $count
}

# rows: time, value; the first time after start at which the value lies below level,
# interpolated between samples
proc ::measure::first_below {table start level} {
    set rows [rows $table 2 2 "transient table"]
    ascending $rows "transient table"
    set start [number $start "start"]
    set level [number $level "level"]
    set previous {}
    foreach row $rows {
        lassign $row time value
        if {$time >= $start && $value < $level} {
            if {$previous eq "" || [lindex $previous 0] < $start} {
                return $time
            }
            lassign $previous t0 v0
            return [expr {$t0 + ($v0 - $level) / ($v0 - $value) * ($time - $t0)}]
        }
        set previous $row
    }
    return -code error -errorcode {MEASURE REACH} "the value stays at or above $level after $start"
}

# rows: time, value; the largest value from t0 to t1
proc ::measure::window_max {table t0 t1} {
    set rows [rows $table 2 2 "transient table"]
    ascending $rows "transient table"
    set peak {}
    foreach row $rows {
        lassign $row time value
        if {$time >= $t0 && $time <= $t1 && ($peak eq "" || $value > $peak)} {
            set peak $value
        }
    }
    if {$peak eq ""} {
        return -code error -errorcode {MEASURE SHORT} "transient table has no sample from $t0 to $t1"
    }
    return $peak
}

package provide sequence 1.0
