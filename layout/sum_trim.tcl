source [file join [file dirname [file normalize [info script]]] .. trim ladder_taps.tcl]

# device sizes (um), as in the schematic
set switch_n {sg13_lv_nmos w 1 l 0.5}
set switch_p {sg13_lv_pmos w 1 l 0.5}
set unit_w 2
set whole_rows 3

# spacing (um) of the substrate rings from the resistor bodies, of the tap channels from the
# rings, of the switch columns and of the tracks
set ring_side 0.8
set ring_end 1.2
set channel_clear 0.6
set column_pitch 3.0
set track_pitch 0.5

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc extent {name} {
    select cell $name
    set bbox [select bbox]
    select clear
    return $bbox
}

# a metal2 bar between two resistor ends, inside their contact pads
proc bar {end1 end2} {
    lassign $end1 x1 y1
    lassign $end2 x2 y2
    rect metal2 [expr {min($x1, $x2) - 0.14}] [expr {min($y1, $y2) - 0.14}] \
        [expr {max($x1, $x2) + 0.14}] [expr {max($y1, $y2) + 0.14}]
}

# a vertical metal3 line from a via at (x, y) to its net's track
proc drop {net x y} {
    global track reach
    set level [dict get $track $net]
    set side [expr {$level < $y ? -0.15 : 0.15}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - $side}] [expr {$x + 0.1}] [expr {$level + $side}]
    cut via3 $x $level
    dict lappend reach $net $x
}

set segments [llength $::ladder::cut_lengths_um]
set unit_l $::ladder::unit_l_um
set per_row [expr {$::ladder::whole_units / $whole_rows}]
if {$per_row * $whole_rows != $::ladder::whole_units || $per_row % 2 == 0} {
    error "$::ladder::whole_units whole units do not fill $whole_rows rows of an odd count"
}
if {$segments % 2 == 0} {
    error "$segments segments would put the ladder top at the lower end of the cut row"
}
if {$segments + 1 > $per_row} {
    error "$segments segments and the fraction do not fit in a row of $per_row"
}
set right [expr {$per_row + 1}]

load sum_trim -silent

# whole rows
box 0 0 0 0
magic::gencell sg13g2::rppd whole w $unit_w l $unit_l nx [expr {$per_row + 2}] m $whole_rows bar 0 guard 0
proc whole_top {column row} {
    return [pin whole/R1_${column}_$row]
}
proc whole_bottom {column row} {
    return [pin whole/R2_${column}_$row]
}
set top_row [expr {$whole_rows - 1}]
lassign [whole_top 0 0] x0 top0
lassign [whole_bottom 0 0] - bottom0
lassign [whole_top 1 0] x1 -
set pitch [expr {$x1 - $x0}]
proc column_x {column} {
    return [expr {$::x0 + $column * $::pitch}]
}
set label_offset [expr {($top0 - $bottom0 - $unit_l) / 2.0}]

# cut row
# dummy, fillers, segment 31 down to 1 and the fraction from left to right, lower ends aligned
set lengths [dict create 0 $unit_l $right $unit_l $per_row $::ladder::fraction_l_um]
for {set k 1} {$k <= $segments} {incr k} {
    dict set lengths [expr {$per_row - $k}] [lindex $::ladder::cut_lengths_um [expr {$k - 1}]]
}
set first_segment [expr {$per_row - $segments}]
for {set column 1} {$column < $first_segment} {incr column} {
    dict set lengths $column $unit_l
}
set longest [tcl::mathfunc::max {*}[dict values $lengths]]

# the tap channels, odd taps between the whole rows and the cut row, even taps under the
# cut row, so that no tap line passes over a resistor body
set whole_ring_bottom [expr {$bottom0 + $label_offset - $ring_end}]
set y [expr {$whole_ring_bottom - $channel_clear}]
for {set k $segments} {$k > 0} {incr k -2} {
    dict set track tap$k $y
    set y [expr {$y - $track_pitch}]
}
set odd_bottom [expr {$y + $track_pitch}]
set cut_ring_top [expr {$odd_bottom - $channel_clear}]
set cut_base [expr {$cut_ring_top - $ring_end - $longest}]
set cut_ring_bottom [expr {$cut_base - $ring_end}]
set even_top [expr {$cut_ring_bottom - $channel_clear}]
set y $even_top
for {set k [expr {$segments - 1}]} {$k >= 0} {incr k -2} {
    dict set track tap$k $y
    set y [expr {$y - $track_pitch}]
}
set even_bottom [expr {$y + $track_pitch}]

# the generator centres a body on its origin and rounds each half to the 5 nm grid, so
# a length that is an odd multiple of 5 nm is drawn 5 nm short and its upper half stretched
set drawn {}
dict for {column l} $lengths {
    set name cut$column
    set steps [expr {round($l / 0.005)}]
    set short [expr {$steps % 2}]
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $unit_w l [expr {($steps - $short) * 0.005}] nx 1 bar 0 guard 0
    set cell [instance list celldef $name]
    if {[dict exists $drawn $cell]} {
        if {[dict get $drawn $cell] != $l} {
            error "$cell is shared by lengths [dict get $drawn $cell] and $l"
        }
    } elseif {$short} {
        load $cell
        box -5um 0 5um 10um
        select area
        stretch n 0.005um
        select clear
        load sum_trim
    }
    dict set drawn $cell $l
    lassign [pin $name/R2] x y
    shift $name [expr {[column_x $column] - $x}] [expr {$cut_base - $label_offset - $y}]
}
proc cut_top {column} {
    return [pin cut$column/R1]
}
proc cut_bottom {column} {
    return [pin cut$column/R2]
}

# serpentine from vss
set row $top_row
set column 1
set step 1
bar [whole_top 0 $row] [whole_top 1 $row]
for {set unit 0} {$unit < $::ladder::whole_units} {incr unit} {
    set index [expr {$unit % $per_row}]
    set next [expr {$column + $step}]
    if {$index == $per_row - 1} {
        if {$row > 0} {
            bar [whole_bottom $column $row] [whole_top $column [expr {$row - 1}]]
            incr row -1
            set step [expr {-$step}]
        }
        continue
    }
    if {$index % 2 == 0} {
        bar [whole_bottom $column $row] [whole_bottom $next $row]
    } else {
        bar [whole_top $column $row] [whole_top $next $row]
    }
    set column $next
}
bar [whole_bottom $per_row 0] [cut_top $per_row]

# taps
set taps {}
for {set k 0} {$k < $segments} {incr k} {
    set column [expr {$per_row - $k}]
    if {$k % 2 == 0} {
        set ends [list [cut_bottom $column] [cut_bottom [expr {$column - 1}]]]
    } else {
        set ends [list [cut_top $column] [cut_top [expr {$column - 1}]]]
    }
    bar {*}$ends
    lappend taps [list [expr {[column_x $column] - $pitch / 2.0}] [lindex $ends 0 1]]
}
# top, from the upper end of the last segment out over the gap beside it
lassign [cut_top $first_segment] x y
set x [expr {$x - $pitch / 2.0}]
bar [list [expr {$x - 0.06}] $y] [cut_top $first_segment]
lappend taps [list $x $y]

# substrate rings, one around the whole rows and one around the cut row
set ring_left [expr {[column_x 0] - $unit_w / 2.0 - $ring_side}]
set ring_right [expr {[column_x $right] + $unit_w / 2.0 + $ring_side}]
lassign [whole_top 0 $top_row] - y
set whole_ring_top [expr {$y - $label_offset + $ring_end}]
foreach {bottom top} [list $whole_ring_bottom $whole_ring_top $cut_ring_bottom $cut_ring_top] {
    box [um $ring_left] [um $bottom] [um $ring_right] [um $top]
    sg13g2::subconn_guard_draw
}
set left_edge [expr {$ring_left - 0.15}]

# dummies, fillers and the vss end of the serpentine, strapped on metal1 from their heads
# sideways to the rings, so that no line crosses a body
proc strap_to_ring {end x} {
    lassign $end head_x y
    rect metal1 [expr {min($head_x, $x)}] [expr {$y - 0.1}] [expr {max($head_x, $x)}] [expr {$y + 0.1}]
}
foreach end {cut_top cut_bottom} {
    bar [$end 0] [$end [expr {$first_segment - 1}]]
    strap_to_ring [$end 0] $ring_left
    strap_to_ring [$end $right] $ring_right
}
for {set row 0} {$row < $whole_rows} {incr row} {
    foreach end {whole_top whole_bottom} {
        strap_to_ring [$end 0 $row] $ring_left
        strap_to_ring [$end $right $row] $ring_right
    }
}

# switch columns
# each column is one transmission gate with a line on the left (a), the gate lines in the middle
# and a line on the right (b), all on metal3
# groups 0 and 1 form the lower bank with pmos above nmos, and groups 2 and 3 the upper bank with
# nmos above pmos, so that the pmos of both banks face the tracks they share
set columns {}
for {set group 0} {$group < 4} {incr group} {
    for {set fine 0} {$fine < 8} {incr fine} {
        lappend columns [list fine [expr {8 * $group + $fine}]]
    }
    lappend columns [list coarse $group]
}
set per_bank [expr {[llength $columns] / 2}]
set last [expr {$per_bank - 1}]
set first_x [expr {$ring_right + 4.0}]
proc switch_x {index} {
    return [expr {$::first_x + ($index % $::per_bank) * $::column_pitch}]
}

# tracks on metal4, the lower bank's selects below it, the upper bank's above it, and between
# the banks the even taps, the pmos selects that both banks share and the odd taps, so that
# the tap channels of the ladder run straight on to the switches
set below {vtap bus sel_coarse0 sel_coarse1}
set shared {sel_coarse_n0 sel_coarse_n1}
set above {}
for {set j 0} {$j < 8} {incr j} {
    lappend below sel_fine$j
    lappend shared sel_fine_n$j
    lappend above sel_fine$j/upper
}
lappend shared sel_coarse_n2 sel_coarse_n3
lappend above sel_coarse2 sel_coarse3 bus/upper vtap/upper

set y [expr {$even_top + 2 * $track_pitch}]
foreach net $shared {
    dict set track $net $y
    set y [expr {$y + $track_pitch}]
}
if {$y > $odd_bottom - $track_pitch} {
    error "the pmos selects do not fit beside the cut row"
}
set pmos_y(lower) [expr {$even_bottom - 2.6}]
set nmos_y(lower) [expr {$pmos_y(lower) - 4.2}]
set y [expr {$nmos_y(lower) - 1.5 - ([llength $below] - 1) * $track_pitch}]
set vss_y [expr {$y - 1.2}]
foreach net $below {
    dict set track $net $y
    set y [expr {$y + $track_pitch}]
}
set pmos_y(upper) [expr {[dict get $track tap$segments] + 2.6}]
set nmos_y(upper) [expr {$pmos_y(upper) + 4.2}]
set y [expr {$nmos_y(upper) + 2.0}]
foreach net $above {
    dict set track $net $y
    set y [expr {$y + $track_pitch}]
}
set vdd_bottom [expr {max($y, $whole_ring_top + 0.5)}]
foreach group {0 1 2 3} {
    dict set track bus$group [dict get $track [expr {$group < 2 ? "bus" : "bus/upper"}]]
}
dict unset track bus
dict unset track bus/upper

set index 0
foreach column $columns {
    lassign $column kind number
    set bank [expr {$index < $per_bank ? "lower" : "upper"}]
    set x [switch_x $index]
    set nmos $nmos_y($bank)
    set pmos $pmos_y($bank)
    set ring(n$index) [place n$index $x $nmos 0 $switch_n guard 1]
    set ring(p$index) [place p$index $x $pmos 1 $switch_p guard 1]
    lassign [pin n$index/D] a_x -
    lassign [pin n$index/S] b_x -
    lassign [pin n$index/G] gate_x n_top
    lassign [pin p$index/G] - p_top
    set n_bottom [expr {2 * $nmos - $n_top}]
    set p_bottom [expr {2 * $pmos - $p_top}]
    foreach line_x [list $a_x $b_x] {
        cut via2 $line_x $nmos
        cut via2 $line_x $pmos
        rect metal3 [expr {$line_x - 0.1}] [expr {min($nmos, $pmos) - 0.15}] \
            [expr {$line_x + 0.1}] [expr {max($nmos, $pmos) + 0.15}]
    }

    # the gate contacts are under the metal2 minimum area, so each grows away from the channel
    foreach y [list $n_top $p_top] {
        rect metal2 [expr {$gate_x - 0.14}] [expr {$y - 0.145}] [expr {$gate_x + 0.14}] [expr {$y + 0.45}]
    }
    foreach y [list $n_bottom $p_bottom] {
        rect metal2 [expr {$gate_x - 0.14}] [expr {$y + 0.145}] [expr {$gate_x + 0.14}] [expr {$y - 0.45}]
    }

    if {$bank eq "lower"} {
        set n_gate $n_bottom
        set p_gate $p_top
        set copy ""
    } else {
        set n_gate $n_top
        set p_gate $p_bottom
        set copy /upper
    }
    cut via2 $gate_x $n_gate
    cut via2 $gate_x $p_gate
    if {$kind eq "fine"} {
        drop tap$number $a_x $pmos
        drop bus[expr {$number / 8}] $b_x $nmos
        drop sel_fine[expr {$number % 8}]$copy $gate_x $n_gate
        drop sel_fine_n[expr {$number % 8}] $gate_x $p_gate
    } else {
        drop bus$number $a_x $nmos
        drop vtap$copy $b_x $nmos
        drop sel_coarse$number $gate_x $n_gate
        drop sel_coarse_n$number $gate_x $p_gate
    }
    incr index
}

# body ties
# the nmos rings of each bank are strapped to each other and to vss, the pmos rings to vdd,
# and the pmos of a bank share one nwell
set vss_x [expr {[switch_x 0] - $column_pitch}]
set vdd_x [expr {[switch_x $last] + $column_pitch}]
foreach start [list 0 $per_bank] bank {lower upper} {
    set end [expr {$start + $last}]
    foreach device {n p} y [list $nmos_y($bank) $pmos_y($bank)] {
        for {set index $start} {$index < $end} {incr index} {
            lassign $ring($device$index) - - from -
            lassign $ring($device[expr {$index + 1}]) to - - -
            rect metal1 $from [expr {$y - 0.15}] $to [expr {$y + 0.15}]
        }
    }
    lassign $ring(n$start) to - - -
    rect metal1 [expr {$vss_x - 0.15}] [expr {$nmos_y($bank) - 0.15}] $to [expr {$nmos_y($bank) + 0.15}]
    lassign $ring(p$end) - - from -
    rect metal1 $from [expr {$pmos_y($bank) - 0.15}] [expr {$vdd_x + 0.15}] [expr {$pmos_y($bank) + 0.15}]
    lassign [extent p$start] well_left well_bottom - well_top
    lassign [extent p$end] - - well_right -
    rect nwell $well_left $well_bottom $well_right $well_top
}
wire metal1 0.3 $vss_x $nmos_y(upper) $vss_x $vss_y
rect metal2 [expr {$vss_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$vss_x + 0.2}] [expr {$vss_y + 0.2}]
cut via1 $vss_x $vss_y
cut via2 $vss_x $vss_y

# both rings down to the vss rail at their sides, clear of the tap tracks
foreach x [list $ring_left $ring_right] {
    wire metal1 0.3 $x $whole_ring_bottom $x $cut_ring_top
    wire metal1 0.3 $x $cut_ring_bottom $x $vss_y
    rect metal2 [expr {$x - 0.2}] [expr {$vss_y - 0.2}] [expr {$x + 0.2}] [expr {$vss_y + 0.2}]
    cut via1 $x $vss_y
    cut via2 $x $vss_y
}

# rails
set right_edge [expr {$vdd_x + 1.0}]
port_label vdd metal3 $left_edge $vdd_bottom $right_edge [expr {$vdd_bottom + 1.0}]
port_label vss metal3 $left_edge [expr {$vss_y - 0.5}] $right_edge [expr {$vss_y + 0.5}]
set y [expr {$vdd_bottom + 0.5}]
wire metal1 0.3 $vdd_x $pmos_y(lower) $vdd_x $y
rect metal2 [expr {$vdd_x - 0.2}] [expr {$y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$y + 0.2}]
cut via1 $vdd_x $y
cut via2 $vdd_x $y

# taps out of the ladder to their channels
set k 0
foreach tap $taps {
    lassign $tap x y
    cut via2 $x $y
    drop tap$k $x $y
    incr k
}

# upper copies of the fine selects and vtap, joined to the labelled tracks on metal5
set joins {}
foreach name [dict keys $track */upper] {
    set net [lindex [split $name /] 0]
    set x [expr {[tcl::mathfunc::max {*}[dict get $reach $name]] + 0.6}]
    dict lappend reach $name $x
    dict lappend reach $net $x
    lappend joins [list $x [dict get $track $net] [dict get $track $name]]
}

# tracks, with the selects and vtap out to the right edge
dict for {name level} $track {
    set xs [dict get $reach $name]
    set from [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set to [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {![string match tap* $name] && ![string match bus* $name] && ![string match */upper $name]} {
        set to $right_edge
        port_label $name metal4 [expr {$to - 0.6}] [expr {$level - 0.1}] $to [expr {$level + 0.1}]
    }
    if {$name eq "tap$segments"} {
        set from $left_edge
        port_label top metal4 $from [expr {$level - 0.1}] [expr {$from + 0.6}] [expr {$level + 0.1}]
    }
    rect metal4 $from [expr {$level - 0.1}] $to [expr {$level + 0.1}]
}
foreach join $joins {
    lassign $join x low high
    cut via4 $x $low
    cut via4 $x $high
    rect metal5 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
}

select top cell
gds write $out/sum_trim.gds
quit -noprompt
