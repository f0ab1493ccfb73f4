package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots plots.tcl]

namespace eval ::characteristics {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/kulsumref.toml

    # row, parameter, conditions, source: circuit (whole reference), buffer, logic, model or flow
    variable rows {
        {function_typical "Output after trim, deviation from 600 mV" "27 C, tt, trimmed and run at 1.2 V" circuit}
        {function_corners "Output after trim, deviation from 600 mV" "27 C, every corner, trimmed and run at its own supply" circuit}
        {trim_mismatch "Output after trim, deviation from 600 mV" "27 C, tt, worst of 20 mismatch samples, each trimmed and run at 1.2 V" circuit}
        {untrimmed_spread "Untrimmed deviation from 600 mV at code 14" "27 C, 1.08 and 1.32 V, mean -3 sigma and +3 sigma of 20 mismatch samples" circuit}
        {trim_range "Trim codes to spare at either end" "27 C, 1.08 and 1.32 V, worst of 20 mismatch samples" circuit}
        {trim_step "Largest step between adjacent codes" "27 C, codes 0 to 31" circuit}
        {tc_box "Temperature coefficient, box method" "-40 to 125 C, after trim at 27 C" circuit}
        {tc_box_stretch "Temperature coefficient, box method, stretch goal" "-40 to 125 C, after trim at 27 C" circuit}
        {line_regulation "Line regulation" "1.08 to 1.32 V, worst of codes 1, 14 and 30" circuit}
        {supply_current "Supply current" "27 C, tt, settled after the supply ramp" circuit}
        {supply_current_corners "Supply current" "every corner, settled after the supply ramp" circuit}
        {startup "Start-up time to within 1 % of the final output" "from the end of a 10 us supply ramp, -40 and 125 C, 1.08 and 1.32 V, worst of codes 1, 14 and 30" circuit}
        {startup_excursion "Start-up overshoot or fall over the whole power-up" "after a 10 us supply ramp, -40 and 125 C, 1.08 and 1.32 V, worst of codes 1, 14 and 30" circuit}
        {startup_rise_once "Start-up fall after first passing 10 % of the final output" "after a 10 us supply ramp, -40 and 125 C, 1.08 and 1.32 V, worst of codes 1, 14 and 30" circuit}
        {startup_final "Output 50 us after the ramp against the operating point" "-40 and 125 C, 1.08 and 1.32 V, worst of codes 1, 14 and 30" circuit}
        {startup_level "Output at code 14 after start-up" "50 us after the supply ramp, -40 and 125 C, 1.08 and 1.32 V" circuit}
        {startup_residual "Start-up injection left in the core (d1 and d5)" "core running, -40 and 125 C" circuit}
        {power_down_current_typical "Power-down supply current" "pd high, 27 C, tt, trim logic included" circuit}
        {power_down_current_hot "Power-down supply current" "pd high, 125 C, 1.08 and 1.32 V, trim logic included" circuit}
        {power_down_vref "Output in power-down" "pd high, -40 and 125 C, 1.08 and 1.32 V" circuit}
        {power_down_entry "Time to power down, output below 10 %" "pd rising in operation, -40 and 125 C, 1.08 and 1.32 V" circuit}
        {power_down_entry_current "Peak supply current at power-down over the running current" "pd rising in operation, -40 and 125 C, 1.08 and 1.32 V" circuit}
        {power_down_release "Release time to within 1 % of the final output" "pd falling with the supply settled, -40 and 125 C, 1.08 and 1.32 V, worst of codes 1, 14 and 30" circuit}
        {power_down_release_rise_once "Release, fall after first passing 10 % of the final output" "pd falling, -40 and 125 C, 1.08 and 1.32 V, worst of codes 1, 14 and 30" circuit}
        {power_down_release_final "Output after release against its running value" "25 us after pd falls, -40 and 125 C, 1.08 and 1.32 V" circuit}
        {loop_break_hold "Zero crossings of the current into hold, forced from vss to vdd" "code 14, -40 and 125 C, 1.08 and 1.32 V" circuit}
        {loop_break_s "Zero crossings of the current into s, forced from vss to vdd" "code 14, -40 and 125 C, 1.08 and 1.32 V" circuit}
        {buffer_phase_margin "Buffer phase margin" "unity gain into 10 pF, loop broken at the inverting input, code 14" buffer}
        {ntat_loop_phase_margin "NTAT loop phase margin" "loop broken at the gate of M6, code 14" circuit}
        {ptat_loop_phase_margin "PTAT core loop phase margin" "loop broken at the gate of the follower MF, code 14" circuit}
        {output_noise "Output noise, stretch goal" "10 Hz to 100 kHz, code 14" circuit}
        {model_agreement "Model against transistors, largest difference" "-40 to 125 C at the trimmed code, tt" model}
        {model_agreement_corners "Model against transistors, largest difference" "-40 to 125 C at the trimmed code, every corner with its own fit" model}
        {logic_bench "Trim logic bench failures" "every code with trim_en high, pin patterns with trim_en low" logic}
        {logic_reset "Trim logic outputs unknown" "trim_en low, X, Z or mixed levels on the trim pins" logic}
        {flow_setup_slack "Trim logic setup slack" "routed, slow corner, 5 % derate" flow}
        {flow_hold_slack "Trim logic hold slack" "routed, fast corner, 5 % derate" flow}
        {flow_route_violations "Trim logic routing violations" "routed" flow}
    }
}

proc ::characteristics::fail {code message} {
    return -level 2 -code error -errorcode [list MEASURE $code] $message
}

# reading a run

# "slow_cold temp=-40 vdd=1.32", "tt sample 3", "tt temp=27 vdd=1.08, 3sigma of 20 samples"
proc ::characteristics::parse_where {where} {
    if {![regexp {^([a-z][a-z0-9_]*)((?: [a-z_]+=[-+0-9.eE]+[a-z]*)*)(?: sample ([0-9]+))?(?:, ([a-z0-9/]+) of ([0-9]+) samples)?$} \
            $where -> corner settings sample statistic count]} {
        fail TABLE "\"$where\" is not a corner followed by settings, a sample or a statistic"
    }
    set pairs {}
    foreach setting [regexp -all -inline {\S+} $settings] {
        lappend pairs {*}[split $setting =]
    }
    return [dict create corner $corner settings $pairs sample $sample statistic $statistic]
}

# cells simulated from an extracted layout and from a schematic, by the netlists that the run kept
proc ::characteristics::netlist_views {names} {
    set extracted {}
    set schematic {}
    foreach name [lsort $names] {
        if {[regexp {^(.+)\.schematic\.spice$} $name -> cell]} {
            lappend schematic $cell
        } elseif {[regexp {^(.+)\.spice$} $name -> cell]} {
            lappend extracted $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        fail MISSING "the run kept no cell netlist"
    }
    return [dict create extracted $extracted schematic $schematic]
}

proc ::characteristics::run_views {run} {
    set dir [file join $run netlists]
    if {![file isdirectory $dir]} {
        fail MISSING "$dir is missing, so the run does not say which cells were extracted"
    }
    return [netlist_views [lmap path [glob -nocomplain -directory $dir *.spice] {file tail $path}]]
}

# limits of every [[spec]] row of a configuration and the files that it includes
proc ::characteristics::read_limits {path} {
    variable root
    set limits {}
    set row {}
    set in_spec 0
    set in_table 0
    foreach {line_number line} [::measure::read_lines $path "configuration"] {
        if {[string index $line 0] eq "\["} {
            set limits [add_limit $limits $row $path]
            set row {}
            set in_table 1
            set in_spec [expr {$line eq {[[spec]]}}]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            continue
        }
        if {!$in_table && $key eq "include"} {
            if {![regexp {^"([^"]+)"} $value -> included]} {
                fail TABLE "$path line $line_number: include is not a quoted path"
            }
            foreach {name limit} [read_limits [file join $root $included]] {
                if {[dict exists $limits $name]} {
                    fail TABLE "$path and $included both hold the row $name"
                }
                dict set limits $name $limit
            }
            continue
        }
        if {!$in_spec} {
            continue
        }
        switch -- $key {
            name - unit {
                if {![regexp {^"([^"]*)"} $value -> text]} {
                    fail TABLE "$path line $line_number: $key is not a quoted string"
                }
                dict set row $key $text
            }
            min - max {
                regexp {^([^#]*)} $value -> number
                dict set row $key [::measure::number $number "$path line $line_number $key"]
            }
            stretch {
                dict set row stretch [expr {[string match true* $value] ? 1 : 0}]
            }
        }
    }
    return [add_limit $limits $row $path]
}

proc ::characteristics::add_limit {limits row path} {
    if {[llength $row] == 0} {
        return $limits
    }
    if {![dict exists $row name]} {
        fail TABLE "$path has a \[\[spec\]\] row without a name"
    }
    set name [dict get $row name]
    if {[dict exists $limits $name]} {
        fail TABLE "$path holds the row $name twice"
    }
    dict set limits $name [dict merge {stretch 0 unit ""} [dict remove $row name]]
    return $limits
}

# computations

# a row with only a max is worst at its highest value, one with only a min at its lowest
proc ::characteristics::worst_side {limit} {
    set has_min [dict exists $limit min]
    set has_max [dict exists $limit max]
    if {$has_max && !$has_min} {
        return high
    }
    if {$has_min && !$has_max} {
        return low
    }
    return ""
}

# entries: {where value} pairs of one row. the samples of each corner and setting are replaced
# by their worst, which keeps the where of that sample and the place of the first one
proc ::characteristics::worst_of_samples {row entries side} {
    set groups {}
    set index 0
    foreach entry $entries {
        lassign $entry where value
        set place [parse_where $where]
        incr index
        if {[dict get $place sample] eq ""} {
            dict set groups "entry $index" $entry
            continue
        }
        if {$side eq ""} {
            fail TABLE "$row has mismatch samples but neither a lone min nor a lone max, so its worst sample is not defined"
        }
        set key [list samples [dict get $place corner] [dict get $place settings] [dict get $place statistic]]
        if {![dict exists $groups $key]} {
            dict set groups $key $entry
            continue
        }
        set kept [lindex [dict get $groups $key] 1]
        if {($side eq "high" && $value > $kept) || ($side eq "low" && $value < $kept)} {
            dict set groups $key $entry
        }
    }
    return [dict values $groups]
}

# least and greatest over every entry (the first of equal values), and the values at tt
proc ::characteristics::summary {entries} {
    if {[llength $entries] == 0} {
        fail SHORT "no value to sum up"
    }
    set least [lindex $entries 0]
    set greatest [lindex $entries 0]
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        if {$value < [lindex $least 1]} {
            set least $entry
        }
        if {$value > [lindex $greatest 1]} {
            set greatest $entry
        }
        if {[dict get [parse_where $where] corner] eq "tt"} {
            lappend typical $value
        }
    }
    return [dict create min $least max $greatest typical $typical]
}

# values of one row: {where value} pairs and the unit, which must be one
proc ::characteristics::row_entries {values row} {
    set entries {}
    set units {}
    foreach value $values {
        if {[dict get $value row] eq $row} {
            lappend entries [list [dict get $value where] [dict get $value value]]
            if {[dict get $value unit] ni $units} {
                lappend units [dict get $value unit]
            }
        }
    }
    if {[llength $units] > 1} {
        fail TABLE "$row is given in [join $units { and }]"
    }
    return [list $entries [lindex $units 0]]
}

# text

proc ::characteristics::number_text {value} {
    return [format %.4g $value]
}

proc ::characteristics::where_text {where} {
    set place [parse_where $where]
    set parts [list [dict get $place corner]]
    foreach {name value} [dict get $place settings] {
        switch -- $name {
            temp {lappend parts "$value C"}
            vdd {lappend parts "$value V"}
            default {lappend parts "$name $value"}
        }
    }
    if {[dict get $place sample] ne ""} {
        lappend parts "sample [dict get $place sample]"
    }
    return [join $parts ", "]
}

proc ::characteristics::limit_text {limit} {
    set text reported
    if {[dict exists $limit min] && [dict exists $limit max]} {
        set text "[number_text [dict get $limit min]] to [number_text [dict get $limit max]]"
    } elseif {[dict exists $limit max]} {
        set text "at most [number_text [dict get $limit max]]"
    } elseif {[dict exists $limit min]} {
        set text "at least [number_text [dict get $limit min]]"
    }
    if {[dict get $limit stretch]} {
        append text ", stretch"
    }
    return $text
}

proc ::characteristics::source_text {kind views} {
    set extracted [dict get $views extracted]
    switch -- $kind {
        circuit {return [expr {[llength $extracted] > 0 ? "extracted" : "schematic"}]}
        buffer {return [expr {"buffer" in $extracted ? "extracted" : "schematic buffer"}]}
        logic {return "gate netlist"}
        default {return $kind}
    }
}

proc ::characteristics::listing {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc ::characteristics::views_text {views} {
    set extracted [dict get $views extracted]
    set schematic [dict get $views schematic]
    if {[llength $extracted] == 0} {
        return "In this run every cell was simulated from its schematic."
    }
    if {[llength $schematic] == 0} {
        return "In this run every cell was simulated from its extracted layout."
    }
    return "In this run [listing $extracted] were simulated from their extracted layouts,\
        and [listing $schematic] from [expr {[llength $schematic] > 1 ? {their schematics} : {its schematic}}]."
}

# one line of the table: parameter, conditions, min, typ, max, unit, limit, source
proc ::characteristics::line {row parameter conditions kind values limits views} {
    set limit [expr {[dict exists $limits $row] ? [dict get $limits $row] : {stretch 0 unit ""}}]
    lassign [row_entries $values $row] entries unit
    if {$unit eq ""} {
        set unit [dict get $limit unit]
    }
    set source [source_text $kind $views]
    if {[llength $entries] == 0} {
        return [list $parameter $conditions "" "not in this run" "" $unit [limit_text $limit] $source]
    }
    set figures [summary [worst_of_samples $row $entries [worst_side $limit]]]
    set cells {}
    foreach side {min max} {
        lassign [dict get $figures $side] where value
        # the logic and the flow run once, outside the corners, whatever corner the run names
        set place [expr {$kind in {logic flow} ? "one run" : [where_text $where]}]
        lappend cells "[number_text $value] ($place)"
    }
    set typical [lsort -real -unique [dict get $figures typical]]
    if {[llength $typical] == 0} {
        set typ "no tt figure"
    } elseif {[llength $typical] == 1} {
        set typ [number_text [lindex $typical 0]]
    } else {
        set typ "[number_text [lindex $typical 0]] to [number_text [lindex $typical end]]"
    }
    return [list $parameter $conditions [lindex $cells 0] $typ [lindex $cells 1] $unit [limit_text $limit] $source]
}

# every row of the list, then the configuration's rows and the run's rows that the list lacks
proc ::characteristics::lines {values limits views} {
    variable rows
    set listed {}
    set result {}
    foreach entry $rows {
        lassign $entry row parameter conditions kind
        lappend listed $row
        lappend result [line $row $parameter $conditions $kind $values $limits $views]
    }
    set others [dict keys $limits]
    foreach value $values {
        lappend others [dict get $value row]
    }
    foreach row $others {
        if {$row ni $listed} {
            lappend listed $row
            set netlist ""
            foreach value $values {
                if {[dict get $value row] eq $row} {
                    set netlist [dict get $value netlist]
                    break
                }
            }
            lappend result [line $row $row "" $netlist $values $limits $views]
        }
    }
    return $result
}

proc ::characteristics::rst {label lines views} {
    set text [list \
        ".. generated by doc/characteristics.tcl from the value table of the run \"$label\"; edit the generator and run make characteristics again" \
        "" \
        ".. list-table:: Electrical characteristics, $label" \
        "   :header-rows: 1" \
        "   :widths: 20 22 15 10 15 6 10 8" \
        ""]
    set header {Parameter Conditions Min "Typ (tt)" Max Unit Limit Source}
    foreach cells [list $header {*}$lines] {
        set bullet "   * -"
        foreach cell $cells {
            lappend text [string trimright "$bullet $cell"]
            set bullet "     -"
        }
    }
    lappend text "" [views_text $views]
    return [join $text \n]\n
}

proc ::characteristics::main {arguments} {
    variable root
    variable config
    if {[llength $arguments] != 3} {
        error "usage: tclsh doc/characteristics.tcl RUN LABEL OUTPUT"
    }
    lassign $arguments run label output
    if {[string trim $label] eq ""} {
        error "the label is empty, it must name the run that the table comes from"
    }
    set values [::plots::read_values [file join $run spec values.csv]]
    set limits [read_limits [file join $root $config]]
    set views [run_views $run]
    set text [rst $label [lines $values $limits $views] $views]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::characteristics::main $::argv} message]} {
        puts stderr "characteristics: $message"
        exit 1
    }
    puts "characteristics: [lindex $::argv 2]"
}
