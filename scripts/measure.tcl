package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. trim ladder.tcl]

namespace eval ::measure {
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # ngspice reports an operating point that it could not solve only as notes in its log
    variable trouble {
        {transient op}
        {simulation(s) aborted}
        {source stepping failed}
        {timestep too small}
        {no convergence}
        {no such}
        {unknown}
        {error}
    }
}

proc ::measure::number {value what} {
    variable decimal
    set text [string trim $value]
    if {$text eq ""} {
        return -code error -errorcode {MEASURE MISSING} "$what is missing"
    }
    if {[regexp -nocase {^[-+]?(inf|infinity|nan)$} $text]} {
        return -code error -errorcode {MEASURE FINITE} "$what \"$value\" is not finite"
    }
    if {![regexp $decimal $text]} {
        return -code error -errorcode {MEASURE NUMBER} "$what \"$value\" is not a number"
    }
    set x [expr {double($text)}]
    if {abs($x) == Inf} {
        return -code error -errorcode {MEASURE FINITE} "$what \"$value\" is not finite"
    }
    return $x
}

# the folder of the signoff run that a post script reads
proc ::measure::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        return -code error -errorcode {MEASURE MISSING} "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc ::measure::rows {table columns minimum what} {
    if {[catch {llength $table} count]} {
        return -code error -errorcode {MEASURE TABLE} "$what is not a list of rows"
    }
    if {$count < $minimum} {
        return -code error -errorcode {MEASURE SHORT} \
            "$what has $count rows, at least $minimum are needed"
    }
    set result {}
    set index 0
    foreach row $table {
        if {[catch {llength $row} width] || $width != $columns} {
            return -code error -errorcode {MEASURE TABLE} \
                "$what row $index \"$row\" does not have $columns columns"
        }
        set numbers {}
        foreach cell $row {
            lappend numbers [number $cell "$what row $index"]
        }
        lappend result $numbers
        incr index
    }
    return $result
}

proc ::measure::ascending {rows what} {
    set previous {}
    foreach row $rows {
        set x [lindex $row 0]
        if {$previous ne ""} {
            if {$x == $previous} {
                return -code error -errorcode {MEASURE ORDER} "$what has the point $x twice"
            }
            if {$x < $previous} {
                return -code error -errorcode {MEASURE ORDER} \
                    "$what is not sorted ($x follows $previous)"
            }
        }
        set previous $x
    }
}

proc ::measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

proc ::measure::mean {values} {
    return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ::measure::tc_ppm {table} {
    set rows [rows $table 2 2 "temperature table"]
    ascending $rows "temperature table"
    set temps [column $rows 0]
    set volts [column $rows 1]
    set average [mean $volts]
    if {$average <= 0} {
        return -code error -errorcode {MEASURE VALUE} \
            "temperature table has a mean output of $average, which is not positive"
    }
    set vspan [expr {[::tcl::mathfunc::max {*}$volts] - [::tcl::mathfunc::min {*}$volts]}]
    set tspan [expr {[lindex $temps end] - [lindex $temps 0]}]
    return [expr {$vspan / ($average * $tspan) * 1e6}]
}

# code table rows: code, output. signed step from the previous code, in % of the
# previous output, at every code but the first
proc ::measure::steps_pct {table} {
    set rows [rows $table 2 2 "code table"]
    set result {}
    set previous {}
    foreach row $rows {
        lassign $row code volts
        if {$code != round($code)} {
            return -code error -errorcode {MEASURE VALUE} "code table has the code $code, not an integer"
        }
        if {$previous ne ""} {
            lassign $previous last_code last_volts
            if {$code != $last_code + 1} {
                return -code error -errorcode {MEASURE ORDER} \
                    "code table jumps from code $last_code to $code"
            }
            if {$last_volts <= 0} {
                return -code error -errorcode {MEASURE VALUE} \
                    "code table has $last_volts at code $last_code, which is not positive"
            }
            lappend result [list [expr {int($code)}] [expr {($volts - $last_volts) / $last_volts * 100.0}]]
        }
        set previous $row
    }
    return $result
}

# largest step of either sign
proc ::measure::step_max_pct {table} {
    set largest {}
    foreach step [steps_pct $table] {
        set size [expr {abs([lindex $step 1])}]
        if {$largest eq "" || $size > $largest} {
            set largest $size
        }
    }
    return $largest
}

proc ::measure::line_mv_per_v {table} {
    set rows [rows $table 2 2 "supply table"]
    ascending $rows "supply table"
    set supplies [column $rows 0]
    set outputs [column $rows 1]
    set span [expr {[lindex $supplies end] - [lindex $supplies 0]}]
    set swing [expr {[::tcl::mathfunc::max {*}$outputs] - [::tcl::mathfunc::min {*}$outputs]}]
    return [expr {$swing / $span}]
}

proc ::measure::trimmed_error_pct {vref_mv} {
    set v [number $vref_mv "trimmed output"]
    return [expr {abs($v - $::ladder::target_mv) / $::ladder::target_mv * 100.0}]
}

proc ::measure::untrimmed_pct {vref_mv} {
    set v [number $vref_mv "untrimmed output"]
    return [expr {($v - $::ladder::target_mv) / $::ladder::target_mv * 100.0}]
}

proc ::measure::headroom_codes {code} {
    set k [number $code "trim code"]
    set last [expr {$::ladder::codes - 1}]
    if {$k != round($k) || $k < 0 || $k > $last} {
        return -code error -errorcode {MEASURE VALUE} "trim code \"$code\" is not an integer from 0 to $last"
    }
    set k [expr {int(round($k))}]
    return [expr {min($k, $last - $k)}]
}

proc ::measure::column_min {table index} {
    if {![string is integer -strict $index] || $index < 0} {
        return -code error -errorcode {MEASURE VALUE} "column \"$index\" is not a column number"
    }
    if {[catch {llength $table} count] || $count < 1} {
        return -code error -errorcode {MEASURE SHORT} "table for the minimum of column $index is empty"
    }
    set values {}
    set row_index 0
    foreach row $table {
        if {[catch {llength $row} width] || $width <= $index} {
            return -code error -errorcode {MEASURE TABLE} "row $row_index \"$row\" has no column $index"
        }
        lappend values [number [lindex $row $index] "row $row_index column $index"]
        incr row_index
    }
    return [::tcl::mathfunc::min {*}$values]
}

proc ::measure::read_text {path what} {
    if {![file readable $path]} {
        return -code error -errorcode {MEASURE MISSING} "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# line number and text of every line that is neither blank nor a comment
proc ::measure::read_lines {path what} {
    set lines {}
    set line_number 0
    foreach line [split [read_text $path $what] \n] {
        incr line_number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line_number $line
        }
    }
    return $lines
}

proc ::measure::read_rows {path columns} {
    set table {}
    foreach {line_number line} [read_lines $path "table file"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            return -code error -errorcode {MEASURE TABLE} \
                "$path line $line_number has [llength $fields] fields, $columns expected"
        }
        lappend table $fields
    }
    return [rows $table $columns 1 $path]
}

proc ::measure::solver_trouble {text} {
    variable trouble
    set found {}
    foreach line [split $text \n] {
        set lower [string tolower $line]
        foreach pattern $trouble {
            if {[string first $pattern $lower] >= 0} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# a deck's run.log must exist and show no solver trouble
proc ::measure::check_log {path what} {
    set trouble [solver_trouble [read_text $path "the log"]]
    if {[llength $trouble] > 0} {
        return -code error -errorcode {MEASURE SOLVER} "ngspice did not solve every point of $what\n[join $trouble \n]"
    }
}

# "name = value" lines of an ngspice log, each wanted name exactly once
proc ::measure::log_figures {text names what} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $result $name]} {
                return -code error -errorcode {MEASURE TABLE} "$what prints $name twice"
            }
            dict set result $name [number $value "$name in $what"]
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            return -code error -errorcode {MEASURE MISSING} "$what prints no $name"
        }
    }
    return $result
}

# rms thermal noise of a resistor over a band, sqrt(4 k T R B), in uV
proc ::measure::thermal_noise_uv {ohm celsius low_hz high_hz} {
    set ohm [number $ohm "resistance"]
    set kelvin [expr {[number $celsius "temperature"] + 273.15}]
    if {$ohm <= 0 || $kelvin <= 0 || $high_hz <= $low_hz} {
        return -code error -errorcode {MEASURE VALUE} "no thermal noise for $ohm Ohm at $kelvin K from $low_hz to $high_hz Hz"
    }
    return [expr {sqrt(4.0 * 1.380649e-23 * $kelvin * $ohm * ($high_hz - $low_hz)) * 1e6}]
}

# name value ... -> {name value} pairs, largest first, equal values in name order
proc ::measure::ranked {figures what} {
    if {[catch {llength $figures} count] || $count % 2 != 0} {
        return -code error -errorcode {MEASURE TABLE} "$what is not a list of names and values"
    }
    if {$count == 0} {
        return -code error -errorcode {MEASURE SHORT} "$what is empty"
    }
    set pairs {}
    set names {}
    foreach {name value} $figures {
        if {[dict exists $names $name]} {
            return -code error -errorcode {MEASURE TABLE} "$what names $name twice"
        }
        dict set names $name 1
        lappend pairs [list $name [number $value "$what $name"]]
    }
    return [lsort -real -decreasing -index 1 [lsort -dictionary -index 0 $pairs]]
}

# the noise2 plot as written by "print all": onoise_total and onoise_total_<source> lines
proc ::measure::read_noise {path} {
    set sources {}
    foreach {line_number line} [read_lines $path "noise summary"] {
        if {![regexp {^(\S.*?)\s+=\s+(\S+)$} $line -> name value]} {
            return -code error -errorcode {MEASURE TABLE} "$path line $line_number is not \"name = value\""
        }
        if {[string match inoise_* $name]} {
            continue
        }
        set value [number $value "$path line $line_number"]
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[string match onoise_total_* $name]} {
            lappend sources [list [string range $name 13 end] $value]
        } else {
            return -code error -errorcode {MEASURE TABLE} "$path line $line_number holds $name, not an output noise"
        }
    }
    if {![info exists total]} {
        return -code error -errorcode {MEASURE MISSING} "noise summary $path has no onoise_total"
    }
    if {[llength $sources] == 0} {
        return -code error -errorcode {MEASURE SHORT} "noise summary $path lists no device"
    }
    return [dict create total $total sources $sources]
}

# schematic device of a flattened ngspice name: the type letter goes, an OSDI device (n) loses
# the kit's inner instance, and the members of an instance array are taken together
proc ::measure::device_name {name} {
    set parts [split $name .]
    if {[llength $parts] > 1 && [string length [lindex $parts 0]] == 1} {
        set letter [string tolower [lindex $parts 0]]
        set parts [lrange $parts 1 end]
        if {$letter eq "n" && [llength $parts] > 1} {
            set parts [lrange $parts 0 end-1]
        }
    }
    return [regsub -all {\[[0-9]+\]} [join $parts .] {[*]}]
}

# integrated output noise of each device from its own sources. ngspice 45 fills the total of
# an OSDI device with another vector's value, so its own total line is never used. the
# sources must add up to ngspice's total, which also catches a total taken for a source.
proc ::measure::noise_by_device {sources total} {
    # PSP lists two sources under the name flicker, so a name may come twice
    set names {}
    foreach source $sources {
        dict set names [lindex $source 0] {}
    }

    # a source belongs to the longest listed name that it extends by "_"
    set owners {}
    set owner_of {}
    dict for {name -} $names {
        set owner $name
        foreach index [lreverse [lsearch -all [split $name ""] _]] {
            set prefix [string range $name 0 [expr {$index - 1}]]
            if {[dict exists $names $prefix]} {
                set owner $prefix
                dict set owners $prefix 1
                break
            }
        }
        dict set owner_of $name $owner
    }

    set power {}
    set sum 0.0
    foreach source $sources {
        lassign $source name value
        if {[dict exists $owners $name]} {
            continue
        }
        set device [device_name [dict get $owner_of $name]]
        if {![dict exists $power $device]} {
            dict set power $device 0.0
        }
        dict set power $device [expr {[dict get $power $device] + $value * $value}]
        set sum [expr {$sum + $value * $value}]
    }
    if {$total <= 0 || abs(sqrt($sum) / $total - 1.0) > 0.01} {
        return -code error -errorcode {MEASURE VALUE} \
            [format "device sources add up to %.4g V, ngspice's total is %.4g V" [expr {sqrt($sum)}] $total]
    }
    set result {}
    dict for {device value} $power {
        lappend result $device [expr {sqrt($value)}]
    }
    return $result
}

package provide measure 1.0
