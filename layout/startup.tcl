# device sizes (um, finger width and fingers), as in the schematic
set devices {
    mk  sg13_lv_pmos 16   24 2
    mb  sg13_lv_nmos 0.15 40 1
    mb0 sg13_lv_nmos 0.15 40 1
    md  sg13_lv_pmos 1    2  1
    mi  sg13_lv_pmos 1    2  1
}
# mk  sense copy, half the core mirror unit, pulls s to vdd once pg is up
# mb  weak pull-down from s, in series with mb0 to vss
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

# via1 and a via2 half a micron above it, from metal1 up to a metal3 pad; magic does not
# stack the two cuts in one place
proc via12 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.75}]
    via2 $x [expr {$y + 0.5}]
}

# a device terminal, where the generator put its label
proc pin {name} {
    goto $name
    return [lrange [box values] 0 1]
}

# a generated device centred on (x, y); returns its guard ring centre line
proc place {name x y flip args} {
    global size
    lassign $size($name) device w l fingers
    box 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l nf $fingers guard 1 {*}$args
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

foreach {name device w l fingers} $devices {
    set size($name) [list $device $w $l $fingers]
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
set mb0 [place mb0 0 [expr {$mb_bottom - 2.5 - $mb_w / 2.0}] 1 polycov 50 viagate 50]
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
# each source is strapped to its own guard ring on metal1, and md's ring to
# mi's, so that every nwell sits on vdd and mb's ring on vss
foreach {name ring} [list md $md mb0 $mb0] {
    lassign [pin $name/S] x y
    lassign $ring ring_left - ring_right -
    set edge [expr {$x < ($ring_left + $ring_right) / 2.0 ? $ring_left : $ring_right}]
    rect metal1 $edge [expr {$y - 0.1}] $x [expr {$y + 0.1}]
}
lassign [pin md/B] x y
lassign $mi - - - mi_top
rect metal1 [expr {$x - 0.15}] $mi_top [expr {$x + 0.15}] $y

# mb's drain and source pads are under the metal1 and metal2 minimum areas
foreach terminal {mb/D mb/S mb0/D mb0/S} {
    lassign [pin $terminal] x y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
}

# vdd
# mk's two fingers share the centre source, with a drain at each end, so its ring is tied
# to vdd from the left edge through a via stack
set ring_x $mk_left
via12 $ring_x 0
wire metal3 0.3 $ring_x 0.5 $ring_x $vdd_y
foreach terminal {mk/S1 md/S} {
    lassign [pin $terminal] x y
    via2 $x $y
    wire metal3 0.3 $x $y $x $vdd_y
}

# mb's gate goes up to vdd on metal4, over the s channel
lassign [pin mb/G] x y
set x [expr {$x - 5.0}]
via2 $x $y
rect metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
rect via3 [expr {$x - 0.1}] [expr {$vdd_y - 0.1}] [expr {$x + 0.1}] [expr {$vdd_y + 0.1}]
wire metal4 0.3 $x [expr {$y - 0.15}] $x [expr {$vdd_y + 0.15}]

# vss
lassign [pin mb0/S] x y
via2 $x $y
wire metal3 0.3 $x $y $x $vss_y

# sb, between the two pull-down devices, and mb0's gate up to mb's on metal2
lassign [pin mb/S] x y
lassign [pin mb0/D] drain_x drain_y
via2 $x $y
via2 $drain_x $drain_y
set middle [expr {($y + $drain_y) / 2.0}]
wire metal3 0.3 $x $y $x $middle
wire metal3 0.3 $x $middle $drain_x $middle
wire metal3 0.3 $drain_x $middle $drain_x $drain_y
lassign [pin mb/G] x y
lassign [pin mb0/G] gate_x gate_y
wire metal2 0.3 $x $y $gate_x $gate_y

# mk's two gate straps joined below the device on metal3, clear of the vdd drop above the source
lassign [pin mk/G0] x y
set y [expr {-$y}]
via2 $x $y
via2 [expr {-$x}] $y
wire metal3 0.3 $x $y [expr {-$x}] $y

# pg, from mk's lower gate strap to the left edge on metal2
# the strap drop starts at the strap's centre to avoid a 5 nm notch (M2.b)
lassign [pin mk/G0] x y
set y [expr {-$y}]
rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $channel
wire metal2 0.3 $left $channel $x $channel
port_label pg metal2 $left [expr {$channel - 0.15}] [expr {$left + 0.6}] [expr {$channel + 0.15}]

# s, from mk's drain to mi's lower gate strap and to mb's drain
lassign [pin mk/D0] x -
lassign [pin mi/G] gate_x gate_y
set gate_y [expr {-2 * $row - $gate_y}]
via2 $x $gate_y
via2 $gate_x $gate_y
wire metal3 0.3 $x $gate_y $gate_x $gate_y
lassign [pin mb/D] drain_x drain_y
wire metal3 0.3 $x $gate_y $x $channel
wire metal3 0.3 [expr {-$x}] $channel [expr {max($x, $drain_x)}] $channel
via2 [expr {-$x}] $gate_y
wire metal3 0.3 [expr {-$x}] $gate_y [expr {-$x}] $channel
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
