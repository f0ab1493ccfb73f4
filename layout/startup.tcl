# device sizes (um, finger width and length, one finger each), as in the schematic
set devices {
    mk  sg13_lv_pmos 16   16
    mb1 sg13_lv_nmos 0.15 40
    mb0 sg13_lv_nmos 0.15 40
    md  sg13_lv_pmos 4    1
    mi  sg13_lv_pmos 4    1
    mi2 sg13_lv_pmos 2    1
    mds sg13_lv_pmos 1    4
    msc sg13_lv_nmos 0.15 4
    mpi sg13_lv_pmos 0.3  2
    mni sg13_lv_nmos 0.15 2
    mpl sg13_lv_pmos 0.15 4
    mnl sg13_lv_nmos 0.15 2
    mu2 sg13_lv_pmos 0.15 40
    mu1 sg13_lv_pmos 0.15 40
    mu0 sg13_lv_pmos 0.15 40
    mhc sg13_lv_pmos 0.15 2
    mrp sg13_lv_pmos 0.3  2
    mrn sg13_lv_nmos 0.15 2
}
set ch {cap_cmim w 20 l 20}
# mk        sense copy, half the core mirror unit, pulls s to vdd once pg is up
# mb1, mb0  weak pull-down from s in series, gates on pd_n
# md        diode-connected injection path, fed from vdd through mds
# mi, mi2   turn-off devices into d1 and d5, gates on s
# msc       weak s clamp in power-down
# mpi, mni  pd_n inverter; mpl, mnl pd_late inverter; mrp, mrn run inverter
# mu0..mu2  hold pull-up from vdd, in series, gates on vss
# mhc       holds hold at vdd in power-down
# ch        bootstrap from vdd to hold

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the gate strap opposite the labelled one, mirrored about the centre of the device's ring
proc lower_gate {name ring} {
    lassign [pin $name/G] x y
    lassign $ring - bottom - top
    return [list $x [expr {$bottom + $top - $y}]]
}

# moves a placed device and returns its ring, moved with it
proc slide {name ring dx dy} {
    shift $name $dx $dy
    lassign $ring x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# a device placed with the lower left corner of its ring at (x, y)
proc put {name x y flip} {
    global size
    set ring [place $name 0 0 $flip $size($name)]
    lassign $ring left bottom
    return [slide $name $ring [expr {$x - $left}] [expr {$y - $bottom}]]
}

proc centre_y {ring} {
    lassign $ring - bottom - top
    return [expr {($bottom + $top) / 2.0}]
}

# a metal4 line between two metal3 points
proc trunk {x from to} {
    via via3 $x $from
    wire metal4 0.3 $x $from $x $to
    via via3 $x $to
}

# a terminal's metal2 strap up to a metal3 pad
proc lift {terminal} {
    lassign [pin $terminal] x y
    via via2 $x $y
    return [list $x $y]
}

# a metal2 line from a strap down to a metal3 track
proc drop {x from to} {
    wire metal2 0.3 $x $from $x $to
    via via2 $x $to
}

# a metal1 link between the rings of two devices, one above the other
proc ring_link {x upper lower} {
    rect metal1 [expr {$x - 0.15}] [lindex $lower 3] [expr {$x + 0.15}] [lindex $upper 1]
}

foreach {name device w l} $devices {
    set size($name) [list $device w $w l $l nf 1 guard 1]
    # full gate straps come within 0.16 um of the drain and source metal1 on a narrow
    # device (M1.b), so they cover the middle half only
    if {$w < 0.5} {
        lappend size($name) polycov 50 viagate 50
    }
}

load startup -silent

# top row
# mk, then the column of mds, md, mi and mi2 as high as ch, then ch; mk, mi and mi2 are
# mirrored so that their drains face right
set mk [place mk 0 0 1 $size(mk)]
lassign $mk mk_left mk_bottom mk_right mk_top
set column [expr {$mk_right + 3.0}]
set y $mk_top
foreach {name flip} {mds 0 md 0 mi 1 mi2 1} {
    set ring [put $name $column 0 $flip]
    set $name [slide $name $ring 0 [expr {$y - [lindex $ring 3]}]]
    set y [expr {[lindex [set $name] 1] - 1.6}]
}
lassign [place ch 0 0 0 $ch] - - ch_half
set ch_x [expr {[lindex $mds 2] + 1.0 + $ch_half}]
set ch_y [expr {$mk_top + 1.0 - $ch_half}]
shift ch $ch_x $ch_y
set ch_bottom [expr {$ch_y - $ch_half}]

set top [expr {$mk_top + 2.0}]
set vdd_y [expr {$top + 0.5}]

# channel under the top row, one metal3 track a net
set upper_bottom [expr {min([lindex $mi2 1], $ch_bottom)}]
set index 0
foreach net {d1 d5 pd s} {
    set track($net) [expr {$upper_bottom - 1.1 - 0.7 * $index}]
    incr index
}

# long rows
# mb1 over mb0, then mu2 over mu1 over mu0, lined up with mk; the flips alternate so that
# every series link stays at one end, and the mu nwells merge
set y [expr {$track(s) - 1.2}]
foreach {name flip gap} {mb1 1 1.15 mb0 0 1.5 mu2 1 0.9 mu1 0 0.9 mu0 1 1.2} {
    set ring [put $name $mk_left 0 $flip]
    set $name [slide $name $ring 0 [expr {$y - [lindex $ring 3]}]]
    set y [expr {[lindex [set $name] 1] - $gap}]
}
lassign $mb1 - - rows_right -

# small devices
# one row under a local vdd rail, the drains of each inverter facing; neighbouring pmos
# keep their nwells 0.62 um apart (NW.b)
set local_vdd_y [expr {[lindex $mu0 1] - 1.2}]
set small_y [expr {$local_vdd_y - 1.7}]
set x $mk_left
set previous ""
foreach {name flip} {mpi 1 mni 0 mpl 1 mnl 0 mhc 1 mrp 1 mrn 0 msc 1} {
    set kind [lindex $size($name) 0]
    if {$previous ne ""} {
        set x [expr {$x + ($kind eq $previous && $kind eq "sg13_lv_pmos" ? 1.6 : 1.4)}]
    }
    set ring [put $name $x 0 $flip]
    set $name [slide $name $ring 0 [expr {$small_y - [centre_y $ring]}]]
    set x [lindex [set $name] 2]
    set previous $kind
}
set small_bottom [expr {$small_y - 0.9}]

# bus under the small devices, one metal3 track a net
set index 0
foreach net {pd pd_n pd_late hold run} {
    set bus($net) [expr {$small_bottom - 0.8 - 0.6 * $index}]
    incr index
}
set bottom [expr {$bus(run) - 0.8}]
set vss_y [expr {$bottom - 0.5}]

# corridor right of the long rows, one metal4 line a net
set index 0
foreach net {vss s pd_n hold pd vdd} {
    set lane($net) [expr {$rows_right + 0.8 + 0.7 * $index}]
    incr index
}

set left [expr {$mk_left - 1.0}]
set right [expr {max($ch_x + $ch_half, $lane(vdd)) + 0.5}]

# supply rails
rect metal3 $left $top $right [expr {$top + 1.0}]
rect metal3 $left [expr {$bottom - 1.0}] $right $bottom
rect metal3 $left [expr {$local_vdd_y - 0.3}] [expr {$lane(vdd) + 0.3}] [expr {$local_vdd_y + 0.3}]
trunk $lane(vdd) $vdd_y $local_vdd_y

# narrow devices' drain and source pads are under the metal1 and metal2 minimum areas
foreach name {mb1 mb0 mu2 mu1 mu0 msc mni mnl mrn mpi mpl mrp mhc} {
    foreach terminal {D S} {
        lassign [pin $name/$terminal] x y
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    }
}

# body ties
# sources on vdd or vss are strapped to their rings; the column's rings hang from mds's
# and the mu rings from mu0's, since md, mi, mi2, mu1 and mu2 have no source on vdd
foreach name {mk mds mb0 mu0 mpi mni mpl mnl mhc mrp mrn msc} {
    ring_strap $name/S [set $name]
}
set x [expr {$column + 1.2}]
foreach {upper lower} [list $mds $md $md $mi $mi $mi2] {
    ring_link $x $upper $lower
}
set x [expr {$mk_left + 3.0}]
foreach {upper lower} [list $mu2 $mu1 $mu1 $mu0] {
    ring_link $x $upper $lower
}

# vdd
foreach terminal {mk/S mds/S} {
    lassign [lift $terminal] x y
    wire metal3 0.3 $x $y $x $vdd_y
}
foreach terminal {mu0/S mpi/S mpl/S mhc/S mrp/S} {
    lassign [lift $terminal] x y
    wire metal3 0.3 $x $y $x $local_vdd_y
}

# vss
# a metal3 pad that only joins two cuts is 0.4 um, because 0.3 um is under the M3.d area
foreach terminal {mni/S mnl/S mrn/S msc/S} {
    lassign [pin $terminal] x y
    via via2 $x $y 0.4
    trunk $x $y $vss_y
}
lassign [lift mb0/S] x y
wire metal3 0.3 $x $y $lane(vss) $y
trunk $lane(vss) $y $vss_y

# mu gates, down through the gap between mnl and mhc to the vss rail
set x [expr {([lindex $mnl 2] + [lindex $mhc 0]) / 2.0}]
lassign [pin mu2/G] - y
wire metal2 0.3 $x $y $x $vss_y
via via2 $x $vss_y

# pg, from mk's lower gate strap to the left edge on metal2
# the strap drop starts at the strap's centre to avoid a 5 nm notch (M2.b)
set pg_y [expr {($mk_bottom + $upper_bottom) / 2.0}]
lassign [lower_gate mk $mk] x y
rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $pg_y
wire metal2 0.3 [expr {$left + 0.15}] $pg_y $x $pg_y
port_label pg metal2 $left [expr {$pg_y - 0.15}] [expr {$left + 0.6}] [expr {$pg_y + 0.15}]

# s, from mk's drain down to its track, with a branch to the lower gate straps of mi2 and mi
lassign [pin mk/D] x
via via2 $x [expr {$mk_bottom + 1.0}]
wire metal3 0.3 $x [expr {$mk_bottom + 1.0}] $x $track(s)
lassign [lower_gate mi2 $mi2] gate_x gate_y
lassign [lower_gate mi $mi] - mi_gate_y
via via2 $gate_x $gate_y
via via2 $gate_x $mi_gate_y
wire metal3 0.3 $x $gate_y $gate_x $gate_y
wire metal3 0.3 $gate_x $gate_y $gate_x $mi_gate_y
lassign [lift mb1/D] drain_x drain_y
wire metal3 0.3 $drain_x $drain_y $drain_x $track(s)
wire metal3 0.3 $x $track(s) $lane(s) $track(s)
lassign [lift msc/D] drain_x drain_y
wire metal3 0.3 $drain_x $drain_y $lane(s) $drain_y
trunk $lane(s) $track(s) $drain_y

# a, md's diode and the sources of mi and mi2
lassign [lift md/D] drain_x drain_y
lassign [lift md/G] gate_x gate_y
wire metal3 0.3 $drain_x $drain_y $drain_x $gate_y
wire metal3 0.3 $drain_x $gate_y $gate_x $gate_y
foreach name {mi mi2} {
    lassign [lift $name/S] source_x source_y
    wire metal3 0.3 $drain_x $drain_y $source_x $source_y
}

# a2, from mds's drain across and down to md's source
lassign [lift mds/D] drain_x drain_y
lassign [lift md/S] source_x source_y
wire metal3 0.3 $drain_x $drain_y $source_x $drain_y
wire metal3 0.3 $source_x $drain_y $source_x $source_y

# d1 and d5, from the drains of mi and mi2 down beside the column to their tracks
# d5 turns down nearer the column, below the end of d1's track
set column_right [lindex $mi 2]
foreach {name net offset} {mi d1 1.8 mi2 d5 0.8} {
    lassign [lift $name/D] x y
    set turn [expr {$column_right + $offset}]
    wire metal3 0.3 $x $y $turn $y
    wire metal3 0.3 $turn $y $turn $track($net)
    wire metal3 0.3 $turn $track($net) [expr {$right - 0.15}] $track($net)
    port_label $net metal3 [expr {$right - 0.6}] [expr {$track($net) - 0.15}] $right [expr {$track($net) + 0.15}]
}

# pd, from mds's lower gate strap down to its track, and over to the bus
lassign [lower_gate mds $mds] - y
set x [expr {$column_right + 2.0}]
via via2 $x $y 0.4
trunk $x $y $track(pd)
wire metal3 0.3 $x $track(pd) $lane(pd) $track(pd)
trunk $lane(pd) $track(pd) $bus(pd)

# sb, between the two pull-down devices
lassign [lift mb1/S] x y
lassign [lift mb0/D] - drain_y
wire metal3 0.3 $x $y $x $drain_y

# pd_n, from the mb gates, joined on metal2, out between the rows to the bus
lassign [pin mb1/G] x y
lassign [pin mb0/G] - gate_y
wire metal2 0.3 $x $y $x $gate_y
set y [expr {([lindex $mb1 1] + [lindex $mb0 3]) / 2.0}]
via via2 $x $y
wire metal3 0.3 $x $y $lane(pd_n) $y
trunk $lane(pd_n) $y $bus(pd_n)

# u0 and u1, between the hold pull-up devices
foreach {upper lower} {mu1/S mu0/D mu2/S mu1/D} {
    lassign [lift $upper] x y
    lassign [lift $lower] - lower_y
    wire metal3 0.3 $x $y $x $lower_y
}

# hold, from mu2's drain and from ch's lower plate down to the bus
lassign [lift mu2/D] x y
wire metal3 0.3 $x $y $lane(hold) $y
via via3 $lane(hold) $y
set plate_y [expr {$ch_bottom + 1.0}]
via via4 $lane(hold) $plate_y
wire metal4 0.3 $lane(hold) $plate_y $lane(hold) $bus(hold)
via via3 $lane(hold) $bus(hold)

# ch's upper plate, over TopVia1 to a metal5 island on the vdd rail
# the island sits low on the rail, so that TopMetal1 can enclose TopVia1 by 0.42 um (TV1.d)
# and still end at the rail's edge
set ch_top [expr {$ch_y + $ch_half}]
set island_y [expr {$top + 0.35}]
rect metal6 [expr {$ch_x - 1.0}] [expr {$ch_top - 3.0}] [expr {$ch_x + 1.0}] [expr {$top + 1.0}]
square metal5 $ch_x $island_y 1.2
square via5 $ch_x $island_y 0.8
via via4 $ch_x $island_y 0.4
via via3 $ch_x $island_y

# small devices' nets
# every gate and output drops on metal2 to its bus track
foreach {pmos nmos net} {mpi mni pd_n mpl mnl pd_late mrp mrn run} {
    lassign [lift $pmos/D] x y
    lassign [lift $nmos/D] drain_x
    wire metal3 0.3 $x $y $drain_x $y
    set x [expr {([lindex [set $pmos] 2] + [lindex [set $nmos] 0]) / 2.0}]
    via via2 $x $y
    drop $x $y $bus($net)
}
lassign [lift mhc/D] x y
set gap [expr {([lindex $mhc 2] + [lindex $mrp 0]) / 2.0}]
wire metal3 0.3 $x $y $gap $y
via via2 $gap $y
drop $gap $y $bus(hold)
foreach {name net} {mpi pd mni pd mpl pd_n mnl pd_n mhc pd_n mrp hold mrn hold msc pd_late} {
    lassign [lower_gate $name [set $name]] x y
    drop $x $y $bus($net)
}

# bus tracks, from their first tap to the right edge
set first [dict create pd mpi pd_n mpi pd_late mpl hold mhc run mrp]
dict for {net name} $first {
    lassign [lower_gate $name [set $name]] x
    wire metal3 0.3 $x $bus($net) [expr {$right - 0.15}] $bus($net)
    port_label $net metal3 [expr {$right - 0.6}] [expr {$bus($net) - 0.15}] $right [expr {$bus($net) + 0.15}]
}

port_label vdd metal3 $left $top $right [expr {$top + 1.0}]
port_label vss metal3 $left [expr {$bottom - 1.0}] $right $bottom

select top cell
gds write $out/startup.gds
quit -noprompt
