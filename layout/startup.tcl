# device sizes (um, finger width and fingers), as in the schematic
set devices {
    mk  sg13_lv_pmos 16   16 1
    mb  sg13_lv_nmos 0.15 40 1
    mb0 sg13_lv_nmos 0.15 40 1
    md  sg13_lv_pmos 4    1  1
    mi  sg13_lv_pmos 4    1  1
    mi2 sg13_lv_pmos 2    1  1
}
# mk  sense copy, half the core mirror unit, pulls s to vdd once pg is up
# mb  weak pull-down from s, in series with mb0 to vss
# md  diode-connected injection path, w/l 4 so that d1 and d5 charge within a microsecond
# mi  turn-off device into d1, gate on s, vsg below zero once running
# mi2 second injection into the ntat core's d5, off with mi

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

foreach {name device w l fingers} $devices {
    set size($name) [list $device w $w l $l nf $fingers guard 1]
}

load startup -silent

# placement
# mk, mi, mi2, mb and mb0 are mirrored so that their drains face the right-hand side, and the
# column of md, mi and mi2 spans mk's height
set mk [place mk 0 0 1 $size(mk)]
lassign $mk mk_left mk_bottom mk_right mk_top
set column [expr {$mk_right + 4.2}]
set y $mk_top
foreach {name flip} {md 0 mi 1 mi2 1} {
    set ring [place $name $column 0 $flip $size($name)]
    set $name [slide $name $ring 0 [expr {$y - [lindex $ring 3]}]]
    set y [expr {[lindex [set $name] 1] - 2.0}]
}
lassign $size(mb) - - mb_w
# mb's gate straps cover the middle half only, because full-length straps come
# within 0.16 um of the drain and source metal1 on a 0.15 um device (M1.b)
set mb [place mb 0 [expr {$mk_bottom - 4.5 - $mb_w / 2.0}] 1 $size(mb) polycov 50 viagate 50]
lassign $mb mb_left mb_bottom mb_right mb_top
set mb0 [place mb0 0 [expr {$mb_bottom - 2.5 - $mb_w / 2.0}] 1 $size(mb0) polycov 50 viagate 50]

# both pull-down devices slide right until their rings line up with mk's
set dx [expr {$mk_left - $mb_left}]
foreach name {mb mb0} {
    set $name [slide $name [set $name] $dx 0]
}
lassign $mb mb_left - mb_right -
lassign $mb0 - mb_bottom - -

set left [expr {min($mb_left, $mk_left) - 1.0}]
set right [expr {max($mb_right, [lindex $md 2]) + 1.0}]
set top [expr {$mk_top + 2.0}]
set bottom [expr {$mb_bottom - 2.0}]
set channel [expr {$mk_bottom - 1.8}]

# supply rails
rect metal3 $left $top $right [expr {$top + 1.0}]
rect metal3 $left [expr {$bottom - 1.0}] $right $bottom
set vdd_y [expr {$top + 0.5}]
set vss_y [expr {$bottom - 0.5}]

# body ties
# each source is strapped to its own guard ring on metal1, and md's ring to mi's and
# mi's to mi2's, so that every nwell sits on vdd and mb's ring on vss
foreach {name ring} [list mk $mk md $md mb0 $mb0] {
    ring_strap $name/S $ring
}
foreach {upper lower} [list md $mi mi $mi2] {
    lassign [pin $upper/B] x y
    lassign $lower - - - lower_top
    rect metal1 [expr {$x - 0.15}] $lower_top [expr {$x + 0.15}] $y
}

# mb's drain and source pads are under the metal1 and metal2 minimum areas
foreach terminal {mb/D mb/S mb0/D mb0/S} {
    lassign [pin $terminal] x y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
}

# vdd
foreach terminal {mk/S md/S} {
    lassign [pin $terminal] x y
    via via2 $x $y
    wire metal3 0.3 $x $y $x $vdd_y
}

# mb's gate goes up to vdd on metal4, over the s channel
lassign [pin mb/G] x y
set x [expr {$x - 5.0}]
via via2 $x $y
rect metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
cut via3 $x $y
cut via3 $x $vdd_y
wire metal4 0.3 $x [expr {$y - 0.15}] $x [expr {$vdd_y + 0.15}]

# vss
lassign [pin mb0/S] x y
via via2 $x $y
wire metal3 0.3 $x $y $x $vss_y

# sb, between the two pull-down devices, and mb0's gate up to mb's on metal2
lassign [pin mb/S] x y
lassign [pin mb0/D] drain_x drain_y
via via2 $x $y
via via2 $drain_x $drain_y
set middle [expr {($y + $drain_y) / 2.0}]
wire metal3 0.3 $x $y $x $middle
wire metal3 0.3 $x $middle $drain_x $middle
wire metal3 0.3 $drain_x $middle $drain_x $drain_y
lassign [pin mb/G] x y
lassign [pin mb0/G] gate_x gate_y
wire metal2 0.3 $x $y $gate_x $gate_y

# pg, from mk's lower gate strap to the left edge on metal2
# the strap drop starts at the strap's centre to avoid a 5 nm notch (M2.b)
lassign [lower_gate mk $mk] x y
rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $channel
wire metal2 0.3 $left $channel $x $channel
port_label pg metal2 $left [expr {$channel - 0.15}] [expr {$left + 0.6}] [expr {$channel + 0.15}]

# s, from mk's drain down the channel to mb's drain and the right edge, and across to
# the lower gate straps of mi2 and mi
lassign [pin mk/D] x y
lassign [lower_gate mi2 $mi2] gate_x gate_y
lassign [lower_gate mi $mi] - mi_gate_y
via via2 $x $y
via via2 $gate_x $gate_y
via via2 $gate_x $mi_gate_y
wire metal3 0.3 $x $y $x $channel
wire metal3 0.3 $x $gate_y $gate_x $gate_y
wire metal3 0.3 $gate_x $gate_y $gate_x $mi_gate_y
wire metal3 0.3 $x $channel $right $channel
lassign [pin mb/D] drain_x drain_y
via via2 $drain_x $drain_y
wire metal3 0.3 $drain_x $channel $drain_x $drain_y
port_label s metal3 [expr {$right - 0.6}] [expr {$channel - 0.15}] $right [expr {$channel + 0.15}]

# a, md's diode and the sources of mi and mi2
lassign [pin md/D] drain_x drain_y
lassign [pin md/G] gate_x gate_y
via via2 $drain_x $drain_y
via via2 $gate_x $gate_y
wire metal3 0.3 $drain_x $drain_y $drain_x $gate_y
wire metal3 0.3 $drain_x $gate_y $gate_x $gate_y
foreach name {mi mi2} {
    lassign [pin $name/S] source_x source_y
    via via2 $source_x $source_y
    wire metal3 0.3 $drain_x $drain_y $source_x $source_y
}

# d1 and d5, from the drains of mi and mi2 to the right edge
foreach {name port} {mi d1 mi2 d5} {
    lassign [pin $name/D] x y
    via via2 $x $y
    wire metal3 0.3 $x $y $right $y
    port_label $port metal3 [expr {$right - 0.6}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

port_label vdd metal3 $left $top $right [expr {$top + 1.0}]
port_label vss metal3 $left [expr {$bottom - 1.0}] $right $bottom

select top cell
gds write $out/startup.gds
quit -noprompt
