package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

namespace eval ::fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable reference_c 27.0
    variable widlar_n 8
    variable r1_units 31
    variable r2_units 78
    variable vdd_on 1.0
}

proc ::fit::fail {code message} {
    return -level 2 -code error -errorcode [list FIT $code] $message
}

proc ::fit::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

# least squares: one row of regressors for each observation
proc ::fit::linear {design observations what} {
    set count [llength $observations]
    if {[llength $design] != $count} {
        fail SHAPE "$what has [llength $design] rows of regressors for $count observations"
    }
    set width [llength [lindex $design 0]]
    if {$count < $width + 1} {
        fail SHORT "$what has $count points, at least [expr {$width + 1}] are needed for $width coefficients"
    }

    # each regressor is scaled to a largest magnitude of 1, so that the pivots compare with 1
    set scales {}
    for {set j 0} {$j < $width} {incr j} {
        set largest 0.0
        foreach regressors $design {
            set largest [expr {max($largest, abs([lindex $regressors $j]))}]
        }
        if {$largest == 0.0} {
            fail SINGULAR "$what does not determine coefficient $j"
        }
        lappend scales $largest
    }
    set design [lmap regressors $design {lmap value $regressors scale $scales {expr {$value / $scale}}}]

    # normal equations
    set matrix {}
    for {set i 0} {$i < $width} {incr i} {
        set row {}
        for {set j 0} {$j <= $width} {incr j} {
            set sum 0.0
            foreach regressors $design y $observations {
                set right [expr {$j < $width ? [lindex $regressors $j] : $y}]
                set sum [expr {$sum + [lindex $regressors $i] * $right}]
            }
            lappend row $sum
        }
        lappend matrix $row
    }

    # gauss-jordan with partial pivoting
    for {set column 0} {$column < $width} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $width} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-9 * $count} {
            fail SINGULAR "$what does not determine coefficient $column"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set lead [lindex $matrix $column $column]
        lset matrix $column [lmap value [lindex $matrix $column] {expr {$value / $lead}}]
        for {set i 0} {$i < $width} {incr i} {
            if {$i != $column} {
                set factor [lindex $matrix $i $column]
                lset matrix $i [lmap value [lindex $matrix $i] pivot_value [lindex $matrix $column] {
                    expr {$value - $factor * $pivot_value}
                }]
            }
        }
    }
    return [lmap row $matrix scale $scales {expr {[lindex $row end] / $scale}}]
}

# y = c0 + c1 x + ... + cn x^n over rows of {x y}
proc ::fit::polynomial {rows degree what} {
    set rows [::measure::rows $rows 2 [expr {$degree + 2}] $what]
    set design {}
    set observations {}
    foreach row $rows {
        lassign $row x y
        set powers {}
        for {set power 0} {$power <= $degree} {incr power} {
            lappend powers [expr {$x ** $power}]
        }
        lappend design $powers
        lappend observations $y
    }
    return [linear $design $observations $what]
}

proc ::fit::evaluate {coefficients x} {
    set sum 0.0
    set power 0
    foreach coefficient $coefficients {
        set sum [expr {$sum + $coefficient * $x ** $power}]
        incr power
    }
    return $sum
}

# largest |fit - y| over the rows
proc ::fit::residual {coefficients rows} {
    set worst 0.0
    foreach row $rows {
        lassign $row x y
        set worst [expr {max($worst, abs([evaluate $coefficients $x] - $y))}]
    }
    return $worst
}

# rows of {x1 x2 ... y}: y = b1 x1 + b2 x2 + ...
proc ::fit::terms {rows what} {
    set width [llength [lindex $rows 0]]
    if {$width < 2} {
        fail SHAPE "$what has no regressor column"
    }
    set rows [::measure::rows $rows $width $width $what]
    set design [lmap row $rows {lrange $row 0 end-1}]
    set observations [lmap row $rows {lindex $row end}]
    return [linear $design $observations $what]
}

# interpolated times at which the waveform rises through level
proc ::fit::rising {rows column level} {
    set times {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$v0 < $level && $value >= $level} {
                lappend times [expr {$t0 + ($level - $v0) * ($t - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $t $value]
    }
    return $times
}

# interpolated times at which the waveform falls through level
proc ::fit::falling {rows column level} {
    set negated [lmap row $rows {lreplace $row $column $column [expr {-[lindex $row $column]}]}]
    return [rising $negated $column [expr {-$level}]]
}

# delay after the event at time start and the time constant of 1 - exp(-(t - delay) / tau), from
# the output in column 2, through the last rise past 50 % of the final output and the next rise
# past 90 %. the core can lift the output for a while and let it fall back, and the fit follows
# the rise that stays.
proc ::fit::rise {rows start what} {
    set final [lindex $rows end 2]
    if {$final <= 0} {
        fail VALUE "$what ends at $final V"
    }
    set half [lindex [rising $rows 2 [expr {0.5 * $final}]] end]
    if {$half eq ""} {
        fail NEVER "$what never rises through half its final value"
    }
    set ninety {}
    foreach t [rising $rows 2 [expr {0.9 * $final}]] {
        if {$t >= $half} {
            set ninety $t
            break
        }
    }
    if {$ninety eq ""} {
        fail NEVER "$what never rises through 90 % of its final value"
    }
    set tau [expr {($ninety - $half) / log(5.0)}]
    set delay [expr {$half - $start - $tau * log(2.0)}]
    return [dict create half_s $half delay_s $delay tau_s $tau final_v $final]
}

# start-up from rows of {time vdd vref}, timed from vdd passing vdd_on
proc ::fit::startup {rows} {
    variable vdd_on
    set rows [::measure::rows $rows 3 10 "start-up waveform"]
    ::measure::ascending $rows "start-up waveform"
    set on [lindex [rising $rows 1 $vdd_on] 0]
    if {$on eq ""} {
        fail NEVER "the supply of the start-up waveform never rises through $vdd_on V"
    }
    return [dict merge [rise $rows $on "start-up waveform"] [dict create on_s $on]]
}

# release from power-down from rows of {time pd vref}, timed from pd falling through half the
# level that it starts at
proc ::fit::release {rows} {
    set rows [::measure::rows $rows 3 10 "release waveform"]
    ::measure::ascending $rows "release waveform"
    set high [lindex $rows 0 1]
    if {$high <= 0} {
        fail VALUE "pd starts at $high V in the release waveform, so it is never released"
    }
    set edge [lindex [falling $rows 1 [expr {0.5 * $high}]] 0]
    if {$edge eq ""} {
        fail NEVER "pd never falls in the release waveform"
    }
    set result [rise $rows $edge "release waveform"]
    if {[dict get $result half_s] <= $edge} {
        fail ORDER "the release waveform is past half its final value before pd falls"
    }
    return [dict merge $result [dict create edge_s $edge]]
}

# dc line sensitivity from rows of {vdd vref}
proc ::fit::line {rows} {
    set rows [::measure::rows $rows 2 2 "line table"]
    ::measure::ascending $rows "line table"
    lassign [lindex $rows 0] low_vdd low_vref
    lassign [lindex $rows end] high_vdd high_vref
    return [expr {($high_vref - $low_vref) / ($high_vdd - $low_vdd)}]
}

# every coefficient of the model from the block tables
#   cores: {celsius v(s2) vgs5 top_p top_n floor}, the currents that each core's copy puts into
#   the ladder top and the floor sink's current into node x
#   ladder: {code vtap isum} at 27 C; ladder_tc: {celsius vtap isum} at the trimmed code
#   buffer: {celsius out in}; line: {vdd vref}; startup: {time vdd vref}; release: {time pd vref}
proc ::fit::model {tables code vdd} {
    variable reference_c
    variable widlar_n
    variable r1_units
    variable r2_units
    variable vdd_on

    foreach name {cores ladder ladder_tc buffer line startup release} {
        if {![dict exists $tables $name]} {
            fail MISSING "the fit has no $name table"
        }
    }

    set taps $::ladder::taps
    set cores [::measure::rows [dict get $tables cores] 6 8 "core table"]
    ::measure::ascending $cores "core table"
    set ladder [::measure::rows [dict get $tables ladder] 3 $::ladder::codes "ladder table"]
    if {[llength $ladder] != $::ladder::codes} {
        fail SHAPE "ladder table has [llength $ladder] codes, $::ladder::codes expected"
    }
    set ladder_tc [::measure::rows [dict get $tables ladder_tc] 3 5 "ladder temperature table"]
    set buffer [::measure::rows [dict get $tables buffer] 3 5 "buffer table"]

    # rppd unit from the ladder at the trimmed code
    set unit_rows {}
    foreach row $ladder_tc {
        lassign $row celsius vtap isum
        if {$isum == 0} {
            fail VALUE "ladder temperature table has no current at $celsius C"
        }
        lappend unit_rows [list [expr {$celsius - $reference_c}] [expr {$vtap / abs($isum) / [lindex $taps $code]}]]
    }
    lassign [polynomial $unit_rows 2 "rppd unit against temperature"] unit tc1 tc2
    set p [dict create RU_OHM $unit RU_TC1 [expr {$tc1 / $unit}] RU_TC2 [expr {$tc2 / $unit}]]

    # ladder as built, in units
    set tap_units {}
    set index 0
    foreach row $ladder {
        lassign $row point vtap isum
        if {$point != $index} {
            fail SHAPE "ladder table lists code $point in place $index"
        }
        if {$isum == 0} {
            fail VALUE "ladder table has no current at code $index"
        }
        lappend tap_units [expr {$vtap / abs($isum) / $unit}]
        incr index
    }
    dict set p TAP_UNITS $tap_units

    # widlar slope factor and vgs5
    set slope_rows {}
    set vgs_rows {}
    foreach row $cores {
        lassign $row celsius vs2 vgs5
        set dt [expr {$celsius - $reference_c}]
        lappend slope_rows [list $dt [expr {$vs2 / ([thermal_voltage $celsius] * log($widlar_n))}]]
        lappend vgs_rows [list $dt $vgs5]
    }
    lassign [polynomial $slope_rows 2 "widlar slope factor"] n0 n1 n2
    lassign [polynomial $vgs_rows 2 "vgs5 against temperature"] v0 s1 s2
    dict set p SLOPE_N0 $n0
    dict set p SLOPE_N1 $n1
    dict set p SLOPE_N2 $n2
    dict set p VGS5_V0 $v0
    dict set p VGS5_S1 $s1
    dict set p VGS5_S2 $s2

    # the ptat copy a of the R1 current, the floor sink's share of it, then the ntat copy b of
    # Vgs5 over R2 and the floor sink together. the sink copies the widlar gate through a device
    # of another size, so its share moves with temperature.
    set ptat_rows {}
    set sink_rows {}
    set ntat_rows {}
    foreach row $cores {
        lassign $row celsius vs2 vgs5 top_p top_n floor
        set dt [expr {$celsius - $reference_c}]
        set ru [expr {$unit * (1.0 + [dict get $p RU_TC1] * $dt + [dict get $p RU_TC2] * $dt * $dt)}]
        set widlar [expr {[evaluate [list $n0 $n1 $n2] $dt] * [thermal_voltage $celsius] * log($widlar_n) / ($r1_units * $ru)}]
        set vgs_term [expr {[evaluate [list $v0 $s1 $s2] $dt] / ($r2_units * $ru)}]
        lappend ptat_rows [list $widlar [expr {abs($top_p)}]]
        lappend sink_rows [list $dt [expr {abs($floor) / $widlar}]]
        lappend ntat_rows [list $vgs_term [expr {abs($floor)}] [expr {abs($top_n)}]]
    }
    lassign [terms $ptat_rows "ptat copy"] a_copy
    lassign [polynomial $sink_rows 2 "floor sink share"] f0 f1 f2
    lassign [terms $ntat_rows "ntat copy"] scaled_r2 b_copy
    dict set p A_COPY $a_copy
    dict set p SINK_F0 $f0
    dict set p SINK_F1 $f1
    dict set p SINK_F2 $f2
    dict set p B_COPY $b_copy
    dict set p R2_SCALE [expr {$scaled_r2 / $b_copy}]

    # buffer offset
    set offset_rows [lmap row $buffer {
        list [expr {[lindex $row 0] - $reference_c}] [expr {[lindex $row 1] - [lindex $row 2]}]
    }]
    lassign [polynomial $offset_rows 1 "buffer offset"] os0 os1
    dict set p OFFSET_V0 $os0
    dict set p OFFSET_S1 $os1

    dict set p LINE_V_PER_V [line [dict get $tables line]]
    dict set p VDD_FIT $vdd
    dict set p VDD_ON $vdd_on
    set startup [startup [dict get $tables startup]]
    dict set p STARTUP_DELAY_S [dict get $startup delay_s]
    dict set p STARTUP_TAU_S [dict get $startup tau_s]
    set release [release [dict get $tables release]]
    dict set p RELEASE_DELAY_S [dict get $release delay_s]
    dict set p RELEASE_TAU_S [dict get $release tau_s]
    dict set p T0_C $reference_c
    dict set p WIDLAR_N $widlar_n
    dict set p R1_UNITS $r1_units
    dict set p R2_UNITS $r2_units
    return $p
}

# the coefficients as SystemVerilog, included inside the model's core
proc ::fit::svh {parameters comment} {
    set lines [list "// generated by model/fit.tcl: $comment"]
    foreach name [lsort [dict keys $parameters]] {
        if {$name ne "TAP_UNITS"} {
            lappend lines [format "localparam real %s = %.10g;" $name [dict get $parameters $name]]
        }
    }
    lappend lines "" "function automatic real tap_units(input int code);" "    case (code)"
    set code 0
    foreach units [dict get $parameters TAP_UNITS] {
        lappend lines [format "        %d: return %.8f;" $code $units]
        incr code
    }
    lappend lines "        default: return 0.0;" "    endcase" "endfunction"
    return [join $lines \n]\n
}

package provide fit 1.0
