package require Tcl 8.6
package require csv

source [file join [file dirname [file normalize [info script]]] .. .. scripts dynamic.tcl]

namespace eval ::plots {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt slow_cold fast_hot slow_hot_fastres fast_hot_lowsupply_slowres}
}

# table readers

proc ::plots::table {path columns minimum} {
    set rows [::measure::read_rows $path $columns]
    if {[llength $rows] < $minimum} {
        return -code error -errorcode {MEASURE SHORT} \
            "$path has [llength $rows] rows, at least $minimum are needed"
    }
    ::measure::ascending $rows $path
    return $rows
}

# curves drawn together must start and end at the same point, so that a cut-off table shows up
proc ::plots::same_span {tables} {
    lassign [lindex $tables 0] first_path first_rows
    set start [lindex $first_rows 0 0]
    set end [lindex $first_rows end 0]
    set tolerance [expr {abs($end - $start) * 1e-6}]
    foreach pair [lrange $tables 1 end] {
        lassign $pair path rows
        if {abs([lindex $rows 0 0] - $start) > $tolerance || abs([lindex $rows end 0] - $end) > $tolerance} {
            return -code error -errorcode {MEASURE SPAN} \
                "$path runs from [lindex $rows 0 0] to [lindex $rows end 0], $first_path from $start to $end"
        }
    }
}

# one point, as the trim bench writes it: supply and output in V
proc ::plots::single_mv {path} {
    set rows [::measure::read_rows $path 2]
    if {[llength $rows] != 1} {
        return -code error -errorcode {MEASURE TABLE} "$path holds [llength $rows] points, 1 expected"
    }
    return [expr {[lindex $rows 0 1] * 1000.0}]
}

# "name = value" lines of a bench's report; other lines are notes and are passed over
proc ::plots::figure {path name} {
    if {![file readable $path]} {
        return -code error -errorcode {MEASURE MISSING} "report $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s+=\s+(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        return -code error -errorcode {MEASURE MISSING} "report $path has no $name"
    }
    if {[llength $found] > 1} {
        return -code error -errorcode {MEASURE TABLE} "report $path gives $name [llength $found] times"
    }
    return [::measure::number [lindex $found 0] "$name in $path"]
}

proc ::plots::read_values {path} {
    if {![file readable $path]} {
        return -code error -errorcode {MEASURE MISSING} "value table $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header {row where value unit netlist}
    if {[::csv::split [lindex $lines 0]] ne $header} {
        return -code error -errorcode {MEASURE TABLE} "$path does not start with the header [join $header ,]"
    }
    set result {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[catch {::csv::split $line} fields] || [llength $fields] != [llength $header]} {
            return -code error -errorcode {MEASURE TABLE} "$path line $line_number does not have [llength $header] fields"
        }
        set row {}
        foreach name $header field $fields {
            dict set row $name $field
        }
        dict set row value [::measure::number [dict get $row value] "$path line $line_number value"]
        lappend result $row
    }
    return $result
}

# the run folder of every entry that the value table lists under a row, as {corner folder}:
# "tt temp=-40 vdd=1.08" is in tt_temp_-40_vdd_1.08, "tt sample 3" in tt_sample_3
proc ::plots::folders {values row what} {
    set result {}
    foreach entry $values {
        if {[dict get $entry row] ne $row} {
            continue
        }
        set where [dict get $entry where]
        if {![regexp {^([a-z0-9_]+)((?: [a-z]+=[-+0-9.eE]+)*)(?: sample ([0-9]+))?$} $where -> corner settings sample]} {
            return -code error -errorcode {MEASURE TABLE} "$what lists $row at \"$where\", which names no run folder"
        }
        set folder $corner
        foreach setting [regexp -all -inline {\S+} $settings] {
            lassign [split $setting =] name value
            append folder _${name}_$value
        }
        if {$sample ne ""} {
            append folder _sample_$sample
        }
        lappend result [list $corner $folder]
    }
    if {[llength $result] == 0} {
        return -code error -errorcode {MEASURE MISSING} "$what has no $row row"
    }
    return $result
}

# computations

# output change from the point nearest the middle of the supply sweep, in mV
proc ::plots::relative_mv {rows} {
    set middle [expr {([lindex $rows 0 0] + [lindex $rows end 0]) / 2.0}]
    set reference [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row 0] - $middle) < abs([lindex $reference 0] - $middle)} {
            set reference $row
        }
    }
    lassign $reference supply volts
    set changes [lmap row $rows {list [lindex $row 0] [expr {([lindex $row 1] - $volts) * 1000.0}]}]
    return [dict create supply $supply mv [expr {$volts * 1000.0}] rows $changes]
}

# groups: {name values} pairs. bins are width wide with edges at whole multiples of width, and
# a row holds the bin centre and the counts stacked up group by group, so the last column is
# the total. every bin from the lowest to the highest filled one is listed.
proc ::plots::stacked_histogram {groups width} {
    set width [::measure::number $width "bin width"]
    if {$width <= 0} {
        return -code error -errorcode {MEASURE VALUE} "bin width $width is not positive"
    }
    if {[llength $groups] == 0} {
        return -code error -errorcode {MEASURE SHORT} "histogram has no group"
    }
    set counts {}
    set bins {}
    set group_index 0
    foreach group $groups {
        lassign $group name values
        if {[llength $values] == 0} {
            return -code error -errorcode {MEASURE SHORT} "histogram group $name is empty"
        }
        foreach value $values {
            set bin [expr {int(floor([::measure::number $value "histogram group $name"] / $width))}]
            dict incr counts "$bin $group_index"
            lappend bins $bin
        }
        incr group_index
    }
    set rows {}
    for {set bin [::tcl::mathfunc::min {*}$bins]} {$bin <= [::tcl::mathfunc::max {*}$bins]} {incr bin} {
        set row [list [expr {($bin + 0.5) * $width}]]
        set total 0
        for {set index 0} {$index < $group_index} {incr index} {
            if {[dict exists $counts "$bin $index"]} {
                incr total [dict get $counts "$bin $index"]
            }
            lappend row $total
        }
        lappend rows $row
    }
    return $rows
}

proc ::plots::greatest {figures what} {
    return [lindex [::measure::ranked $figures $what] 0]
}

# equal values go to the name that sorts first, as in greatest
proc ::plots::least {figures what} {
    set ranked [::measure::ranked $figures $what]
    set lowest [lindex $ranked end 1]
    foreach pair $ranked {
        if {[lindex $pair 1] == $lowest} {
            return $pair
        }
    }
}

# signed deviation from 600 mV of every mismatch sample, untrimmed and trimmed, by corner.
# untrimmed_pct serves the trimmed output as well, because trimmed_error_pct drops the sign.
proc ::plots::trim_samples {run} {
    variable corners
    set spec [file join $run spec]
    set values_path [file join $spec values.csv]
    set folders [folders [read_values $values_path] trim_range $values_path]
    set untrimmed {}
    set trimmed {}
    foreach pair $folders {
        lassign $pair corner folder
        if {$corner ni $corners} {
            return -code error -errorcode {MEASURE TABLE} "$values_path lists a sample at the corner $corner, which is not drawn"
        }
        set dir [file join $spec trim $folder]
        dict lappend untrimmed $corner [::measure::untrimmed_pct [single_mv [file join $dir trim_default.txt]]]
        dict lappend trimmed $corner [::measure::untrimmed_pct [single_mv [file join $dir trim_chosen.txt]]]
    }
    set groups {}
    foreach corner $corners {
        if {![dict exists $untrimmed $corner]} {
            return -code error -errorcode {MEASURE MISSING} "$values_path lists no sample at $corner"
        }
        lappend groups $corner
    }
    return [dict create corners $groups untrimmed $untrimmed trimmed $trimmed]
}

# a plot generator's prepare step for a histogram of the samples: which is untrimmed or
# trimmed, and the bins are bin_pct wide. writes bins.txt for the gnuplot script
proc ::plots::sample_histogram {run dir which bin_pct} {
    set samples [trim_samples $run]
    set corners [dict get $samples corners]
    set groups [lmap corner $corners {list $corner [dict get $samples $which $corner]}]
    write_rows [file join $dir bins.txt] [stacked_histogram $groups $bin_pct]
    set count [::tcl::mathop::+ {*}[lmap group $groups {llength [lindex $group 1]}]]
    return [dict create values [dict create bin $bin_pct count $count] arrays [dict create corners $corners]]
}

# output

proc ::plots::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.10g $value}] " "]
    }
    close $channel
}

proc ::plots::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n { }} $text]\""
}

proc ::plots::gnuplot_value {value} {
    if {[string is double -strict $value]} {
        return $value
    }
    return [quoted $value]
}

# settings: "values" and "arrays", each a dict of gnuplot variable names
proc ::plots::draw {name dir png label settings} {
    variable here
    if {[auto_execok gnuplot] eq ""} {
        return -code error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set lines [list "data = [quoted $dir]" "output = [quoted $dir/$name.png]" \
        "label = [quoted $label]" "generator = [quoted doc/plots/$name.tcl]" "scripts = [quoted $here]"]
    if {[dict exists $settings values]} {
        dict for {variable value} [dict get $settings values] {
            lappend lines "$variable = [gnuplot_value $value]"
        }
    }
    if {[dict exists $settings arrays]} {
        dict for {variable items} [dict get $settings arrays] {
            set items [lmap item $items {gnuplot_value $item}]
            lappend lines "array $variable\[[llength $items]\] = \[[join $items ", "]\]"
        }
    }
    set settings_path [file join $dir settings.gp]
    set channel [open $settings_path w]
    puts $channel [join $lines \n]
    close $channel

    # gnuplot passes over a bad data file with a warning only, so anything on stderr fails
    file delete [file join $dir $name.png]
    exec gnuplot $settings_path [file join $here common.gp] [file join $here $name.gp]
    if {![file exists [file join $dir $name.png]] || [file size [file join $dir $name.png]] == 0} {
        return -code error "gnuplot wrote no [file join $dir $name.png]"
    }
    file copy -force [file join $dir $name.png] $png
}

# tclsh doc/plots/NAME.tcl RUN PNG, with the run's label in PLOT_LABEL
proc ::plots::main {script prepare} {
    set name [file rootname [file tail $script]]
    if {[catch {
        if {[llength $::argv] != 2} {
            error "usage: tclsh doc/plots/$name.tcl RUN PNG"
        }
        lassign $::argv run png
        if {![info exists ::env(PLOT_LABEL)] || [string trim $::env(PLOT_LABEL)] eq ""} {
            error "PLOT_LABEL is empty, it must name the run that the plot comes from"
        }
        if {![file isdirectory $run]} {
            error "$run is not a folder"
        }
        set dir [file join build plots $name]
        file delete -force $dir
        file mkdir $dir
        set settings [$prepare $run $dir]
        draw $name $dir $png $::env(PLOT_LABEL) $settings
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
    puts "$name: $png"
}

package provide plots 1.0
