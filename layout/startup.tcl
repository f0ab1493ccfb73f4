# device sizes (um), as in the schematic
set devices {
    mk sg13_lv_pmos 16   16
    mb sg13_lv_nmos 0.15 40
    md sg13_lv_pmos 1    2
    mi sg13_lv_pmos 1    2
}
# mk  sense copy of the core current, pulls s to vdd once pg is up
# mb  weak pull-down, loses to mk at every corner, about 0.1 uA
# md  diode-connected injection path into d1
# mi  turn-off device, gate on s, vsg below zero once running

set out build/layout/magic
file mkdir $out

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a straight line between two centres, ends squared off by half its width
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# one via2 cut on a device's metal2 strap, with its metal3 pad
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a device terminal, where the generator put its label
proc pin {name} {
    goto $name
    return [lrange [box values] 0 1]
}

# a generated device centred on (x, y); returns its guard ring centre line
proc place {name x y flip args} {
    global size
    lassign $size($name) device w l
    box 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l nf 1 guard 1 {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] llx lly urx ury
    select cell $name
    if {$flip} {
        sideways
    }
    move e [um [expr {$x + $llx}]]
    move n [um [expr {$y + $lly}]]
    select clear
    return [list [expr {$x + $llx}] [expr {$y + $lly}] [expr {$x + $urx}] [expr {$y + $ury}]]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

foreach {name device w l} $devices {
    set size($name) [list $device $w $l]
}

load startup -silent

# placement
# mk, mi and mb are mirrored so that the s and d1 straps face the right-hand side
set mk [place mk 0 0 1]
lassign $mk mk_left mk_bottom mk_right mk_top
lassign $size(md) - md_w md_l
set column [expr {$mk_right + 5.0 + $md_l / 2.0}]
set row [expr {$md_w / 2.0 + 3.0}]
set md [place md $column $row 0]
set mi [place mi $column [expr {-$row}] 1]
lassign $size(mb) - mb_w
# mb's gate straps cover the middle half only, because full-length straps come
# within 0.16 um of the drain and source metal1 on a 0.15 um device (M1.b)
set mb [place mb 0 [expr {$mk_bottom - 4.5 - $mb_w / 2.0}] 1 polycov 50 viagate 50]
lassign $mb mb_left mb_bottom mb_right mb_top

set left [expr {$mb_left - 1.0}]
set right [expr {$mb_right + 1.0}]
set top [expr {$mk_top + 2.0}]
set bottom [expr {$mb_bottom - 2.0}]
set channel [expr {$mk_bottom - 1.8}]

# supply rails
rect metal3 $left $top $right [expr {$top + 1.0}]
rect metal3 $left [expr {$bottom - 1.0}] $right $bottom
set vdd_y [expr {$top + 0.5}]
set vss_y [expr {$bottom - 0.5}]

# body ties
# each source is strapped to its own guard ring on metal1, and md's ring to
# mi's, so that every nwell sits on vdd and mb's ring on vss
foreach {name ring} [list mk $mk md $md mb $mb] {
    lassign [pin $name/S] x y
    lassign $ring ring_left - ring_right -
    set edge [expr {$x < ($ring_left + $ring_right) / 2.0 ? $ring_left : $ring_right}]
    rect metal1 $edge [expr {$y - 0.1}] $x [expr {$y + 0.1}]
}
lassign [pin md/B] x y
lassign $mi - - - mi_top
rect metal1 [expr {$x - 0.15}] $mi_top [expr {$x + 0.15}] $y

# mb's drain and source pads are under the metal1 and metal2 minimum areas
foreach terminal {D S} {
    lassign [pin mb/$terminal] x y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
}

# vdd
foreach terminal {mk/S md/S mb/G} {
    lassign [pin $terminal] x y
    via2 $x $y
    wire metal3 0.3 $x $y $x $vdd_y
}

# vss
lassign [pin mb/S] x y
via2 $x $y
wire metal3 0.3 $x $y $x $vss_y

# pg, from mk's lower gate strap to the left edge on metal2
# the strap drop starts at the strap's centre to avoid a 5 nm notch (M2.b)
lassign [pin mk/G] - y
set y [expr {-$y}]
set x [expr {$mk_left + 1.5}]
rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $channel
wire metal2 0.3 $left $channel $x $channel
port_label pg metal2 $left [expr {$channel - 0.15}] [expr {$left + 0.6}] [expr {$channel + 0.15}]

# s, from mk's drain to mi's lower gate strap and to mb's drain
lassign [pin mk/D] x -
lassign [pin mi/G] gate_x gate_y
set gate_y [expr {-2 * $row - $gate_y}]
via2 $x $gate_y
via2 $gate_x $gate_y
wire metal3 0.3 $x $gate_y $gate_x $gate_y
lassign [pin mb/D] drain_x drain_y
wire metal3 0.3 $x $gate_y $x $channel
wire metal3 0.3 $x $channel $drain_x $channel
via2 $drain_x $drain_y
wire metal3 0.3 $drain_x $channel $drain_x $drain_y

# a, md's diode and mi's source
lassign [pin md/D] drain_x drain_y
lassign [pin md/G] gate_x gate_y
lassign [pin mi/S] source_x source_y
via2 $drain_x $drain_y
via2 $gate_x $gate_y
via2 $source_x $source_y
wire metal3 0.3 $drain_x $drain_y $drain_x $gate_y
wire metal3 0.3 $drain_x $gate_y $gate_x $gate_y
wire metal3 0.3 $drain_x $drain_y $source_x $source_y

# d1, from mi's drain to the right edge
lassign [pin mi/D] x y
via2 $x $y
wire metal3 0.3 $x $y $right $y
port_label d1 metal3 [expr {$right - 0.6}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]

port_label vdd metal3 $left $top $right [expr {$top + 1.0}]
port_label vss metal3 $left [expr {$bottom - 1.0}] $right $bottom

select top cell
gds write $out/startup.gds
quit -noprompt
