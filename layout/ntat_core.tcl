# device sizes (um) of one finger, as in the schematic
set devices {
    mpn  sg13_lv_pmos 16   16
    mbn  sg13_lv_pmos 16   16
    m5   sg13_lv_nmos 8    2
    m6   sg13_lv_nmos 1    1
    mpnc sg13_lv_pmos 0.15 8
    md5c sg13_lv_nmos 0.15 0.5
}
# mpn   diode carrying i_n plus the floor, two fingers of the mirror unit
# mbn   ntat copy into the ladder top, two fingers of the same unit
# m5    ntat device in weak inversion, gate on the floor node
# m6    short narrow follower that drives the floor node
# mpnc  holds png at vdd in power-down
# md5c  pulls d5 to vss late in power-down

# pmos row in common centroid, with a dummy at both ends
set row {dummy mpn mbn mbn mpn dummy}

# r2, 78 units in series from x to vss, and one dummy unit at each end
set r2_units 78
set r2_w 2
set r2_l 7.4

set c1_side 36

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# a guard ring edge taken to a via2 at height to, through a via1 just
# outside the edge and metal2, so that the two cuts do not stack
proc ring_tie {x y to} {
    set side [expr {$to > $y ? 1 : -1}]
    rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4 * $side}]
    cut via1 $x [expr {$y + 0.2 * $side}]
    rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$to + 0.2 * $side}]
    cut via2 $x $to
    rect metal3 [expr {$x - 0.2}] [expr {$to - 0.2}] [expr {$x + 0.2}] [expr {$to + 0.2}]
}

# a device of the size table with its guard ring box's lower left corner on (x, y);
# returns the ring box's width and height
proc generate_at {name kind x y flip} {
    global size
    box [um $x] [um $y] [um $x] [um $y]
    lassign [generate $name $flip $size($kind)] llx lly urx ury
    return [list [expr {$urx - $llx}] [expr {$ury - $lly}]]
}

# moves a generated cell by (x, y); returns the box of the given size there
proc shift_box {name x y width height} {
    shift $name $x $y
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

proc place_at {name kind x y flip} {
    lassign [generate_at $name $kind $x $y $flip] width height
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

foreach {name device w l} $devices {
    set size($name) [list $device w $w l $l nf 1 guard 1]
}
set size(dummy) $size(mpn)

# the kit puts the gate contacts of a 0.15 um wide, 0.5 um long device 0.14 um from
# its drain and source metal1 (M1.b), so md5c's are moved out; mpnc keeps its gate
# straps to the middle half instead
lappend size(mpnc) polycov 50 viagate 50
lappend size(md5c) gate_to_polycont 0.34

load ntat_core -silent

# pmos row
# every finger is the same cell in the same orientation, so each source and
# drain has the same diffusion and ring around it; neighbours share a ring column
set x 0
foreach kind $row {
    set name ${kind}_[incr count($kind)]
    set ring($name) [place_at $name $kind $x 0 0]
    lappend fingers(all) $name
    lappend fingers($kind) $name
    set x [lindex $ring($name) 2]
}
lassign $ring([lindex $fingers(all) 0]) row_left row_bottom - row_top
set row_right $x
set cells [lsort -unique [lmap name $fingers(all) {instance list celldef $name}]]
if {[llength $cells] != 1} {
    error "the pmos row is drawn from more than one cell: $cells"
}

set left [expr {$row_left - 2.0}]
set top_y [expr {$row_top + 1.4}]
set d5_y [expr {$row_top + 2.4}]
set vdd_y [expr {$row_top + 3.8}]
set png_y [expr {$row_bottom - 1.2}]

# sources and dummies to the ring
foreach name $fingers(all) {
    set terminals S
    if {[string match dummy* $name]} {
        lappend terminals D
    }
    foreach terminal $terminals {
        ring_strap $name/$terminal $ring($name)
    }
}
foreach name $fingers(dummy) {
    lassign $ring($name) - ring_bottom - ring_top
    lassign [pin $name/G] x gate_top
    set gate_bottom [expr {$ring_top + $ring_bottom - $gate_top}]
    rect metal1 [expr {$x - 0.3}] $gate_top [expr {$x + 0.3}] $ring_top
    rect metal1 [expr {$x - 0.3}] $ring_bottom [expr {$x + 0.3}] $gate_bottom
}

# vdd
foreach name [lrange $fingers(all) 0 1] {
    set x [lindex $ring($name) 0]
    ring_tie $x $row_top [expr {$row_top + 0.5}]
    wire metal3 0.3 $x [expr {$row_top + 0.5}] $x $vdd_y
}

# top, mbn's drains up on metal3, then to the left edge on metal2 under the vdd ties
foreach name $fingers(mbn) {
    lassign [pin $name/D] x -
    set y [expr {$row_top - 1.0}]
    via via2 $x $y
    wire metal3 0.3 $x $y $x $top_y
    via via2 $x $top_y
}
wire metal2 0.3 $left $top_y $x $top_y
port_label top metal2 $left [expr {$top_y - 0.15}] [expr {$left + 0.6}] [expr {$top_y + 0.15}]

# png, mpn's drains and the lower gate straps of all four down to a bus on metal3
foreach name [concat $fingers(mpn) $fingers(mbn)] {
    if {[string match mpn* $name]} {
        lassign [pin $name/D] x -
        set y [expr {$row_bottom + 1.0}]
        via via2 $x $y
        wire metal3 0.3 $x $y $x $png_y
        lappend png_drops $x
    }
    lassign [pin $name/G] x y
    set y [expr {$row_top + $row_bottom - $y}]
    via via2 $x $y
    wire metal3 0.3 $x $y $x $png_y
    lappend png_drops $x
}
set png_left [tcl::mathfunc::min {*}$png_drops]

# mpnc right of the row, source up to vdd, drain down to the png bus, gate up across
# the vdd rail to the top edge
lassign [generate_at mpnc mpnc 0 0 0] width height
set ring(mpnc) [shift_box mpnc [expr {$row_right + 3.0}] \
    [expr {($row_bottom + $row_top - $height) / 2.0}] $width $height]
fill_pads mpnc
ring_strap mpnc/S $ring(mpnc)
lassign [pin mpnc/S] x y
via via2 $x $y
wire metal3 0.3 $x $y $x $vdd_y
lassign [pin mpnc/D] x y
via via2 $x $y
wire metal3 0.3 $x $y $x $png_y
lassign [pin mpnc/G] x y
via via2 $x $y 0.4
via via3 $x $y
rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$vdd_y + 1.2}]
port_label pd_n metal4 [expr {$x - 0.15}] [expr {$vdd_y + 0.6}] [expr {$x + 0.15}] [expr {$vdd_y + 1.2}]

# lower band: r2 under the row, turned upside down so that both ends of the
# chain face the floor line below, then m6, m5 and md5c to its right
box 0 0 0 0
lassign [generate r2 0 [list rppd w $r2_w l $r2_l nx [expr {$r2_units + 2}] bar 0 guard 1]] llx lly urx ury
select cell r2
upsidedown
select clear
set extent(r2) [list [expr {$urx - $llx}] [expr {$ury - $lly}]]
foreach {name flip} {m6 0 m5 1 md5c 1} {
    set extent($name) [generate_at $name $name 0 0 $flip]
}
set band [list r2 m6 m5 md5c]
set height 0
foreach name $band {
    set height [expr {max($height, [lindex $extent($name) 1])}]
}
set band_bottom [expr {$png_y - 1.2 - $height}]
set x $row_left
foreach name $band {
    set ring($name) [shift_box $name $x $band_bottom {*}$extent($name)]
    set x [expr {[lindex $ring($name) 2] + 1.5}]
}
set d5_x [expr {$x + 0.3}]
set floor_y [expr {$band_bottom - 1.0}]
set vss_top [expr {$band_bottom - 1.5}]
set vss_bottom [expr {$vss_top - 1.2}]

# r2 in series, joints alternating between the two rows of heads
for {set unit 1} {$unit < $r2_units} {incr unit} {
    set head [expr {$unit % 2 ? "R2" : "R1"}]
    lassign [pin r2/${head}_$unit] x1 y
    lassign [pin r2/${head}_[expr {$unit + 1}]] x2 -
    rect metal1 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# r2's far end and both dummy units to the ring, which is vss
lassign $ring(r2) - ring_bottom - ring_top
set terminals [list R1_0 R2_0 R1_1 R1_[expr {$r2_units + 1}] R2_[expr {$r2_units + 1}]]
foreach terminal $terminals {
    lassign [pin r2/$terminal] x y
    set edge [expr {$y < ($ring_bottom + $ring_top) / 2.0 ? $ring_bottom : $ring_top}]
    rect metal1 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] $y
}

# m5's source to its ring, and every ring of the band joined on metal1
ring_strap m5/S $ring(m5)
foreach first [lrange $band 0 end-1] second [lrange $band 1 end] {
    set y [expr {$band_bottom + 1.0}]
    rect metal1 [lindex $ring($first) 2] [expr {$y - 0.15}] [lindex $ring($second) 0] [expr {$y + 0.15}]
}

# floor, r2's first unit to m6's source and m5's lower gate strap, and out to the left edge
lassign [pin r2/R1_$r2_units] x y
wire metal2 0.3 $x $y $x $floor_y
via via2 $x $floor_y
set floor_right $x
lassign [pin m6/S] x y
via via2 $x $y
wire metal3 0.3 $x $y $x $floor_y
lassign [pin m5/G] x y
set y [expr {2 * $band_bottom + [lindex $extent(m5) 1] - $y}]
via via2 $x $y
wire metal3 0.3 $x $y $x $floor_y
wire metal3 0.3 $left $floor_y $x $floor_y
port_label floor metal3 $left [expr {$floor_y - 0.15}] [expr {$left + 0.6}] [expr {$floor_y + 0.15}]

# d5, from the right edge over c1, down to m6's upper gate strap and m5's drain
lassign [pin m6/G] x y
via via2 $x $y
wire metal3 0.3 $x $y $d5_x $y
wire metal3 0.3 $d5_x $d5_y $d5_x $y
lassign [pin m5/D] x -
via via2 $x $y

# md5c, drain to the d5 line, source to its ring, gate down across the vss rail to the bottom edge
set joint_y $y
lassign [pin md5c/D] x y
via via2 $x $y
wire metal3 0.3 $x $y $d5_x $y
wire metal3 0.3 $d5_x $joint_y $d5_x $y
fill_pads md5c
ring_strap md5c/S $ring(md5c)
lassign [lindex [grow_gates md5c $ring(md5c)] 1] x y
via via2 $x $y 0.4
via via3 $x $y
rect metal4 [expr {$x - 0.15}] $vss_bottom [expr {$x + 0.15}] $y
port_label pd_late metal4 [expr {$x - 0.15}] $vss_bottom [expr {$x + 0.15}] [expr {$vss_bottom + 0.6}]

# png, m6's drain up to the bus
lassign [pin m6/D] x y
via via2 $x $y
wire metal3 0.3 $x $y $x $png_y
wire metal3 0.3 $png_left $png_y $x $png_y

# c1 to the right, bottom plate on the vss rail
# the generator clamps w and l to 30 um unless wmax and lmax are raised; the
# layout rules allow 5625 um2 in one device
box 0 0 0 0
lassign [generate c1 0 [list cap_cmim w $c1_side l $c1_side wmax $c1_side lmax $c1_side]] llx lly urx ury
set cap_left [expr {$d5_x + 3.6}]
set ring(c1) [shift_box c1 $cap_left [expr {$vss_bottom + 0.1}] [expr {$urx - $llx}] [expr {$ury - $lly}]]
lassign $ring(c1) - cap_bottom cap_right cap_top
set right [expr {$cap_right + 1.0}]

# d5 on to the right edge, over c1
wire metal3 0.3 $d5_x $d5_y $right $d5_y
port_label d5 metal3 [expr {$right - 0.6}] [expr {$d5_y - 0.15}] $right [expr {$d5_y + 0.15}]

# top plate to d5 through a metal5 island beside the bottom plate
set y [expr {($cap_bottom + $cap_top) / 2.0}]
cut via3 $d5_x $y
rect metal4 [expr {$d5_x - 0.2}] [expr {$y - 0.2}] [expr {$d5_x + 1.0}] [expr {$y + 0.2}]
cut via4 [expr {$d5_x + 0.8}] $y
rect metal5 [expr {$d5_x + 0.5}] [expr {$y - 0.9}] [expr {$d5_x + 2.6}] [expr {$y + 0.9}]
rect via5 [expr {$d5_x + 1.59}] [expr {$y - 0.31}] [expr {$d5_x + 2.21}] [expr {$y + 0.31}]
rect metal6 [expr {$d5_x + 1.0}] [expr {$y - 0.9}] [expr {$cap_left + 2.0}] [expr {$y + 0.9}]

# bottom plate to the vss rail, in its border outside the mim
for {set x [expr {$cap_left + 2.0}]} {$x < $cap_right - 2.0} {set x [expr {$x + 8.0}]} {
    set y [expr {$cap_bottom + 0.3}]
    cut via4 $x $y
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]
    cut via3 [expr {$x + 0.6}] $y
}

# supply rails, r2's ring taken down to vss under the floor line
rect metal3 $left $vdd_y $right [expr {$vdd_y + 1.2}]
rect metal3 $left $vss_bottom $right $vss_top
lassign $ring(r2) r2_left r2_bottom r2_right
for {set x [expr {$r2_left + 10.0}]} {$x < $floor_right - 5.0} {set x [expr {$x + 30.0}]} {
    ring_tie $x $r2_bottom [expr {($vss_bottom + $vss_top) / 2.0}]
}

port_label vdd metal3 $left $vdd_y $right [expr {$vdd_y + 1.2}]
port_label vss metal3 $left $vss_bottom $right $vss_top

select top cell
gds write $out/ntat_core.gds
quit -noprompt
