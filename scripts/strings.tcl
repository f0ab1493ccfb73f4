package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::strings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# SPICE number with an engineering suffix, in um for a length
proc ::strings::length_um {text what} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[munpfk]?)$} $text - mantissa suffix]} {
        return -code error -errorcode {MEASURE NUMBER} "$what \"$text\" is not a length"
    }
    set mantissa [::measure::number $mantissa $what]
    set scale [dict get {"" 1e6 m 1e3 u 1.0 n 1e-3 p 1e-6 f 1e-9 k 1e9 meg 1e12} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# the devices of one subckt (or of the whole file where it has none): name, nodes, model, l
proc ::strings::devices {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    set ports {}
    set result {}
    set subckts 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            incr subckts
            set ports [lrange $words 2 end]
        } elseif {[string index $first 0] eq "x"} {
            set plain [lsearch -all -inline -not $words *=*]
            set length ""
            foreach word $words {
                if {[regexp -nocase {^l=(.*)$} $word - value]} {
                    set length [length_um $value "length of [lindex $words 0]"]
                }
            }
            lappend result [list [lindex $words 0] [lrange $plain 1 end-1] [string tolower [lindex $plain end]] $length]
        }
    }
    if {$subckts > 1} {
        return -code error -errorcode {MEASURE TABLE} "the netlist holds $subckts subcircuits, 1 expected"
    }
    if {[llength $result] == 0} {
        return -code error -errorcode {MEASURE SHORT} "the netlist holds no device"
    }
    return [list $ports $result]
}

# series strings of rppd units: units joined through nodes that touch exactly two unit ends and
# nothing else. a unit whose ends are on one net (a dummy, or a unit shorted) belongs to no
# string and is counted apart. returns the strings, each a sorted list of unit lengths in um,
# sorted, and the count of units with both ends on one net
proc ::strings::strings {text} {
    lassign [devices $text] ports devices
    set degree [dict create]
    foreach port $ports {
        dict set degree $port 99
    }
    set units {}
    set shorted 0
    foreach device $devices {
        lassign $device name nodes model length
        if {$model eq "rppd"} {
            if {[llength $nodes] < 2 || $length eq ""} {
                return -code error -errorcode {MEASURE TABLE} "rppd $name has no two ends or no length"
            }
            lassign $nodes a b
            if {$a eq $b} {
                incr shorted
                continue
            }
            lappend units [list $a $b $length]
            dict incr degree $a
            dict incr degree $b
        } else {
            foreach node $nodes {
                dict incr degree $node 99
            }
        }
    }

    # walk each string from the units that touch a node of degree other than 2
    set at [dict create]
    set index 0
    foreach unit $units {
        lassign $unit a b
        dict lappend at $a $index
        dict lappend at $b $index
        incr index
    }
    set used [lrepeat [llength $units] 0]
    set result {}
    foreach pass {ends loops} {
        for {set start 0} {$start < [llength $units]} {incr start} {
            if {[lindex $used $start]} {
                continue
            }
            lassign [lindex $units $start] a b
            if {$pass eq "ends" && [dict get $degree $a] == 2 && [dict get $degree $b] == 2} {
                continue
            }
            set node [expr {[dict get $degree $a] == 2 ? $b : $a}]
            set lengths {}
            set current $start
            while {1} {
                lset used $current 1
                lassign [lindex $units $current] a b length
                lappend lengths $length
                set node [expr {$node eq $a ? $b : $a}]
                if {[dict get $degree $node] != 2} {
                    break
                }
                set next [lsearch -all -inline -not [dict get $at $node] $current]
                if {[llength $next] != 1 || [lindex $used $next]} {
                    break
                }
                set current $next
            }
            lappend result [lsort -real $lengths]
        }
    }
    return [list [lsort -command ::strings::by_count $result] $shorted]
}

proc ::strings::by_count {a b} {
    if {[llength $a] != [llength $b]} {
        return [expr {[llength $a] < [llength $b] ? -1 : 1}]
    }
    return [string compare [join $a] [join $b]]
}

# strings of the schematic against the layout: every string with the same units, exactly, to 1 nm
proc ::strings::compare {schematic layout} {
    set wanted [lmap string $schematic {lmap l $string {format %.3f $l}}]
    set drawn [lmap string $layout {lmap l $string {format %.3f $l}}]
    set missing {}
    foreach string $wanted {
        set index [lsearch -exact $drawn $string]
        if {$index < 0} {
            lappend missing $string
        } else {
            set drawn [lreplace $drawn $index $index]
        }
    }
    return [list $missing $drawn]
}

# a series string in words: how many units of each length
proc ::strings::describe {string} {
    set counts [dict create]
    foreach length $string {
        dict incr counts [format %g $length]
    }
    set parts [lmap {length count} $counts {expr {"$count x $length um"}}]
    if {[llength $parts] == 1} {
        return [lindex $parts 0]
    }
    return "[llength $string] units: [join $parts {, }]"
}

# Magic's own extraction of a block's GDS, flattened first so that the kit's rppd is recognised
proc ::strings::extract {gds cell dir} {
    variable root
    file mkdir $dir
    set flat [file join $dir $cell.flat.gds]
    set netlist [file join $dir $cell.spice]
    file delete $flat $netlist
    exec klayout -zz -rd source=$gds -rd target=$flat -r [file join $root scripts gds_flat.py] 2>@1
    set script [file join $dir $cell.extract.tcl]
    set channel [open $script w]
    puts $channel [join [list "drc off" "gds read $flat" "load $cell" "select top cell" \
        "extract path $dir" "extract all" "ext2spice hierarchy off" "ext2spice format ngspice" \
        "ext2spice cthresh infinite" "ext2spice -p $dir -o $netlist $cell" "quit -noprompt"] \n]
    close $channel
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > [file join $dir $cell.extract.log] 2>@1
    if {![file exists $netlist]} {
        return -code error -errorcode {MEASURE MISSING} "Magic wrote no netlist of $cell, see $dir/$cell.extract.log"
    }
    return $netlist
}

proc ::strings::check {cell schematic gds dir} {
    lassign [strings [::measure::read_text $schematic "the schematic netlist"]] wanted -
    lassign [strings [::measure::read_text [extract $gds $cell $dir] "the extracted netlist"]] drawn shorted
    lassign [compare $wanted $drawn] missing extra
    set lines {}
    foreach string $wanted {
        lappend lines "schematic string: [describe $string]"
    }
    foreach string $missing {
        lappend lines "not drawn: [describe $string]"
    }
    foreach string $extra {
        lappend lines "drawn, not in the schematic: [describe $string]"
    }
    lappend lines "units with both ends on one net (dummies) = $shorted"
    lappend lines "string_mismatches = [expr {[llength $missing] + [llength $extra]}]"
    return [list [expr {[llength $missing] + [llength $extra]}] [join $lines \n]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/strings.tcl BLOCK"
        exit 2
    }
    set cell [lindex $::argv 0]
    cd $::strings::root
    if {[catch {
        ::strings::check $cell build/netlist/$cell.spice build/layout/$cell.gds build/layout/strings
    } result]} {
        puts stderr "strings: $result"
        exit 2
    }
    lassign $result mismatches report
    puts $report
    exit [expr {$mismatches > 0}]
}
