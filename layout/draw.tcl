# drawing helpers shared by the block scripts; coordinates in um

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

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one 0.2 um cut; the wires through it give the enclosure
proc cut {layer x y} {
    square $layer $x $y 0.2
}

# one via cut with pads on the metals above and below
proc via {layer x y {pad 0.3}} {
    set metals {via2 metal3 via3 {metal3 metal4} via4 {metal4 metal5}}
    cut $layer $x $y
    foreach metal [dict get $metals $layer] {
        square $metal $x $y $pad
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# a device terminal, where the generator put its label
proc pin {name} {
    box -1000um -1000um -1000um -1000um
    goto $name
    lassign [box values] x y
    if {$x == -1000} {
        error "no label $name"
    }
    return [list $x $y]
}

proc shift {name dx dy} {
    select cell $name
    move e [um $dx]
    move n [um $dy]
    select clear
}

# a kit device generated at the box, turned sideways when flip is set; returns its FIXED_BBOX
# the generator list is the device followed by its parameters
proc generate {name flip generator args} {
    magic::gencell sg13g2::[lindex $generator 0] $name {*}[lrange $generator 1 end] {*}$args
    set bbox [cellname list property [instance list celldef $name] FIXED_BBOX]
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    return $bbox
}

# a generated device centred on (x, y); returns its guard ring centre line
proc place {name x y flip generator args} {
    box 0 0 0 0
    lassign [generate $name $flip $generator {*}$args] llx lly urx ury
    shift $name [expr {$x + $llx}] [expr {$y + $lly}]
    return [list [expr {$x + $llx}] [expr {$y + $lly}] [expr {$x + $urx}] [expr {$y + $ury}]]
}

# a terminal strapped on metal1 to the nearer side of its device's guard ring
proc ring_strap {terminal ring} {
    lassign [pin $terminal] x y
    lassign $ring left - right -
    set edge [expr {$x < ($left + $right) / 2.0 ? $left : $right}]
    rect metal1 $edge [expr {$y - 0.1}] $x [expr {$y + 0.1}]
}

# the drain and source pads of a narrow device are under the metal1 and metal2
# minimum areas (M1.d, M2.d), so both metals are painted over them
proc fill_pads {name} {
    foreach terminal {D S} {
        lassign [pin $name/$terminal] x y
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    }
}

# the gate straps of a short device are under the metal2 minimum area (M2.d), so
# both are drawn on past its ring; returns a point for a via2 beyond the upper and the lower one
proc grow_gates {name ring} {
    lassign [pin $name/G] x y
    lassign $ring - bottom - top
    rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$top + 0.7}]
    rect metal2 [expr {$x - 0.14}] [expr {$bottom - 0.7}] [expr {$x + 0.14}] [expr {$bottom + $top - $y}]
    return [list [list $x [expr {$top + 0.5}]] [list $x [expr {$bottom - 0.5}]]]
}
