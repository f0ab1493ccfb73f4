# device sizes (um), as in the schematic, w per finger
set unit   {sg13_lv_nmos w 10 l 8 nf 8}
set mirror {sg13_lv_pmos w 16 l 16 nf 1}
set sink   {sg13_lv_nmos w 10 l 4 nf 1}
set mc     {sg13_lv_nmos w 10 l 4 nf 4}
set mf     {sg13_lv_nmos w 0.5 l 16 nf 1}
set ms     {sg13_lv_nmos w 5 l 2 nf 1}
set r1     {rppd w 2 l 7.4}
set c1     {cap_cmim w 12 l 12}
set cut    {sg13_lv_nmos w 1 l 0.5 nf 1}
set clamp  {sg13_lv_nmos w 0.15 l 0.5 nf 1}
set detect {sg13_lv_nmos w 0.3 l 3 nf 1}
set pullup {sg13_lv_pmos w 0.15 l 8 nf 1}
set r1_units 31
set r1_dummies 2
# unit    m1 is one unit and m2 eight, each unit eight 10 um fingers
# mirror  one finger of m3, m4, ma or mb5, two each but one of mb5
# sink    one finger of the floor sink, mfl and mfls in series, twice
# r1      31 units in series, 54 mV / 30.7 k
# cut     mcs, opens mc's drain from pg in power-down
# clamp   md1c and mngc, pull d1 and ng to vss late in power-down
# detect  mdet, pulls hold low once d1 is up
# pullup  mpc, holds pg at vdd in power-down

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc half_size {ring} {
    lassign $ring left bottom right top
    return [list [expr {($right - $left) / 2.0}] [expr {($top - $bottom) / 2.0}]]
}

proc strips {x fingers pitch parity} {
    set result {}
    for {set k $parity} {$k <= $fingers} {incr k 2} {
        lappend result [expr {$x + ($k - $fingers / 2.0) * $pitch}]
    }
    return $result
}

# a metal4 line between two metal3 points
proc trunk {x from to} {
    via via3 $x $from
    wire metal4 0.3 $x $from $x $to
    via via3 $x $to
}

# from a metal3 point (rise) or a device's metal2 strap (drop) to one channel track
# a metal3 pad that only joins two cuts is 0.4 um, because 0.3 um is under the M3.d area
proc rise {net x y} {
    global track reach
    trunk $x $y $track($net)
    lappend reach($net) $x
}

proc drop {net x y} {
    via via2 $x $y 0.4
    rise $net $x $y
}

load ptat_core -silent

# the gate straps of a multi-finger device come within 0.11 um of full-height
# source and drain straps (M2.b), so those are drawn at 90 % of the finger
set nmos {guard 1 conn_gates 1 viasrc 90 viadrn 90}

# the kit puts the gate contacts of a 0.15 um wide, 0.5 um long device 0.14 um from
# its drain and source metal1 (M1.b), so they are moved out; the long narrow devices
# keep their gate straps to the middle half instead
set short {guard 1 gate_to_polycont 0.34}
set long {guard 1 polycov 50 viagate 50}

# widlar array
# m1 in the centre of m2's eight units, full dummy units above and below,
# two-finger dummies at the sides, all in one orientation on shared rings;
# a column of two sink fingers on each side of m1 holds the floor sink in
# m1's row and dummies of the same finger in the other rows
lassign [half_size [place m1 0 0 0 $unit {*}$nmos]] unit_x unit_y
set pitch [expr {[lindex [pin m1/S1] 0] - [lindex [pin m1/D0] 0]}]
set gate_y [lindex [pin m1/G] 1]
set side_x [expr {$unit_x - 3 * $pitch}]
lassign [half_size [place mfl_0 0 0 0 $sink {*}$nmos]] sink_x sink_y
if {abs($sink_y - $unit_y) > 0.001} {
    error "sink finger ring is [expr {2 * $sink_y}] um high, the array's unit [expr {2 * $unit_y}] um"
}
set sink_pitch [expr {[lindex [pin mfl_0/S] 0] - [lindex [pin mfl_0/D] 0]}]
set wing [expr {2 * $unit_x + 4 * $sink_x}]
set column_x [list [expr {-$wing - $unit_x - $side_x}] [expr {-$wing}] 0 \
    $wing [expr {$wing + $unit_x + $side_x}]]
set sink_column_x [lmap offset {-3 -1 1 3} {expr {$offset * $sink_x + ($offset < 0 ? -$unit_x : $unit_x)}}]
set row_y [lmap row {0 1 2 3 4} {expr {($row - 2) * 2 * $unit_y}}]
set array_left [expr {[lindex $column_x 0] - $side_x}]
set array_right [expr {[lindex $column_x 4] + $side_x}]
set array_bottom [expr {[lindex $row_y 0] - $unit_y}]
set array_top [expr {[lindex $row_y 4] + $unit_y}]

# every finger strip of a dummy to its ring on metal1, over the gate strap
proc tie_dummy {x y fingers pitch} {
    global unit_y
    foreach strip [concat [strips $x $fingers $pitch 0] [strips $x $fingers $pitch 1]] {
        rect metal1 [expr {$strip - 0.15}] [expr {$y + $unit_y - 0.9}] \
            [expr {$strip + 0.15}] [expr {$y + $unit_y}]
    }
}

set count 0
foreach row {0 1 2 3 4} {
    foreach column {0 1 2 3 4} {
        set x [lindex $column_x $column]
        set y [lindex $row_y $row]
        set fingers [expr {$column % 4 == 0 ? 2 : 8}]
        if {$row == 2 && $column == 2} {
            continue
        } elseif {$row % 4 == 0 || $column % 4 == 0} {
            place dummy_${row}_$column $x $y 0 $unit {*}$nmos nf $fingers
            tie_dummy $x $y $fingers $pitch
        } else {
            place m2_$count $x $y 0 $unit {*}$nmos
            incr count
        }
    }
}

# sink columns
# mfl outside and mfls inside on each side, so that both have their centroid at m1's
set sink_names {mfl_0 mfls_0 mfls_1 mfl_1}
foreach row {0 1 2 3 4} {
    set y [lindex $row_y $row]
    foreach x $sink_column_x name $sink_names position {0 1 2 3} {
        if {$row != 2} {
            place sink_dummy_${row}_$position $x $y 0 $sink {*}$nmos
            tie_dummy $x $y 1 $sink_pitch
            continue
        }
        if {$name eq "mfl_0"} {
            shift $name $x $y
        } else {
            place $name $x $y 0 $sink {*}$nmos
        }
        set sink_ring($name) [list [expr {$x - $sink_x}] [expr {$y - $sink_y}] \
            [expr {$x + $sink_x}] [expr {$y + $sink_y}]]
    }
}

# mirror row
# m3 (a), ma (c), m4 (b) and mb5 (e) fingers as acbebca, mb5 in the middle,
# so that every device has its centroid at the row's centre; a dummy finger at each end
set roles {dummy a c b e b c a dummy}
set last [expr {[llength $roles] - 1}]
lassign [half_size [place mirror_dummy_0 0 0 0 $mirror guard 1]] mirror_x mirror_half_y
set mirror_y [expr {$array_top + 3.0 + $mirror_half_y}]
set mirror_left [expr {-($last + 1) * $mirror_x}]
set mirror_right [expr {($last + 1) * $mirror_x}]
shift mirror_dummy_0 [expr {-$last * $mirror_x}] $mirror_y
set mirror_fingers {}
set index 0
foreach role $roles {
    set name [dict get {dummy mirror_dummy_ a m3_ b m4_ c ma_ e mb5_} $role]$index
    set x [expr {(2 * $index - $last) * $mirror_x}]
    if {$index > 0} {
        place $name $x $mirror_y 0 $mirror guard 1
    }
    lappend mirror_fingers $name $role $x
    incr index
}

# channel below the array, one metal3 track a net
set index 0
foreach net {d1 ng d2 s2 pg vdd floor pd_n pd hold} {
    set track($net) [expr {$array_bottom - 1.5 - $index}]
    incr index
}

# bottom row
# r1, mc, mcs, ms, mf, the clamps and mdet from the left, then mpc, c1 at the right
# rings of unequal height put their contacts off each other's grid (Cnt.b), so
# they stand 1 um apart and are joined on metal1
set ring [place r1 0 0 0 $r1 nx [expr {$r1_units + 2 * $r1_dummies}] bar 0 guard 1]
lassign [half_size $ring] r1_x r1_half_y
lassign [half_size [place mc 0 0 0 $mc {*}$nmos]] mc_x mc_half_y
lassign [half_size [place ms 0 0 0 $ms guard 1]] ms_x ms_half_y
lassign [half_size [place mf 0 0 0 $mf guard 1]] mf_x mf_half_y
lassign [half_size [place mcs 0 0 1 $cut guard 1]] mcs_x mcs_half_y
lassign [half_size [place md1c 0 0 0 $clamp {*}$short]] clamp_x clamp_half_y
lassign [half_size [place mdet 0 0 0 $detect {*}$long]] mdet_x mdet_half_y
lassign [half_size [place mpc 0 0 0 $pullup {*}$long]] mpc_x mpc_half_y
set bottom_half [expr {max($r1_half_y, $mc_half_y, $ms_half_y, $mf_half_y)}]
set bottom_y [expr {$track(hold) - 1.5 - $mc_half_y}]
set x $array_left
foreach {name half half_y} [list r1 $r1_x $r1_half_y mc $mc_x $mc_half_y mcs $mcs_x $mcs_half_y \
        ms $ms_x $ms_half_y mf $mf_x $mf_half_y md1c $clamp_x $clamp_half_y \
        mngc $clamp_x $clamp_half_y mdet $mdet_x $mdet_half_y] {
    if {$x > $array_left} {
        rect metal1 $x [expr {$bottom_y - 0.1}] [expr {$x + 1.0}] [expr {$bottom_y + 0.1}]
        set x [expr {$x + 1.0}]
    }
    set center($name) [expr {$x + $half}]

    # mngc is md1c's cell, which magic will not draw a second time at the origin
    if {$name eq "mngc"} {
        place mngc $center($name) $bottom_y 0 $clamp {*}$short
    } else {
        shift $name $center($name) $bottom_y
    }
    set row_ring($name) [list $x [expr {$bottom_y - $half_y}] [expr {$x + 2 * $half}] [expr {$bottom_y + $half_y}]]
    set x [expr {$x + 2 * $half}]
}

# mpc's nwell stands apart from the vss rings
set center(mpc) [expr {$x + 2.0 + $mpc_x}]
shift mpc $center(mpc) $bottom_y
set row_ring(mpc) [list [expr {$x + 2.0}] [expr {$bottom_y - $mpc_half_y}] \
    [expr {$x + 2.0 + 2 * $mpc_x}] [expr {$bottom_y + $mpc_half_y}]]

set island_y [expr {$track(hold) - 2.0}]
lassign [half_size [place c1 0 0 0 $c1]] c1_half
set c1_x [expr {$array_right - $c1_half}]
set c1_y [expr {$island_y - 1.6 - $c1_half}]
shift c1 $c1_x $c1_y
if {[lindex $row_ring(mpc) 2] > $c1_x - $c1_half - 2.0} {
    error "the bottom row runs into c1"
}

set left [expr {min($mirror_left, $array_left - 3.0)}]
set right [expr {max($mirror_right, $array_right)}]
set vss_y [expr {min($c1_y - $c1_half, $bottom_y - $bottom_half) - 1.5}]
set vss_x [expr {$array_left - 1.5}]

# supply rails
wire metal3 1.0 $left $mirror_y $right $mirror_y
wire metal3 1.0 $left $vss_y $right $vss_y

# mirror row wiring
# sources to the ring and the vdd rail, gates and m4's drains to pg, the other
# drains to their own lines, of which top and d5 run on to the left edge
set line_y [dict create pg 4.0 top -2.0 d1 -4.0 d5 -6.0]
set row_reach(pg) [list [expr {1.5 * $pitch}]]
set row_reach(d1) [list [expr {-0.5 * $pitch}]]
set row_reach(top) [list $left]
set row_reach(d5) [list $left]
foreach {name role x} $mirror_fingers {
    lassign [pin $name/D] drain_x
    lassign [pin $name/S] source_x
    set gate [lindex [pin $name/G] 1]
    rect metal1 $source_x [expr {$mirror_y - 0.1}] [expr {$x + $mirror_x}] [expr {$mirror_y + 0.1}]
    via via2 $source_x $mirror_y
    if {$role eq "dummy"} {
        rect metal1 [expr {$x - $mirror_x}] [expr {$mirror_y - 0.1}] $drain_x [expr {$mirror_y + 0.1}]
        rect metal1 [expr {$x - 0.15}] [expr {$gate - 0.1}] [expr {$x + 0.15}] [expr {$mirror_y + $mirror_half_y}]
        continue
    }
    via via2 $x $gate
    wire metal3 0.3 $x $gate $x [expr {$mirror_y + [dict get $line_y pg]}]
    set net [dict get {a d1 b pg c top e d5} $role]
    via via2 $drain_x [expr {$mirror_y + [dict get $line_y $net]}]
    lappend row_reach(pg) $x
    lappend row_reach($net) $drain_x
}
dict for {net offset} $line_y {
    set xs [lsort -real $row_reach($net)]
    wire metal3 0.3 [lindex $xs 0] [expr {$mirror_y + $offset}] [lindex $xs end] [expr {$mirror_y + $offset}]
}

# array wiring
# drains 2.5 um above each unit's centre and sources 2.5 um below, on metal3
foreach row {1 2 3} {
    set y [lindex $row_y $row]
    foreach column {1 2 3} {
        set x [lindex $column_x $column]
        foreach {offset parity} {2.5 0 -2.5 1} {
            wire metal3 0.3 [expr {$x - 4 * $pitch}] [expr {$y + $offset}] [expr {$x + 4 * $pitch}] [expr {$y + $offset}]
            foreach strip [strips $x 8 $pitch $parity] {
                via via2 $strip [expr {$y + $offset}]
            }
        }
    }
    foreach column {1 2} {
        set from [expr {[lindex $column_x $column] + 4 * $pitch}]
        set to [expr {[lindex $column_x [expr {$column + 1}]] - 4 * $pitch}]
        if {$row == 2} {
            rect metal2 [expr {$from - 0.1}] [expr {$y + $gate_y - 0.1}] [expr {$to + 0.1}] [expr {$y + $gate_y + 0.1}]
            continue
        }

        # over the sink dummies the gate strap steps up to metal3, off their gates
        foreach x [list $from $to] {
            rect metal2 [expr {$x - 0.15}] [expr {$y + $gate_y - 0.1}] [expr {$x + 0.15}] [expr {$y + $gate_y + 0.1}]
            via via2 $x [expr {$y + $gate_y}]
        }
        foreach offset [list $gate_y 2.5 -2.5] {
            wire metal3 0.3 $from [expr {$y + $offset}] $to [expr {$y + $offset}]
        }
    }
}

# floor sink
# each mfl source to the mfls drain beside it on metal3, mfl drains down to
# the floor track, mfls sources strapped to their rings
set y [lindex $row_y 2]
foreach {upper lower} {mfl_0 mfls_0 mfl_1 mfls_1} {
    lassign [pin $upper/S] source_x
    lassign [pin $lower/D] drain_x
    foreach x [list $source_x $drain_x] {
        via via2 $x [expr {$y - 2.5}]
    }
    wire metal3 0.3 $source_x [expr {$y - 2.5}] $drain_x [expr {$y - 2.5}]
    ring_strap $lower/S $sink_ring($lower)
    drop floor [lindex [pin $upper/D] 0] [expr {$y + 2.5}]
}

# dummy row below, tied to vss by its strips
set y [lindex $row_y 0]
wire metal3 0.3 $vss_x $y $array_right $y
foreach column {0 1 2 3 4} {
    set x [lindex $column_x $column]
    set fingers [expr {$column % 4 == 0 ? 2 : 8}]
    foreach strip [concat [strips $x $fingers $pitch 0] [strips $x $fingers $pitch 1]] {
        via via2 $strip $y
    }
}
foreach x $sink_column_x {
    foreach strip [concat [strips $x 1 $sink_pitch 0] [strips $x 1 $sink_pitch 1]] {
        via via2 $strip $y
    }
}
trunk $vss_x $y $vss_y

# metal4 trunks, midway between strips
# m2's nets at both sides of the array, m1's and the mirror's in the centre
set step [expr {$pitch / 2.0}]
foreach side {-1 1} {
    set edge [lindex $column_x [expr {2 + $side}]]
    foreach {net steps offset} [list ng 1 $gate_y s2 3 -2.5 d2 5 2.5] {
        set x [expr {$edge + $side * $steps * $step}]
        foreach row {1 2} {
            set y [expr {[lindex $row_y $row] + $offset}]
            if {$net eq "ng"} {
                via via2 $x $y 0.4
            }
            via via3 $x $y
        }
        set y [expr {[lindex $row_y 3] + $offset}]
        if {$net eq "ng"} {
            drop $net $x $y
        } else {
            rise $net $x $y
        }
    }
}
set y [lindex $row_y 2]
rise d1 [expr {-$step}] [expr {$mirror_y - 4.0}]
via via3 [expr {-$step}] [expr {$y + 2.5}]
trunk $step [expr {$y - 2.5}] [lindex $row_y 0]
rise pg [expr {3 * $step}] [expr {$mirror_y + 4.0}]
rise vdd [expr {5 * $step}] $mirror_y

# r1
# units in series by metal1 links at alternate ends, dummies tied to the ring
set total [expr {$r1_units + 2 * $r1_dummies}]
set unit_pitch [expr {[lindex [pin r1/R1_1] 0] - [lindex [pin r1/R1_0] 0]}]
set ends [list [lindex [pin r1/R2_0] 1] [lindex [pin r1/R1_0] 1]]
for {set index 0} {$index < $total} {incr index} {
    lappend r1_unit_x [expr {$center(r1) + ($index - ($total - 1) / 2.0) * $unit_pitch}]
}
proc link {from to y} {
    global r1_unit_x
    rect metal1 [lindex $r1_unit_x $from] [expr {$y - 0.1}] [lindex $r1_unit_x $to] [expr {$y + 0.1}]
}
set first $r1_dummies
set last [expr {$first + $r1_units - 1}]
for {set index $first} {$index < $last} {incr index} {
    link $index [expr {$index + 1}] [lindex $ends [expr {($index - $first) % 2}]]
}
link $last [expr {$last + 1}] [lindex $ends [expr {($r1_units - 1) % 2}]]
foreach y $ends {
    for {set index 0} {$index < $first - 1} {incr index} {
        link $index [expr {$index + 1}] $y
    }
    for {set index [expr {$last + 1}]} {$index < $total - 1} {incr index} {
        link $index [expr {$index + 1}] $y
    }
    rect metal1 [expr {$center(r1) - $r1_x}] [expr {$y - 0.1}] [lindex $r1_unit_x 0] [expr {$y + 0.1}]
    rect metal1 [lindex $r1_unit_x end] [expr {$y - 0.1}] [expr {$center(r1) + $r1_x}] [expr {$y + 0.1}]
}
drop s2 [lindex $r1_unit_x $first] [lindex $ends 1]

# mc
# drains to pgc and sources to d2 on metal3 tracks, gates to d1
set x $center(mc)
set mc_pitch [expr {[lindex [pin mc/S1] 0] - [lindex [pin mc/D0] 0]}]
set gate [lindex [pin mc/G] 1]
foreach {offset parity} {2.5 0 -2.5 1} {
    set y [expr {$bottom_y + $offset}]
    wire metal3 0.3 [expr {$x - 2 * $mc_pitch}] $y [expr {$x + 2 * $mc_pitch}] $y
    foreach strip [strips $x 4 $mc_pitch $parity] {
        via via2 $strip $y
    }
}
rise d2 [expr {$x + 0.5 * $mc_pitch}] [expr {$bottom_y - 2.5}]
drop d1 [expr {$x + 1.5 * $mc_pitch}] $gate
set joint [expr {$x + $mc_x + 0.5}]
wire metal3 0.3 [expr {$x + 2 * $mc_pitch}] [expr {$bottom_y + 2.5}] $joint [expr {$bottom_y + 2.5}]
wire metal3 0.3 $joint [expr {$bottom_y + 2.5}] $joint $bottom_y

# mcs
# turned so that its source faces mc, drain to the pg track beside its ring, gate to pd_n
lassign [pin mcs/S] source_x
lassign [pin mcs/D] drain_x
set beside [expr {$center(mcs) + $mcs_x + 0.5}]
via via2 $source_x $bottom_y
via via2 $drain_x $bottom_y
wire metal3 0.3 $joint $bottom_y $source_x $bottom_y
wire metal3 0.3 $drain_x $bottom_y $beside $bottom_y
rise pg $beside $bottom_y
drop pd_n {*}[lindex [grow_gates mcs $row_ring(mcs)] 0]

# ms
# diode to ng, source to its ring and down to the vss rail
lassign [pin ms/D] drain_x
lassign [pin ms/S] source_x
set gate [lindex [pin ms/G] 1]
via via2 $center(ms) $gate
via via2 $drain_x $bottom_y
wire metal3 0.3 $center(ms) $gate $drain_x $gate
wire metal3 0.3 $drain_x $gate $drain_x $bottom_y
rise ng $drain_x $gate
rect metal1 $source_x [expr {$bottom_y - 0.1}] [expr {$center(ms) + $ms_x}] [expr {$bottom_y + 0.1}]
via via2 $source_x $bottom_y
wire metal3 0.3 $source_x $bottom_y $source_x $vss_y

# mf
# drain and source pads are under the metal2 minimum area, so each grows outward
lassign [pin mf/D] drain_x
lassign [pin mf/S] source_x
set gate [lindex [pin mf/G] 1]
rect metal2 [expr {$drain_x - 0.4}] [expr {$bottom_y - 0.175}] [expr {$drain_x + 0.1}] [expr {$bottom_y + 0.175}]
rect metal2 [expr {$source_x - 0.1}] [expr {$bottom_y - 0.175}] [expr {$source_x + 0.4}] [expr {$bottom_y + 0.175}]
drop vdd $drain_x $bottom_y
drop ng $source_x $bottom_y
drop d1 $center(mf) $gate

# md1c and mngc
# drains to their tracks beside the rings, sources to the rings, gates to pd
foreach {name net} {md1c d1 mngc ng} {
    lassign [pin $name/D] drain_x
    set beside [expr {$center($name) - $clamp_x - 0.5}]
    fill_pads $name
    ring_strap $name/S $row_ring($name)
    via via2 $drain_x $bottom_y
    wire metal3 0.3 $beside $bottom_y $drain_x $bottom_y
    rise $net $beside $bottom_y
    drop pd {*}[lindex [grow_gates $name $row_ring($name)] 0]
}

# mdet
fill_pads mdet
ring_strap mdet/S $row_ring(mdet)
drop hold {*}[pin mdet/D]
drop d1 {*}[pin mdet/G]

# mpc
fill_pads mpc
ring_strap mpc/S $row_ring(mpc)
drop vdd {*}[pin mpc/S]
drop pg {*}[pin mpc/D]
drop pd_n {*}[pin mpc/G]

# c1
# top plate over TopVia1 to a metal5 island, bottom plate down to the vss rail
set top [expr {$c1_y + $c1_half}]
rect metal6 [expr {$c1_x - 1.0}] [expr {$top - 3.0}] [expr {$c1_x + 1.0}] [expr {$island_y + 1.0}]
square metal5 $c1_x $island_y 1.2
square via5 $c1_x $island_y 0.8
via via4 $c1_x $island_y
wire metal4 0.3 $c1_x $island_y $c1_x $track(d1)
via via3 $c1_x $track(d1)
lappend reach(d1) $c1_x
rect metal5 [expr {$c1_x - 0.6}] [expr {$c1_y - $c1_half + 1.0}] [expr {$c1_x + 0.6}] [expr {$vss_y - 0.3}]
via via4 $c1_x $vss_y 0.4
via via3 $c1_x $vss_y

# channel tracks, and ports at the left edge
foreach net {d1 pg floor pd_n pd hold} {
    lappend reach($net) $left
}
foreach net {d1 ng d2 s2 pg vdd floor pd_n pd hold} {
    set xs [lsort -real $reach($net)]
    wire metal3 0.3 [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
}
foreach net {d1 pg floor pd_n pd hold} {
    port_label $net metal3 $left [expr {$track($net) - 0.15}] [expr {$left + 0.6}] [expr {$track($net) + 0.15}]
}
foreach net {top d5} {
    set y [expr {$mirror_y + [dict get $line_y $net]}]
    port_label $net metal3 $left [expr {$y - 0.15}] [expr {$left + 0.6}] [expr {$y + 0.15}]
}
port_label vdd metal3 $left [expr {$mirror_y - 0.5}] $right [expr {$mirror_y + 0.5}]
port_label vss metal3 $left [expr {$vss_y - 0.5}] $right [expr {$vss_y + 0.5}]

select top cell
gds write $out/ptat_core.gds
quit -noprompt
