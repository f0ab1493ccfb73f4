package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] tc.tcl]
source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

namespace eval ::model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {benches/model_sweep.sv model/kulsumref.sv model/kulsumref_core.sv rtl/trim_decode.sv}
    variable mirror_unit "w=32u l=16u ng=2 m=1"
    variable line_supplies {1.08 1.32}
    variable release_code 14
}

proc ::model_bench::block_deck {settings title body control} {
    set lines [list $title \
        ".include [dict get $settings SIGNOFF_HEADER]" \
        ".temp 27" \
        ".options noopiter rshunt=1e12" \
        ".include [dict get $settings SIGNOFF_NETLIST]" \
        "" \
        "vsupply vdd 0 dc {vdd}" \
        "vground vss 0 dc 0" \
        {*}$body \
        ".control" "set wr_singlescale" {*}$control ".endc" ".end"]
    return [join $lines \n]
}

proc ::model_bench::rows {settings name columns} {
    return [::bench::column_rows [file join [dict get $settings SIGNOFF_DIR] $name] $columns]
}

# an instance line of the top level, continuations joined
proc ::model_bench::top_instance {name} {
    foreach line [::bench::spice_lines $::bench::top] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $name} {
            return $line
        }
    }
    return -code error "the top level $::bench::top has no instance $name"
}

# both cores with the start-up as the top level places it. each core's top goes into a source
# of its own at the ladder's level, so that it reads a I_P and b (I_N + floor) where the copies
# sit, and the floor sink's current is read on its way into node x.
proc ::model_bench::cores {settings top_level} {
    set start [top_instance xstart]
    set nets {vdd vss pd pd_n pd_late pg d1 d5 hold run}
    foreach net [lrange [lsearch -all -inline -not [regexp -all -inline {\S+} $start] *=*] 1 end-1] {
        if {$net ni $nets} {
            return -code error "the start-up instance of the top level reaches $net, which the cores deck does not hold"
        }
    }
    set body [list \
        "vpd pd vss dc 0" \
        "xptat vdd vss pd_n pd pg d1 d5 floor_sink top_p hold ptat_core" \
        $start \
        "xntat vdd vss pd_n pd_late d5 floor top_n ntat_core" \
        "vfloor floor floor_sink dc 0" \
        "vtop_p top_p vss dc $top_level" \
        "vtop_n top_n vss dc $top_level"]
    set probes "v(xptat.s2) v(floor) i(vtop_p) i(vtop_n) i(vfloor)"
    set control [list op "wrdata cores_27.txt $probes" \
        "dc temp $::bench::sweep_first $::bench::sweep_last $::bench::sweep_step" "wrdata cores.txt $probes"]
    set deck [block_deck $settings "kulsumref cores against temperature" $body $control]
    ::bench::run $settings cores $deck {cores_27.txt cores.txt}
    set reference [rows $settings cores_27.txt {- 1 2 3 4 5}]
    if {[llength $reference] != 1} {
        return -code error "cores_27.txt holds [llength $reference] points, 1 expected"
    }
    lassign [lindex $reference 0] - - top_p top_n
    return [dict create table [rows $settings cores.txt {0 1 2 3 4 5}] \
        ptat [expr {abs($top_p)}] isum [expr {abs($top_p) + abs($top_n)}]]
}

proc ::model_bench::select_lines {code} {
    set lines {}
    set group [expr {$code / 8}]
    set position [expr {$code % 8}]
    for {set i 0} {$i < 4} {incr i} {
        set on [expr {$i == $group}]
        lappend lines "alter vcoarse$i dc = [expr {$on ? {$&high} : 0}]" \
            "alter vcoarse_n$i dc = [expr {$on ? 0 : {$&high}}]"
    }
    for {set i 0} {$i < 8} {incr i} {
        set on [expr {$i == $position}]
        lappend lines "alter vfine$i dc = [expr {$on ? {$&high} : 0}]" \
            "alter vfine_n$i dc = [expr {$on ? 0 : {$&high}}]"
    }
    return $lines
}

# the ladder alone, fed at top with the cores' sum at 27 C: every code, then its drift at the
# trimmed code
proc ::model_bench::ladder {settings code isum} {
    set body [list "ifeed vss feed dc $isum" "vfeed feed top dc 0"]
    set selects {}
    foreach kind {coarse fine} count {4 8} {
        foreach suffix {"" _n} {
            for {set i 0} {$i < $count} {incr i} {
                lappend body "v$kind$suffix$i drive_$kind$suffix$i 0 dc 0" \
                    "r$kind$suffix$i drive_$kind$suffix$i sel_$kind$suffix$i 1k"
                lappend selects sel_$kind$suffix$i
            }
        }
    }
    lappend body "xdut vdd vss top $selects vtap sum_trim"

    # plots are destroyed before every point so that one that did not solve cannot pass on the last
    set control [list "let high = @vsupply\[dc\]"]
    set outputs {}
    for {set k 0} {$k < $::ladder::codes} {incr k} {
        lappend control {*}[select_lines $k] "destroy all" op "let point = $k" \
            "wrdata ladder_$k.txt point v(vtap) i(vfeed)"
        lappend outputs ladder_$k.txt
    }
    lappend control {*}[select_lines $code] \
        "dc temp $::bench::sweep_first $::bench::sweep_last $::bench::sweep_step" \
        "wrdata ladder_tc.txt v(vtap) i(vfeed)"
    lappend outputs ladder_tc.txt
    set deck [block_deck $settings "kulsumref ladder alone" $body $control]
    ::bench::run $settings ladder $deck $outputs

    set table {}
    for {set k 0} {$k < $::ladder::codes} {incr k} {
        set row [rows $settings ladder_$k.txt {- 1 2 3}]
        if {[llength $row] != 1} {
            return -code error "ladder_$k.txt holds [llength $row] points, 1 expected"
        }
        lappend table [lindex $row 0]
    }
    return [dict create ladder $table ladder_tc [rows $settings ladder_tc.txt {0 1 2}]]
}

# the buffer in unity gain from an ideal input at the tap level, biased from a ptat diode at the
# ladder's ptat share
proc ::model_bench::buffer {settings ip} {
    variable mirror_unit
    set body [list "xdiode_p pg pg vdd vdd sg13_lv_pmos $mirror_unit" \
        "bbias pg vss i = $ip * (temper + 273.15) / 300.15" \
        "vin inp vss dc 0.6" "xdut vdd vss vss pg inp out out vss vdd buffer" "cload out vss 10p"]
    set control [list op \
        "dc temp $::bench::sweep_first $::bench::sweep_last $::bench::sweep_step" "wrdata buffer.txt v(out) v(inp)"]
    set deck [block_deck $settings "kulsumref buffer offset against temperature" $body $control]
    ::bench::run $settings buffer $deck {buffer.txt}
    return [rows $settings buffer.txt {0 1 2}]
}

# the whole circuit at 27 C at both supply ends, with the ladder's top level between them
proc ::model_bench::line {settings code} {
    variable line_supplies
    set deck [::bench::netlist $settings "kulsumref at both supply ends" [::bench::levels $code] "{vdd}"]
    set control [list .control "set wr_singlescale" "set appendwrite"]
    foreach supply $line_supplies {
        lappend control "alter vsupply dc = $supply" "destroy all" op "let supply = $supply" \
            "wrdata line.txt supply v(vref) v(xdut.top)"
    }
    lappend control .endc .end
    ::bench::run $settings line $deck\n[join $control \n] {line.txt}
    set rows [rows $settings line.txt {- 1 2 3}]
    if {[llength $rows] != [llength $line_supplies]} {
        return -code error "line.txt holds [llength $rows] points, [llength $line_supplies] expected"
    }
    return [dict create table [lmap row $rows {lrange $row 0 1}] \
        top_level [::measure::mean [lmap row $rows {lindex $row 2}]]]
}

# the whole circuit in a transient with a 10p load and pd through 1k, trim pins following the
# supply through 1k
proc ::model_bench::transient_deck {settings title code supply pd control} {
    set lines [list $title \
        ".include [dict get $settings SIGNOFF_HEADER]" \
        ".include [dict get $settings SIGNOFF_NETLIST]" \
        ".include $::bench::top" "" \
        "vsupply supply 0 $supply" "rsupply supply vdd 1" "vground vss 0 dc 0" "cload vref vss 10p"]
    set pins {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "etrim$bit drive$bit vss supply 0 [expr {($code >> $bit) & 1}]" "rtrim$bit drive$bit trim$bit 1k"
        lappend pins trim$bit
    }
    lappend lines "rtrim_en supply trim_en 1k" "vpd pdrive vss $pd" "rpd pdrive pd 1k" \
        "xdut vdd vss vref $pins trim_en pd kulsumref" \
        "* KLU, as in the start-up bench" ".options method=gear klu" \
        ".control" "set wr_singlescale" {*}$control ".endc" ".end"
    return [join $lines \n]
}

# the whole circuit after a 10 us supply ramp at the trimmed code
proc ::model_bench::startup {settings code} {
    set deck [transient_deck $settings "kulsumref start-up at the trimmed code" $code "pwl(0 0 10u {vdd})" 0 \
        [list "save v(vdd) v(vref)" "tran 200n 40u" "wrdata startup.txt v(vdd) v(vref)"]]
    ::bench::run $settings startup $deck {startup.txt}
    return [rows $settings startup.txt {0 1 2}]
}

# the whole circuit at code 14, supply settled, released from power-down at 30 us
proc ::model_bench::release_deck {settings} {
    variable release_code
    return [transient_deck $settings "kulsumref release from power-down" $release_code "dc {vdd}" \
        "pwl(0 {vdd} 30u {vdd} 30.1u 0)" \
        [list "save v(pd) v(vref)" "tran 200n 70u" "wrdata release.txt v(pd) v(vref)"]]
}

proc ::model_bench::release {settings} {
    ::bench::run $settings release [release_deck $settings] {release.txt}
    return [rows $settings release.txt {0 1 2}]
}

# the model in Icarus at one code and supply over the sweep
proc ::model_bench::simulate {settings parameters code vdd} {
    variable root
    variable sources
    set dir [dict get $settings SIGNOFF_DIR]
    ::bench::write_file [file join $dir kulsumref_fit.svh] \
        [::fit::svh $parameters "block simulations of benches/model.tcl at corner [dict get $settings corner]"]
    set image [file join $dir model_sweep.vvp]
    set table [file join $dir model_sweep.txt]
    file delete $image $table
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -I $dir -o $image {*}$files 2>@1} output]} {
        return -code error "iverilog failed on the model: $output"
    }
    set arguments [list +code_first=$code +code_last=$code +vdd_first=$vdd +vdd_last=$vdd \
        +temp_first=$::bench::sweep_first +temp_last=$::bench::sweep_last +temp_step=$::bench::sweep_step +table=$table]
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        return -code error "vvp failed on the model: $output"
    }
    return [lmap row [::bench::column_rows $table {0 1 2 3}] {lrange $row 2 3}]
}

# largest |model - transistors| at the same temperatures
proc ::model_bench::difference_mv {model transistors} {
    set model [::measure::rows $model 2 2 "model sweep"]
    set transistors [::measure::rows $transistors 2 2 "transistor sweep"]
    if {[llength $model] != [llength $transistors]} {
        return -code error "the model gives [llength $model] temperatures, the transistors [llength $transistors]"
    }
    set worst 0.0
    foreach a $model b $transistors {
        if {abs([lindex $a 0] - [lindex $b 0]) > 1e-6} {
            return -code error "the model is at [lindex $a 0] C where the transistors are at [lindex $b 0] C"
        }
        set worst [expr {max($worst, abs([lindex $a 1] - [lindex $b 1]) * 1000.0)}]
    }
    return $worst
}

proc ::model_bench::run {} {
    set settings [::bench::settings]
    dict set settings corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
    set vdd [::bench::setting SIGNOFF_VDD]
    set trim_result [::bench::trim $settings]
    set code [dict get $trim_result code]
    ::bench::tc $settings $trim_result
    set transistors [rows $settings tc_sweep.txt {0 1 - - -}]

    set line [line $settings $code]
    set cores [cores $settings [dict get $line top_level]]
    set blocks [ladder $settings $code [dict get $cores isum]]
    set tables [dict create cores [dict get $cores table] \
        ladder [dict get $blocks ladder] ladder_tc [dict get $blocks ladder_tc] \
        buffer [buffer $settings [dict get $cores ptat]] line [dict get $line table] \
        startup [startup $settings $code] release [release $settings]]
    set parameters [::fit::model $tables $code $vdd]
    set model [simulate $settings $parameters $code $vdd]

    return [dict create code $code parameters $parameters error_mv [difference_mv $model $transistors] \
        model_tc_ppm [::measure::tc_ppm $model] \
        accepted [dict get $trim_result accepted] note [dict get $trim_result note]]
}

# every fitted figure is named as the model's, apart from the comparison and the trimmed code
proc ::model_bench::figures {result} {
    set p [dict get $result parameters]
    return [list \
        error_mv %.4f [dict get $result error_mv] \
        code %d [dict get $result code] \
        model_tc_ppm %.3f [dict get $result model_tc_ppm] \
        model_unit_ohm %.3f [dict get $p RU_OHM] \
        model_unit_tc1_ppm %.3f [expr {[dict get $p RU_TC1] * 1e6}] \
        model_slope_n %.5f [dict get $p SLOPE_N0] \
        model_vgs5_mv %.3f [expr {[dict get $p VGS5_V0] * 1000.0}] \
        model_vgs5_slope_uv_per_k %.2f [expr {[dict get $p VGS5_S1] * 1e6}] \
        model_r2_scale %.5f [dict get $p R2_SCALE] \
        model_sink_share %.5f [dict get $p SINK_F0] \
        model_copy_ptat %.5f [dict get $p A_COPY] \
        model_copy_ntat %.5f [dict get $p B_COPY] \
        model_offset_uv %.2f [expr {[dict get $p OFFSET_V0] * 1e6}] \
        model_line_mv_per_v %.3f [expr {[dict get $p LINE_V_PER_V] * 1000.0}] \
        model_startup_delay_us %.3f [expr {[dict get $p STARTUP_DELAY_S] * 1e6}] \
        model_startup_tau_us %.3f [expr {[dict get $p STARTUP_TAU_S] * 1e6}] \
        model_release_delay_us %.3f [expr {[dict get $p RELEASE_DELAY_S] * 1e6}] \
        model_release_tau_us %.3f [expr {[dict get $p RELEASE_TAU_S] * 1e6}]]
}

proc ::model_bench::report {result} {
    if {![dict get $result accepted]} {
        puts "[string map {= {}} [dict get $result note]], so the model runs at the nearest code [dict get $result code]"
    }
    foreach {name format value} [figures $result] {
        puts [format "%s = $format" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::model_bench::report [::model_bench::run]} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
