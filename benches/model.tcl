package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] tc.tcl]
source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

namespace eval ::model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {benches/model_sweep.sv model/kulsumref.sv model/kulsumref_core.sv rtl/trim_decode.sv}
    variable mirror_unit "w=32u l=16u ng=2 m=1"
    variable line_supplies {1.08 1.32}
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

# both cores with the start-up; each mirror output is copied into a diode-connected twin of the
# summing copy, so that its current is the core's own
proc ::model_bench::cores {settings} {
    variable mirror_unit
    set body [list \
        "xptat vdd vss pg ng d1 ptat_core" \
        "xstart vdd vss pg d1 d5 s startup" \
        "xntat vdd vss pg png ng d5 ntat_core" \
        "xcopy_p drain_p pg vdd vdd sg13_lv_pmos $mirror_unit" \
        "ecopy_p drain_p vss pg vss 1" \
        "xcopy_n drain_n png vdd vdd sg13_lv_pmos $mirror_unit" \
        "ecopy_n drain_n vss png vss 1"]
    set probes "v(xptat.s2) v(xntat.x) i(ecopy_p) i(ecopy_n)"
    set control [list op "wrdata cores_27.txt $probes" \
        "dc temp $::bench::sweep_first $::bench::sweep_last $::bench::sweep_step" "wrdata cores.txt $probes"]
    set deck [block_deck $settings "kulsumref cores against temperature" $body $control]
    ::bench::run $settings cores $deck {cores_27.txt cores.txt}
    set reference [rows $settings cores_27.txt {- 1 2 3 4}]
    if {[llength $reference] != 1} {
        return -code error "cores_27.txt holds [llength $reference] points, 1 expected"
    }
    lassign [lindex $reference 0] - - ip in
    return [dict create table [rows $settings cores.txt {0 1 2 3 4}] ip [expr {abs($ip)}] in [expr {abs($in)}]]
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

# sum and trim alone: the ladder at every code, each summing copy alone, and the ladder's drift
proc ::model_bench::ladder {settings code ip in} {
    variable mirror_unit
    set body [list "vbias vdd_bias 0 dc {vdd}" \
        "xdiode_p pg pg vdd_bias vdd_bias sg13_lv_pmos $mirror_unit" "ibias_p pg vss dc $ip" \
        "xdiode_n png png vdd_bias vdd_bias sg13_lv_pmos $mirror_unit" "ibias_n png vss dc $in"]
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
    lappend body "xdut vdd vss pg png $selects vtap sum_trim"

    # plots are destroyed before every point so that one that did not solve cannot pass on the last
    set control [list "let high = @vsupply\[dc\]"]
    for {set k 0} {$k < $::ladder::codes} {incr k} {
        lappend control {*}[select_lines $k] "destroy all" op "let point = $k" \
            "wrdata ladder_$k.txt point v(vtap) i(vsupply)"
    }
    # both copies at once, the ptat share moved by -20, 0 and +20 % of itself at the same total,
    # so that the ladder top stays near its level while the two ratios are told apart
    lappend control {*}[select_lines $code]
    set splits {}
    foreach share {0.8 1.0 1.2} {
        set bias_p [expr {$ip * $share}]
        set bias_n [expr {$in + $ip - $bias_p}]
        lappend splits [list $bias_p $bias_n]
        lappend control "alter ibias_p dc = $bias_p" "alter ibias_n dc = $bias_n" "destroy all" op \
            "wrdata ladder_copies_$share.txt i(vsupply)"
    }
    lappend control "alter ibias_p dc = $ip" "alter ibias_n dc = $in" \
        "dc temp $::bench::sweep_first $::bench::sweep_last $::bench::sweep_step" \
        "wrdata ladder_tc.txt v(vtap) i(vsupply)"
    set outputs [list ladder_copies_0.8.txt ladder_copies_1.0.txt ladder_copies_1.2.txt ladder_tc.txt]
    for {set k 0} {$k < $::ladder::codes} {incr k} {
        lappend outputs ladder_$k.txt
    }
    set deck [block_deck $settings "kulsumref sum and trim alone" $body $control]
    ::bench::run $settings ladder $deck $outputs

    set table {}
    for {set k 0} {$k < $::ladder::codes} {incr k} {
        set row [rows $settings ladder_$k.txt {- 1 2 3}]
        if {[llength $row] != 1} {
            return -code error "ladder_$k.txt holds [llength $row] points, 1 expected"
        }
        lappend table [lindex $row 0]
    }
    set copies {}
    foreach share {0.8 1.0 1.2} split $splits {
        set row [rows $settings ladder_copies_$share.txt {- 1}]
        if {[llength $row] != 1} {
            return -code error "ladder_copies_$share.txt holds [llength $row] points, 1 expected"
        }
        lappend copies [list {*}$split [lindex $row 0 0]]
    }
    return [dict create ladder $table copies $copies ladder_tc [rows $settings ladder_tc.txt {0 1 2}]]
}

# the buffer in unity gain from an ideal input at the tap level, biased from a ptat diode
proc ::model_bench::buffer {settings ip} {
    variable mirror_unit
    set body [list "xdiode_p pg pg vdd vdd sg13_lv_pmos $mirror_unit" \
        "bbias pg vss i = $ip * (temper + 273.15) / 300.15" \
        "vin inp vss dc 0.6" "xdut vdd vss pg inp out out vdd buffer" "cload out vss 10p"]
    set control [list op \
        "dc temp $::bench::sweep_first $::bench::sweep_last $::bench::sweep_step" "wrdata buffer.txt v(out) v(inp)"]
    set deck [block_deck $settings "kulsumref buffer offset against temperature" $body $control]
    ::bench::run $settings buffer $deck {buffer.txt}
    return [rows $settings buffer.txt {0 1 2}]
}

# the whole circuit at 27 C at both supply ends
proc ::model_bench::line {settings code} {
    variable line_supplies
    set deck [::bench::netlist $settings "kulsumref at both supply ends" [::bench::levels $code] "{vdd}"]
    set control [list .control "set wr_singlescale" "set appendwrite"]
    foreach supply $line_supplies {
        lappend control "alter vsupply dc = $supply" "destroy all" op "let supply = $supply" "wrdata line.txt supply v(vref)"
    }
    lappend control .endc .end
    ::bench::run $settings line $deck\n[join $control \n] {line.txt}
    return [rows $settings line.txt {- 1 2}]
}

# the whole circuit after a 10 us supply ramp, trim pins following the supply
proc ::model_bench::startup {settings code} {
    set lines [list "kulsumref start-up at the trimmed code" \
        ".include [dict get $settings SIGNOFF_HEADER]" \
        ".include [dict get $settings SIGNOFF_NETLIST]" \
        ".include $::bench::top" "" \
        "vsupply supply 0 pwl(0 0 10u {vdd})" "rsupply supply vdd 1" "vground vss 0 dc 0" "cload vref vss 10p"]
    set pins {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "etrim$bit drive$bit vss supply 0 [expr {($code >> $bit) & 1}]" "rtrim$bit drive$bit trim$bit 1k"
        lappend pins trim$bit
    }
    lappend lines "rtrim_en supply trim_en 1k" "xdut vdd vss vref $pins trim_en kulsumref" \
        "* KLU, as in the start-up bench" ".options method=gear klu" \
        ".control" "set wr_singlescale" "save v(vdd) v(vref)" "tran 200n 40u" \
        "wrdata startup.txt v(vdd) v(vref)" ".endc" ".end"
    ::bench::run $settings startup [join $lines \n] {startup.txt}
    return [rows $settings startup.txt {0 1 2}]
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

    set cores [cores $settings]
    set blocks [ladder $settings $code [dict get $cores ip] [dict get $cores in]]
    set tables [dict create cores [dict get $cores table] \
        ladder [dict get $blocks ladder] ladder_tc [dict get $blocks ladder_tc] copies [dict get $blocks copies] \
        buffer [buffer $settings [dict get $cores ip]] line [line $settings $code] startup [startup $settings $code]]
    set parameters [::fit::model $tables $code $vdd]
    set model [simulate $settings $parameters $code $vdd]

    return [dict create code $code parameters $parameters error_mv [difference_mv $model $transistors] \
        model_tc_ppm [::measure::tc_ppm $model] \
        accepted [dict get $trim_result accepted] note [dict get $trim_result note]]
}

proc ::model_bench::report {result} {
    set p [dict get $result parameters]
    if {![dict get $result accepted]} {
        puts "[string map {= {}} [dict get $result note]], so the model runs at the nearest code [dict get $result code]"
    }
    puts [format "error_mv = %.4f" [dict get $result error_mv]]
    puts "code = [dict get $result code]"
    puts [format "model_tc_ppm = %.3f" [dict get $result model_tc_ppm]]
    puts [format "unit_ohm = %.3f" [dict get $p RU_OHM]]
    puts [format "unit_tc1_ppm = %.3f" [expr {[dict get $p RU_TC1] * 1e6}]]
    puts [format "slope_n = %.5f" [dict get $p SLOPE_N0]]
    puts [format "vgs5_mv = %.3f" [expr {[dict get $p VGS5_V0] * 1000.0}]]
    puts [format "vgs5_slope_uv_per_k = %.2f" [expr {[dict get $p VGS5_S1] * 1e6}]]
    puts [format "sink_share = %.5f" [dict get $p SINK_F]]
    puts [format "copy_ptat = %.5f" [dict get $p A_COPY]]
    puts [format "copy_ntat = %.5f" [dict get $p B_COPY]]
    puts [format "offset_uv = %.2f" [expr {[dict get $p OFFSET_V0] * 1e6}]]
    puts [format "line_mv_per_v = %.3f" [expr {[dict get $p LINE_V_PER_V] * 1000.0}]]
    puts [format "startup_delay_us = %.3f" [expr {[dict get $p STARTUP_DELAY_S] * 1e6}]]
    puts [format "startup_tau_us = %.3f" [expr {[dict get $p STARTUP_TAU_S] * 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::model_bench::report [::model_bench::run]} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
