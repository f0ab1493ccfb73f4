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
