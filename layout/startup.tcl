# device sizes (um, finger width and fingers), as in the schematic
set devices {
    mk  sg13_lv_pmos 16   16 1
    mb  sg13_lv_nmos 0.15 40 1
    mb0 sg13_lv_nmos 0.15 40 1
    md  sg13_lv_pmos 2    2  1
    mi  sg13_lv_pmos 4    1  1
    mi2 sg13_lv_pmos 2    1  1
    mhp sg13_lv_pmos 1    1  1
    mhn sg13_lv_nmos 0.5  8  1
    mrp sg13_lv_pmos 0.5  1  1
    mrn sg13_lv_nmos 0.5  1  1
}
# mk  sense copy, half the core mirror unit, pulls s to vdd once pg is up
# mb  weak pull-down from s, in series with mb0 to vss
# md  diode-connected injection path, w/l 1, so that d1 is not driven far above its running level
# mi  turn-off device into d1, gate on s, vsg below zero once running
# mi2 second injection into the ntat core's d5, off with mi
# mhp and mhn, hold from s, threshold near vdd; mrp and mrn, run from hold
set cs_side 14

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

# hold band above the vdd rail
# cs, then the two inverters, on three metal4 tracks below them; the pmos sources go down to
# the vdd rail and the nmos sources up to a second vss rail over the band
set track_y(s) [expr {$top + 2.5}]
set track_y(hold) [expr {$top + 3.1}]
set track_y(run) [expr {$top + 3.7}]
box 0 0 0 0
lassign [generate cs 0 [list cap_cmim w $cs_side l $cs_side]] llx lly urx ury
set cs_half [expr {($urx - $llx) / 2.0}]
set cs_x [expr {$left + 1.0 + $cs_half}]
set cs_y [expr {$track_y(s) + 1.6 + $cs_half}]
shift cs [expr {$cs_x + $llx}] [expr {$cs_y + $lly}]
set band_top [expr {$cs_y + $cs_half}]
set x [expr {$cs_x + $cs_half + 2.0}]
foreach name {mhp mhn mrp mrn} {
    set ring [place $name 0 0 0 $size($name)]
    set $name [slide $name $ring [expr {$x - [lindex $ring 0]}] [expr {$track_y(run) + 1.5 - [lindex $ring 1]}]]
    set x [expr {[lindex [set $name] 2] + 1.5}]
    set band_top [expr {max($band_top, [lindex [set $name] 3])}]
}
set right [expr {max($right, $x + 1.0)}]
set band_vss [expr {$band_top + 1.5}]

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

# hold band wiring
# the drain and source pads of the 0.5 um devices are under the metal2 minimum area
# and grows sideways away from the gate, clear of the gate contacts above and below
foreach terminal {mhn/D mhn/S mrp/D mrp/S mrn/D mrn/S} {
    lassign [pin $terminal] x y
    lassign [pin [lindex [split $terminal /] 0]/G] gate_x
    set side [expr {$x < $gate_x ? -1 : 1}]
    rect metal2 [expr {$x - 0.1 * $side}] [expr {$y - 0.22}] [expr {$x + 0.25 * $side}] [expr {$y + 0.22}]
}
# sources to their rings and rails, gates and drains down to the tracks
# the lower gate contacts are under the metal2 minimum area, so each grows away from the channel
rect metal3 $left $band_vss $right [expr {$band_vss + 1.0}]
foreach {name ring rail} [list mhp $mhp $vdd_y mhn $mhn [expr {$band_vss + 0.5}] mrp $mrp $vdd_y mrn $mrn [expr {$band_vss + 0.5}]] {
    ring_strap $name/S $ring
    lassign [pin $name/S] x y
    via via2 $x $y
    wire metal3 0.3 $x $y $x $rail
}
foreach {name gate drain} {mhp s hold mhn s hold mrp hold run mrn hold run} {
    lassign [lower_gate $name [set $name]] x y
    via via2 $x $y
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.45}] [expr {$x + 0.14}] [expr {$y + 0.145}]
    wire metal3 0.3 $x $y $x $track_y($gate)
    cut via3 $x $track_y($gate)
    lappend reach($gate) $x
    lassign [pin $name/D] x y
    via via2 $x $y
    wire metal3 0.3 $x $y $x $track_y($drain)
    cut via3 $x $track_y($drain)
    lappend reach($drain) $x
}

# cs, top plate down to s through a metal5 island below the mim, bottom plate up to the band's vss rail
set cs_bottom [expr {$cs_y - $cs_half}]
set island_y $track_y(s)
rect metal6 [expr {$cs_x - 1.0}] [expr {$island_y - 1.0}] [expr {$cs_x + 1.0}] [expr {$cs_bottom + 3.0}]
square metal5 $cs_x $island_y 1.2
square via5 $cs_x $island_y 0.8
via via4 $cs_x $island_y
lappend reach(s) $cs_x
rect metal5 [expr {$cs_x - 0.6}] [expr {$cs_y + $cs_half - 1.0}] [expr {$cs_x + 0.6}] [expr {$band_vss + 0.8}]
via via4 $cs_x [expr {$band_vss + 0.5}] 0.4
via via3 $cs_x [expr {$band_vss + 0.5}]

# s, up from the channel at the right edge to its track
set x [expr {$right - 1.0}]
via via3 $x $channel
wire metal4 0.3 $x $channel $x $track_y(s)
lappend reach(s) $x

# tracks, hold and run out to the right edge
foreach net {s hold run} {
    set xs [lsort -real $reach($net)]
    set to [expr {$net eq "s" ? [lindex $xs end] : $right}]
    wire metal4 0.3 [lindex $xs 0] $track_y($net) $to $track_y($net)
}
foreach net {hold run} {
    port_label $net metal4 [expr {$right - 0.6}] [expr {$track_y($net) - 0.15}] $right [expr {$track_y($net) + 0.15}]
}

port_label vdd metal3 $left $top $right [expr {$top + 1.0}]
port_label vss metal3 $left [expr {$bottom - 1.0}] $right $bottom
port_label vss metal3 $left $band_vss $right [expr {$band_vss + 1.0}]

select top cell
gds write $out/startup.gds
quit -noprompt
