package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval ::bench {
    variable sweep_first -40
    variable sweep_last 125
    variable sweep_step 5
    variable margins {{xptat d1} {xntat d5} {xntat floor}}
}

proc ::bench::spice_lines {path} {
    set lines {}
    foreach line [split [string tolower [read_file $path]] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

# a leaf that exports a node as a port has no node of that name inside its instance, so the
# probe is moved to the net that the top level connects to the port
proc ::bench::probe {settings instance node} {
    variable top
    set lines [concat [spice_lines $top] [spice_lines [dict get $settings SIGNOFF_NETLIST]]]
    set nodes {}
    foreach line $lines {
        set fields [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        if {[lindex $fields 0] eq $instance} {
            set nodes [lrange $fields 1 end-1]
            set subckt [lindex $fields end]
            break
        }
    }
    if {[llength $nodes] == 0} {
        return -code error "the top level $top has no instance $instance"
    }
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $subckt} {
            set index [lsearch -exact [lrange $fields 2 end] $node]
            if {$index >= 0} {
                return "v(xdut.[lindex $nodes $index])"
            }
            return "v(xdut.$instance.$node)"
        }
    }
    return -code error "no subcircuit $subckt for the instance $instance"
}

proc ::bench::probes {settings} {
    variable margins
    set result {v(vref)}
    foreach margin $margins {
        lappend result [probe $settings {*}$margin]
    }
    return $result
}

# both sessions read the same deck apart from the trim sources, so with the same seed they
# draw the same mismatch. the operating point at 27 C checks that against the trim session.
proc ::bench::tc_control {probes} {
    variable sweep_first
    variable sweep_last
    variable sweep_step
    return [join [list .control "set wr_singlescale" op "wrdata tc_check.txt v(vref)" \
        "dc temp $sweep_first $sweep_last $sweep_step" "wrdata tc_sweep.txt $probes" .endc .end] \n]
}

proc ::bench::tc {settings trim_result} {
    variable sweep_first
    variable sweep_last
    variable sweep_step
    set dir [dict get $settings SIGNOFF_DIR]
    set probes [probes $settings]
    set code [dict get $trim_result code]
    set deck [netlist $settings "kulsumref temperature sweep at the trimmed code" [levels $code] "{vdd}"]
    run $settings tc $deck\n[tc_control $probes] {tc_check.txt tc_sweep.txt}

    set check [column_rows [file join $dir tc_check.txt] {- 1}]
    if {[llength $check] != 1} {
        return -code error "tc_check.txt holds [llength $check] points, 1 expected"
    }
    set check_mv [expr {[lindex $check 0 0] * 1000.0}]
    set trimmed_mv [dict get $trim_result trimmed_mv]
    if {abs($check_mv - $trimmed_mv) > 0.1} {
        return -code error [format "the sweep session reads %.4f mV at 27 C and code %d, the trim session %.4f mV" \
            $check_mv $code $trimmed_mv]
    }

    set columns [lrange {0 1 2 3 4} 0 [llength $probes]]
    set rows [column_rows [file join $dir tc_sweep.txt] $columns]
    set expected [expr {($sweep_last - $sweep_first) / $sweep_step + 1}]
    if {[llength $rows] != $expected} {
        return -code error "tc_sweep.txt holds [llength $rows] temperatures, $expected expected"
    }
    if {abs([lindex $rows 0 0] - $sweep_first) > 1e-6 || abs([lindex $rows end 0] - $sweep_last) > 1e-6} {
        return -code error "tc_sweep.txt does not run from $sweep_first to $sweep_last C"
    }

    set vref {}
    foreach row $rows {
        lappend vref [list [lindex $row 0] [lindex $row 1]]
    }
    set result [dict create code $code tc_ppm [::measure::tc_ppm $vref]]
    dict set result vref_min_mv [expr {[::measure::column_min $rows 1] * 1000.0}]
    dict set result vref_max_mv [expr {[::tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]] * 1000.0}]
    dict set result vds1_min_mv [expr {[::measure::column_min $rows 2] * 1000.0}]
    dict set result vds5_min_mv [expr {[::measure::column_min $rows 3] * 1000.0}]
    dict set result vgs5_min_mv [expr {[::measure::column_min $rows 4] * 1000.0}]
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        set settings [::bench::settings]
        set trim_result [::bench::trim $settings]
        set result [::bench::tc $settings $trim_result]
    } message]} {
        puts stderr "tc: $message"
        exit 1
    }
    if {![dict get $trim_result accepted]} {
        puts "[string map {= {}} [dict get $trim_result note]], so the sweep runs at the nearest code [dict get $trim_result code]"
    }
    puts [format "tc_ppm = %.3f" [dict get $result tc_ppm]]
    puts "code = [dict get $result code]"
    foreach name {vref_min_mv vref_max_mv vds1_min_mv vds5_min_mv vgs5_min_mv} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
}
