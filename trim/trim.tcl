package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] ladder.tcl]

namespace eval ::trim {
    variable lowest_mv 300.0
    variable highest_mv 900.0
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::trim::measurement {value} {
    variable lowest_mv
    variable highest_mv
    variable decimal
    set text [string trim $value]
    if {$text eq ""} {
        return -code error -errorcode {TRIM MISSING} "trim: the measurement at code $::ladder::default_code is missing"
    }
    if {[regexp -nocase {^[-+]?(inf|infinity|nan)$} $text]} {
        return -code error -errorcode {TRIM FINITE} "trim: the measurement \"$value\" is not finite"
    }
    if {![regexp $decimal $text]} {
        return -code error -errorcode {TRIM NUMBER} "trim: the measurement \"$value\" is not a number of mV"
    }
    set mv [expr {double($text)}]
    if {abs($mv) == Inf} {
        return -code error -errorcode {TRIM FINITE} "trim: the measurement \"$value\" is not finite"
    }
    if {$mv < $lowest_mv || $mv > $highest_mv} {
        return -code error -errorcode {TRIM RANGE} \
            "trim: the measurement \"$value\" lies outside $lowest_mv to $highest_mv mV"
    }
    return $mv
}

proc ::trim::scaled {mv code} {
    return [expr {$mv * [::ladder::ratio $code]}]
}

proc ::trim::predict {measured_mv code} {
    return [scaled [measurement $measured_mv] $code]
}

# unchecked, for reporting the nearest code of a reading that the procedure refused
proc ::trim::scaled_table {mv} {
    set table {}
    for {set code 0} {$code < $::ladder::codes} {incr code} {
        lappend table $code [scaled $mv $code]
    }
    return $table
}

proc ::trim::prediction {measured_mv} {
    return [scaled_table [measurement $measured_mv]]
}

# candidates are compared as (distance, code) pairs, so their order does not matter and an
# exact tie goes to the lower code
proc ::trim::nearest {table} {
    variable decimal
    if {[catch {dict size $table} size] || $size == 0} {
        return -code error -errorcode {TRIM TABLE} "trim: the candidate table \"$table\" is empty or garbled"
    }
    if {$size * 2 != [llength $table]} {
        return -code error -errorcode {TRIM TABLE} "trim: the candidate table lists a code twice"
    }
    set last [expr {$::ladder::codes - 1}]
    set best {}
    dict for {code mv} $table {
        if {![string is integer -strict $code] || $code < 0 || $code > $last} {
            return -code error -errorcode {TRIM TABLE} "trim: candidate code \"$code\" is not from 0 to $last"
        }
        if {![regexp $decimal [string trim $mv]] || abs(double([string trim $mv])) == Inf} {
            return -code error -errorcode {TRIM TABLE} "trim: candidate output \"$mv\" at code $code is not a number"
        }
        set distance [expr {abs($mv - $::ladder::target_mv)}]
        if {$best eq "" || $distance < [lindex $best 0] ||
                ($distance == [lindex $best 0] && $code < [lindex $best 1])} {
            set best [list $distance [expr {int($code)}] $mv]
        }
    }
    lassign $best distance code mv
    return [dict create code $code predicted_mv $mv \
        error_pct [expr {$distance / $::ladder::target_mv * 100.0}]]
}

proc ::trim::choose {measured_mv} {
    set mv [measurement $measured_mv]
    set result [nearest [prediction $mv]]
    set code [dict get $result code]
    set last [expr {$::ladder::codes - 1}]
    if {$code == 0 || $code == $last} {
        return -code error -errorcode {TRIM END} \
            "trim: the measurement $measured_mv mV needs code $code, at the end of the range"
    }
    if {[dict get $result error_pct] > $::ladder::limit_pct} {
        return -code error -errorcode {TRIM LIMIT} \
            "trim: no code from 1 to [expr {$last - 1}] brings $measured_mv mV within $::ladder::limit_pct %"
    }
    return $result
}

package provide trim 1.0

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} {
        puts stderr "usage: tclsh trim/trim.tcl MEASURED_MV"
        exit 2
    }
    if {[catch {::trim::choose [lindex $::argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    puts "code = [dict get $result code]"
    puts [format "predicted_mv = %.3f" [dict get $result predicted_mv]]
    puts [format "error_pct = %.4f" [dict get $result error_pct]]
}
