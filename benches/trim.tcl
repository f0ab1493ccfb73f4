package require Tcl 8.6

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir .. trim ladder.tcl]
source [file join $script_dir .. trim trim.tcl]
source [file join $script_dir .. scripts measure.tcl]

namespace eval ::bench {
    variable top [file join [pwd] spice kulsumref.spice]
    variable pins {trim0 trim1 trim2 trim3 trim4}
}

proc ::bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "$name is not set"
    }
    return $::env($name)
}

proc ::bench::settings {} {
    variable top
    set result [dict create]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        dict set result $name [file normalize [setting $name]]
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable [dict get $result $name]]} {
            return -code error "$name points to [dict get $result $name], which cannot be read"
        }
    }
    if {![file readable $top]} {
        return -code error "the top level $top cannot be read"
    }
    file mkdir [dict get $result SIGNOFF_DIR]
    return $result
}

proc ::bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::bench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::bench::write_spiceinit {settings} {
    set pdk_root [dict get $settings PDK_ROOT]
    set kit_init [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit_init]} {
        return -code error "the kit's ngspice start-up file $kit_init cannot be read"
    }
    set kit [file join $pdk_root ihp-sg13g2]
    set text [string map [list {$PDK_ROOT/$PDK} $kit {$PDK_ROOT} $pdk_root] [read_file $kit_init]]
    append text "set num_threads=1\n"
    write_file [file join [dict get $settings SIGNOFF_DIR] .spiceinit] $text
}

# the header's .temp is overridden because the trim is always done at 27 C. plain newton from
# zero does not find the operating point of the whole circuit, so noopiter goes straight to gmin
# stepping, which cuts the run time to about a third. 1 TOhm from every node to ground lets gmin
# stepping finish where the extracted blocks left a temperature sweep in source stepping.
proc ::bench::netlist {settings title trim_levels enable_level} {
    variable top
    variable pins
    set lines [list $title \
        ".include [dict get $settings SIGNOFF_HEADER]" \
        ".temp 27" \
        ".options noopiter rshunt=1e12" \
        ".include [dict get $settings SIGNOFF_NETLIST]" \
        ".include $top" \
        "" \
        "vsupply supply 0 dc {vdd}" \
        "rsupply supply vdd 1" \
        "vground vss 0 dc 0" \
        "cload vref vss 10p"]
    foreach pin $pins level $trim_levels {
        lappend lines "v$pin drive_$pin 0 dc $level" "r$pin drive_$pin $pin 1k"
    }
    lappend lines "vtrim_en drive_trim_en 0 dc $enable_level" "rtrim_en drive_trim_en trim_en 1k" \
        "vpd drive_pd 0 dc 0" "rpd drive_pd pd 1k" \
        "xdut vdd vss vref $pins trim_en pd kulsumref"
    return [join $lines \n]
}

proc ::bench::levels {code} {
    set result {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend result [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
    }
    return $result
}

# plots are destroyed before every operating point so that a point that did not solve cannot
# pass on the previous point's vref
# the default code with trim_en low, then code 14 with trim_en high
proc ::bench::default_control {} {
    variable pins
    set lines [list .control "set wr_singlescale" "let high = @vsupply\[dc\]" \
        op "wrdata trim_default.txt v(vref)" {alter vtrim_en dc = $&high}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($::ladder::default_code >> $bit) & 1 ? {$&high} : 0}]
        lappend lines "alter v[lindex $pins $bit] dc = $level"
    }
    lappend lines "destroy all" op "wrdata trim_code$::ladder::default_code.txt v(vref)" .endc .end
    return [join $lines \n]
}

proc ::bench::run {settings name deck outputs} {
    set dir [dict get $settings SIGNOFF_DIR]
    foreach output $outputs {
        file delete [file join $dir $output]
    }
    write_file [file join $dir $name.sp] $deck\n
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    set text [expr {[file readable $log] ? [read_file $log] : ""}]
    if {$status} {
        return -code error "ngspice failed on $name.sp ($message), see $log"
    }
    set trouble [::measure::solver_trouble $text]
    if {[llength $trouble] > 0} {
        return -code error "ngspice did not solve every point of $name.sp, see $log\n[join $trouble \n]"
    }
    return $text
}

proc ::bench::column_rows {path columns} {
    set rows {}
    foreach row [::measure::read_rows $path [llength $columns]] {
        set picked {}
        foreach column $columns {
            if {$column ne "-"} {
                lappend picked [lindex $row $column]
            }
        }
        lappend rows $picked
    }
    return $rows
}

proc ::bench::single_row {path} {
    set rows [column_rows $path {- 1}]
    if {[llength $rows] != 1} {
        return -code error "[file tail $path] holds [llength $rows] points, 1 expected"
    }
    return [expr {[lindex $rows 0 0] * 1000.0}]
}

# the trim procedure's answer to the untrimmed reading. a refused reading keeps the nearest
# code, at which the drift and model benches still run.
proc ::bench::decide {untrimmed_mv default_mv} {
    set result [dict create untrimmed_mv $untrimmed_mv default_mv $default_mv accepted 1 note ""]
    if {[catch {::trim::choose [format %.4f $untrimmed_mv]} chosen]} {
        dict set result accepted 0
        dict set result note $chosen
        set chosen [::trim::nearest [::trim::scaled_table $untrimmed_mv]]
    }
    dict set result code [dict get $chosen code]
    return $result
}

# two runs: the untrimmed reading, then the output at the code that the trim procedure picks
# from it, so that a sample solves three operating points and not one for every code
proc ::bench::trim {settings} {
    set dir [dict get $settings SIGNOFF_DIR]
    write_spiceinit $settings
    set deck [netlist $settings "kulsumref untrimmed at 27 C" [levels 0] 0]\n[default_control]
    run $settings trim $deck [list trim_default.txt trim_code$::ladder::default_code.txt]
    set result [decide [single_row [file join $dir trim_default.txt]] \
        [single_row [file join $dir trim_code$::ladder::default_code.txt]]]
    set code [dict get $result code]

    set deck [netlist $settings "kulsumref at the trimmed code, 27 C" [levels $code] "{vdd}"]
    append deck \n[join [list .control "set wr_singlescale" op "wrdata trim_chosen.txt v(vref)" .endc .end] \n]
    run $settings trim_chosen $deck {trim_chosen.txt}
    dict set result trimmed_mv [single_row [file join $dir trim_chosen.txt]]
    return $result
}

# a refused part is not trimmed and stays at the default code, so its error is the untrimmed
# one and it has no code to spare; the rows that read error_pct and headroom_codes fail there
proc ::bench::trim_lines {result} {
    set lines {}
    set code [dict get $result code]
    set accepted [dict get $result accepted]
    if {!$accepted} {
        lappend lines "[string map {= {}} [dict get $result note]], so the part is not trimmed"
    }
    set difference [expr {abs([dict get $result untrimmed_mv] - [dict get $result default_mv])}]
    if {$difference > 0.1} {
        lappend lines [format "trim_en low and code %d high differ by %.3f mV" $::ladder::default_code $difference]
    }
    lappend lines "refused = [expr {!$accepted}]"
    lappend lines [format "untrimmed_pct = %.4f" [::measure::untrimmed_pct [dict get $result untrimmed_mv]]]
    lappend lines [format "vref_untrimmed_mv = %.4f" [dict get $result untrimmed_mv]]
    if {$accepted} {
        lappend lines [format "error_pct = %.4f" [::measure::trimmed_error_pct [dict get $result trimmed_mv]]]
        lappend lines "headroom_codes = [::measure::headroom_codes $code]"
        lappend lines "code = $code"
        lappend lines [format "vref_trimmed_mv = %.4f" [dict get $result trimmed_mv]]
    } else {
        lappend lines [format "error_pct = %.4f" [::measure::trimmed_error_pct [dict get $result untrimmed_mv]]]
        lappend lines "headroom_codes = 0"
        lappend lines "nearest_code = $code"
        lappend lines [format "vref_nearest_mv = %.4f" [dict get $result trimmed_mv]]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        set settings [::bench::settings]
        set result [::bench::trim $settings]
    } message]} {
        puts stderr "trim: $message"
        exit 1
    }
    puts [join [::bench::trim_lines $result] \n]
}
