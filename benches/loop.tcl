package require Tcl 8.6

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir trim.tcl]
source [file join $script_dir .. scripts dynamic.tcl]

namespace eval ::loop {
    # subckt, instance path from the bench, {terminals net} pairs that pick the
    # instance line (any of the terminals may carry the net), and the terminal
    # whose net is cut. an extracted mos may list its source first, so drain
    # and source are both tried where the cut device comes from a layout
    variable loops {
        ntat   {subckt ntat_core path xdut.xntat match {{{1 3} png} {2 d5}} cut 2}
        ptat   {subckt ptat_core path xdut.xptat match {{{1 3} vdd} {2 d1}} cut 2}
        buffer {subckt kulsumref path xdut match {{5 vtap} {6 vref}} cut 6}
    }

    # operating point of every loop before its gain is read: vector, the node it is taken
    # from (for a source-gate voltage), lowest and highest volts. the five corners at code 14
    # on the schematic span the range in each comment, and a core left in its zero-current
    # state falls outside at least the mirror gates and the tap.
    variable ranges {}

    # vdd - pg, the ptat mirror's source-gate voltage: 0.41 to 0.54 V
    lappend ranges {pg v(xdut.pg) v(vdd) 0.25 0.75}

    # d1, the follower's gate, one follower vgs above ng: 0.33 to 0.57 V
    lappend ranges {d1 v(xdut.d1) {} 0.20 0.75}

    # ng, the widlar pair's gate in weak inversion, lowest at ff and 125 C: 0.044 to 0.22 V
    lappend ranges {ng v(xdut.xptat.ng) {} 0.02 0.35}

    # d5, M6's gate, one vgs above the floor: 0.30 to 0.76 V
    lappend ranges {d5 v(xdut.d5) {} 0.15 0.95}

    # vdd - png, the ntat mirror's source-gate voltage: 0.36 to 0.60 V
    lappend ranges {png v(xdut.xntat.png) v(vdd) 0.20 0.80}

    # floor (node x), M5's vgs across R2: 0.082 to 0.26 V
    lappend ranges {floor v(xdut.floor) {} 0.04 0.40}

    # the tap and the output at code 14, inside the untrimmed spread with room: 0.53 to 0.66 V
    lappend ranges {vtap v(xdut.vtap) {} 0.45 0.75}
    lappend ranges {vref v(vref) {} 0.45 0.75}
}

# SPICE text as logical lines, continuations joined
proc ::loop::logical_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Cuts one terminal of one instance inside a subckt and closes the loop again
# through 1 GH for DC, with the test signal on the cut side through 1 F.
proc ::loop::cut {text subckt match terminal} {
    set lines [logical_lines $text]
    set inside 0
    set found {}
    set output {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            if {[llength $found] == 1} {
                lassign [lindex $found 0] net
                lappend output "lloop_break $net ${net}_loop 1e9" \
                    "cloop_inject ${net}_loop ${net}_inject 1" \
                    "vloop_inject ${net}_inject 0 dc 0 ac 1" \
                    "eloop_probe ${net}_probe 0 $net 0 1"
            }
            set inside 0
        } elseif {$inside && [string match -nocase x* $first]} {
            set hit 1
            foreach pair $match {
                lassign $pair indices net
                set carried 0
                foreach index $indices {
                    if {[string equal -nocase [lindex $words $index] $net]} { set carried 1 }
                }
                if {!$carried} { set hit 0 }
            }
            if {$hit} {
                set net [lindex $words $terminal]
                lappend found [list $net [lindex $words 0]]
                lset words $terminal ${net}_loop
                set line [join $words " "]
            }
        }
        lappend output $line
    }
    if {[llength $found] != 1} {
        return -code error "subckt $subckt has [llength $found] instances matching $match, exactly 1 expected"
    }
    return [list [join $output \n] [lindex $found 0 0]]
}

# vectors of an ascii raw file of one point, as a dict by name
proc ::loop::operating_point {path} {
    set text [::measure::read_text $path "the operating point"]
    set lines [split $text \n]
    set variables [lsearch -exact $lines Variables:]
    set values [lsearch -exact $lines Values:]
    if {![regexp -line {^No\. Variables: (\d+)$} $text -> count] || $variables < 0 || $values < $variables} {
        return -code error -errorcode {LOOP TABLE} "$path is not an ascii raw file"
    }
    set names {}
    foreach line [lrange $lines [expr {$variables + 1}] [expr {$values - 1}]] {
        lappend names [lindex $line 1]
    }
    set numbers [lrange [join [lrange $lines [expr {$values + 1}] end]] 1 end]
    if {[llength $names] != $count || [llength $numbers] != $count} {
        return -code error -errorcode {LOOP TABLE} \
            "$path lists [llength $names] names and [llength $numbers] values for $count vectors"
    }
    set point {}
    foreach name $names number $numbers {
        dict set point $name [::measure::number $number "$name in $path"]
    }
    return $point
}

# the log must show no fallback to a transient operating point, and every node of the loops
# must lie in its range
proc ::loop::check_operating_point {log point} {
    variable ranges
    foreach line [split $log \n] {
        if {[string match -nocase "*transient op*" $line]} {
            return -code error -errorcode {LOOP FALLBACK} \
                "the operating point fell back to a transient one: [string trim $line]"
        }
    }
    foreach range $ranges {
        lassign $range node vector reference low high
        foreach name [list $vector {*}$reference] {
            if {![dict exists $point $name]} {
                return -code error -errorcode {LOOP MISSING} "the operating point has no $name for $node"
            }
        }
        set value [dict get $point $vector]
        set what "$node at [format %.4f $value] V"
        if {$reference ne ""} {
            set value [expr {[dict get $point $reference] - $value}]
            set what "$node at [format %.4f $value] V below $reference"
        }
        if {$value < $low || $value > $high} {
            return -code error -errorcode {LOOP RANGE} "$what lies outside $low to $high V"
        }
    }
}

proc ::loop::run {settings name} {
    variable loops
    if {![dict exists $loops $name]} {
        return -code error "unknown loop \"$name\", one of [dict keys $loops] expected"
    }
    set spec [dict get $loops $name]
    set dir [dict get $settings SIGNOFF_DIR]
    ::bench::write_spiceinit $settings

    set cells [::bench::read_file [dict get $settings SIGNOFF_NETLIST]]
    set top [::bench::read_file $::bench::top]
    set text "$cells\n$top"
    lassign [cut $text [dict get $spec subckt] [dict get $spec match] [dict get $spec cut]] text net
    ::bench::write_file [file join $dir loop_cells.spice] $text\n

    # Newton from zero first. Where that falls back to a transient operating point (at ss,
    # -40 C, 1.08 V with bcs passives the PTAT loop met a singular matrix) or leaves a node out
    # of its range, the deck runs once more with gmin stepping straight away and 1 TOhm from
    # every node to ground, which solved there by source stepping. The second way is not the
    # first, because at slow_cold it fell back to a transient operating point with the PTAT core
    # in its zero-current state. The ac analysis solves its operating point again in the same
    # session with nothing changed, and the log lines of both are scanned.
    set path [dict get $spec path]
    set attempts [list loop_$name {} loop_${name}_stepped ".options noopiter rshunt=1e12"]
    foreach {deck_name options} $attempts {
        set deck [join [list "kulsumref $name loop gain" \
            ".include [dict get $settings SIGNOFF_HEADER]" \
            ".include loop_cells.spice" \
            "vsupply supply 0 dc {vdd}" \
            "rsupply supply vdd 1" \
            "vground vss 0 dc 0" \
            "cload vref vss 10p" \
            "rtrim0 trim0 0 1k" "rtrim1 trim1 0 1k" "rtrim2 trim2 0 1k" "rtrim3 trim3 0 1k" "rtrim4 trim4 0 1k" \
            "rtrim_en trim_en 0 1k" "vpd pdrive 0 0" "rpd pdrive pd 1k" \
            "xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en pd kulsumref" \
            $options \
            ".control" \
            "op" \
            "set filetype=ascii" \
            "write loop_op.raw" \
            "ac dec 40 1 1g" \
            "let loop_gain = -v($path.${net}_probe) / v($path.${net}_loop)" \
            "wrdata loop_gain.txt loop_gain" \
            ".endc" ".end"] \n]
        file delete [file join $dir loop_op.raw]
        set status [catch {
            set log [::bench::run $settings $deck_name $deck {loop_gain.txt}]
            check_operating_point $log [operating_point [file join $dir loop_op.raw]]
        } message options_out]
        if {!$status} {
            break
        }
        set retry [expr {[string match "ngspice did not solve*" $message] ||
            [lindex [dict get $options_out -errorcode] 0] eq "LOOP"}]
        if {!$retry || $deck_name ne "loop_$name"} {
            return -options $options_out "$deck_name.sp: $message"
        }
    }

    set rows [::bench::column_rows [file join $dir loop_gain.txt] {0 1 2}]
    return [dict replace [::measure::phase_margin $rows] stepped [expr {$deck_name ne "loop_$name"}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh benches/loop.tcl ntat|ptat|buffer"
        exit 1
    }
    if {[catch {
        set settings [::bench::settings]
        set result [::loop::run $settings [lindex $::argv 0]]
    } message]} {
        puts stderr "loop: $message"
        exit 1
    }
    puts [format "pm_deg = %.2f" [dict get $result pm_deg]]
    puts [format "ugf_hz = %.4g" [dict get $result ugf_hz]]
    puts [format "dc_gain_db = %.2f" [dict get $result dc_gain_db]]
    puts "stepped_op = [dict get $result stepped]"
}
