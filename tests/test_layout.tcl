package require tcltest
namespace import ::tcltest::*

namespace eval layout_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build layout tests]
    file mkdir $scratch

    proc run {args} {
        variable root
        set here [pwd]
        cd $root
        set status 0
        if {[catch {exec {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        }
        cd $here
        return [list $status $output]
    }

    # test layouts, drawn by the kit's generators
    run magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        tests/cases/layout_resistors.tcl < /dev/null

    proc post {name} {
        variable scratch
        set target [file join $scratch ${name}_post.gds]
        file delete $target
        lassign [run klayout -zz -rd source=[file join $scratch $name.gds] -rd target=$target \
            -r scripts/gds_post.py] status output
        return [list $status $output [file exists $target]]
    }

    proc shapes {name layer} {
        variable scratch
        lassign [run klayout -zz -rd gds=[file join $scratch $name.gds] -rd layer=$layer \
            -r tests/gds_shapes.py] status output
        if {$status != 0} {
            error "cannot read $name.gds: $output"
        }
        return [split [string trim $output] \n]
    }

    # extblock over magic's rppd

    test post-one-resistor {one unit gets one extblock, its poly and polyres grown by 0.18 um} -body {
        lassign [post one] status - written
        list $status $written [shapes one_post 111/0]
    } -result {0 1 {{-0.180 -0.180 2.180 8.440}}}

    test post-near-resistors {units 0.4 um apart share one extblock, with no gap under 0.31 um} -body {
        lassign [post near] status - written
        list $status $written [shapes near_post 111/0]
    } -result {0 1 {{-0.180 -0.180 4.580 8.440}}}

    test post-apart-resistors {units 3 um apart keep an extblock each} -body {
        lassign [post apart] status - written
        list $status $written [shapes apart_post 111/0]
    } -result {0 1 {{-0.180 -0.180 2.180 8.440} {4.820 -0.180 7.180 8.440}}}

    test post-no-resistor {a block without rppd is written back with no extblock and its own layers} -body {
        lassign [post none] status - written
        list $status $written [shapes none_post 111/0] [expr {[shapes none_post 5/0] eq [shapes none 5/0]}]
    } -result {0 1 {} 1}

    test post-missing-input {a missing gds fails and writes nothing} -body {
        lassign [post absent] status output written
        list $status [string match "*Unable to open file*absent.gds*" $output] $written
    } -result {1 1 0}

    test post-garbled-input {a file that is no gds fails and writes nothing} -body {
        variable scratch
        set channel [open [file join $scratch garbled.gds] w]
        puts $channel "stream cut short"
        close $channel
        lassign [post garbled] status output written
        list $status [string match "*unknown format*" $output] $written
    } -result {1 1 0}

    # the drawn ptat core, as make layout built it

    proc devices {name} {
        lassign [run klayout -zz -rd gds=build/layout/$name.gds -r tests/gds_devices.py] status output
        if {$status != 0} {
            error "cannot read build/layout/$name.gds: $output"
        }
        return [split [string trim $output] \n]
    }

    test startup-devices {mk, md, mi, mi2, mds, the three mu devices, mhc and the pmos of the three inverters in the nwell, the two mb devices, msc and the inverters' nmos outside it, ch, and a label for each port} -body {
        devices startup
    } -result {{nmos 6} {pmos 12} {rppd 0} {mim 1} {labels d1 d5 hold pd pd_late pd_n pg run vdd vss}}

    proc built {name layer} {
        variable root
        lassign [run klayout -zz -rd gds=[file join $root build layout $name.gds] -rd layer=$layer \
            -r tests/gds_shapes.py] status output
        if {$status != 0} {
            error "cannot read build/layout/$name.gds: $output"
        }
        return [lmap line [split [string trim $output] \n] {
            lassign $line x1 y1 x2 y2
            list $x1 $y1 [format %.3f [expr {$x2 - $x1}]] [format %.3f [expr {$y2 - $y1}]]
        }]
    }

    # gate poly of one length in a built block
    proc gates_of {name length} {
        return [lsearch -all -inline -index 2 [built $name 5/0] $length]
    }

    # how many gates, in how many rows, at how many pitches from one to the next
    proc row_counts {gates} {
        set pitches {}
        foreach left [lrange $gates 0 end-1] right [lrange $gates 1 end] {
            lappend pitches [format %.3f [expr {[lindex $right 0] - [lindex $left 0]}]]
        }
        list [llength $gates] [llength [lsort -unique [lmap gate $gates {lindex $gate 1}]]] \
            [llength [lsort -unique $pitches]]
    }

    test startup-ch {ch is one mim of 20 by 20 um} -body {
        lmap cap [built startup 36/0] {lrange $cap 2 3}
    } -result {{20.000 20.000}}

    test ptat-core-devices {m1, m2, mc, mcs, mf, ms, md1c, mngc, mdet and the four floor sink fingers with 84 dummy fingers, nine mirror fingers and mpc, r1 with 4 dummy units, c1, and a label for each port} -body {
        devices ptat_core
    } -result {{nmos 170} {pmos 10} {rppd 35} {mim 1} {labels d1 d5 floor hold pd pd_n pg top vdd vss}}

    test ptat-core-mirror-row {two fingers each of m3, ma and m4, one of mb5 and two dummies, 16 by 16 um, in one row at one pitch} -body {
        set gates {}
        foreach gate [gates_of ptat_core 16.000] {
            if {[lindex $gate 3] > 16.0} {
                lappend gates $gate
            }
        }
        row_counts $gates
    } -result {9 1 1}

    # x of a gate's centre, from the lower left corner and size that built returns
    proc centre_x {gate} {
        lassign $gate x - width
        format %.3f [expr {$x + $width / 2.0}]
    }

    test ptat-core-sink-columns {the floor sink and its dummies are 20 fingers of 10/4 um in the array's five rows, at the same four places in each, mirrored about the array's centre} -body {
        # the array's 10 um fingers, without mpc's narrow gate of the same length
        set array {}
        foreach gate [gates_of ptat_core 8.000] {
            if {[lindex $gate 3] > 10.0} {
                lappend array $gate
            }
        }
        set centre [expr {[tcl::mathop::+ {*}[lmap gate $array {centre_x $gate}]] / [llength $array]}]
        set bottom [tcl::mathfunc::min {*}[lmap gate $array {lindex $gate 1}]]
        set places {}
        set count 0
        foreach gate [gates_of ptat_core 4.000] {
            if {[lindex $gate 1] >= $bottom} {
                dict lappend places [lindex $gate 1] [format %.3f [expr {[centre_x $gate] - $centre}]]
                incr count
            }
        }
        set rows [lsort -unique [lmap {y xs} $places {lsort -real $xs}]]
        set mirrored [expr {[llength $rows] == 1 && [lmap x [lindex $rows 0] {format %.3f [expr {-$x}]}] eq [lreverse [lindex $rows 0]]}]
        list $count [dict size $places] [llength $rows] [llength [lindex $rows 0]] $mirrored
    } -result {20 5 1 4 1}

    test ptat-core-c1 {c1 is one mim of 12 by 12 um} -body {
        lmap cap [built ptat_core 36/0] {lrange $cap 2 3}
    } -result {{12.000 12.000}}

    # ntat core, as make layout builds it

    test ntat-core-devices {m5, m6 and md5c, the pmos row and mpnc, r2 with its dummies, c1, and a label for each port} -body {
        devices ntat_core
    } -result {{nmos 3} {pmos 7} {rppd 80} {mim 1} {labels d5 floor pd_late pd_n top vdd vss}}

    test ntat-core-pmos-row {two fingers each of mpn and mbn and two dummies of 16 um gates in one row at one pitch} -body {
        row_counts [gates_of ntat_core 16.000]
    } -result {6 1 1}

    test ntat-core-r2 {r2 and its two dummies are 80 rppd units of 2 by 7.4 um in one row} -body {
        set units [built ntat_core 128/0]
        list [llength $units] [lsort -unique [lmap unit $units {lrange $unit 2 3}]] \
            [llength [lsort -unique [lmap unit $units {lindex $unit 1}]]]
    } -result {80 {{2.000 7.400}} 1}

    test ntat-core-c1 {c1 is one mim of 36 by 36 um} -body {
        lmap cap [built ntat_core 36/0] {lrange $cap 2 3}
    } -result {{36.000 36.000}}

    # how many rppd bodies a layout has, and how many of them a line above metal2 crosses
    proc covered_bodies {gds} {
        lassign [run klayout -zz -rd gds=$gds -rd under=128/0 -rd over=30/0,50/0,67/0,126/0,134/0 \
            -r tests/gds_overlap.py] status output
        if {$status != 0} {
            error "cannot read $gds: $output"
        }
        return [string trim $output]
    }

    test overlap-one-of-two {a metal4 line over one of two units is counted once} -body {
        variable scratch
        covered_bodies [file join $scratch lined.gds]
    } -result {2 1}

    test overlap-clear {two units with nothing above their heads' metal2} -body {
        variable scratch
        covered_bodies [file join $scratch near.gds]
    } -result {2 0}

    test overlap-missing-input {a missing gds fails} -body {
        variable scratch
        list [catch {covered_bodies [file join $scratch absent.gds]} message] \
            [string match "*Unable to open file*absent.gds*" $message]
    } -result {1 1}

    test ntat-core-r2-clear {no line above metal2 crosses an r2 unit} -body {
        covered_bodies build/layout/ntat_core.gds
    } -result {80 0}
}

namespace eval layout_tests {
    # the sum and trim block as built, against the ladder it was drawn from

    proc body_lengths {gds} {
        variable root
        lassign [run klayout -zz -rd gds=$gds -rd layer=128/0 -r tests/gds_shapes.py] status output
        if {$status != 0} {
            error "cannot read $gds: $output"
        }
        return [lmap shape [split [string trim $output] \n] {
            lassign $shape - bottom - top
            format %.3f [expr {$top - $bottom}]
        }]
    }

    test sum_trim-lengths {the fraction and every segment are drawn at their length, beside at least the whole units} -body {
        variable root
        source [file join $root trim ladder_taps.tcl]
        set unit [format %.3f $::ladder::unit_l_um]
        set units 0
        set cut {}
        foreach length [body_lengths build/layout/sum_trim.gds] {
            if {$length eq $unit} {
                incr units
            } else {
                lappend cut $length
            }
        }
        set expected [lmap length [list $::ladder::fraction_l_um {*}$::ladder::cut_lengths_um] {format %.3f $length}]
        list [expr {$units >= $::ladder::whole_units}] [expr {[lsort -real $cut] eq [lsort -real $expected]}]
    } -result {1 1}

    test sum_trim-devices {36 nmos and 36 pmos switches, 164 rppd units and a label for each port} -body {
        devices sum_trim
    } -result {{nmos 36} {pmos 36} {rppd 164} {mim 0} {labels sel_coarse0 sel_coarse1 sel_coarse2 sel_coarse3 sel_coarse_n0 sel_coarse_n1 sel_coarse_n2 sel_coarse_n3 sel_fine0 sel_fine1 sel_fine2 sel_fine3 sel_fine4 sel_fine5 sel_fine6 sel_fine7 sel_fine_n0 sel_fine_n1 sel_fine_n2 sel_fine_n3 sel_fine_n4 sel_fine_n5 sel_fine_n6 sel_fine_n7 top vdd vss vtap}}

    test sum_trim-ladder-clear {the tap lines leave the ladder between its rows, so no line above metal2 crosses a unit} -body {
        covered_bodies build/layout/sum_trim.gds
    } -result {164 0}

    test sum_trim-switch-banks {the 72 switch gates are 0.5 um long and of one width, in four rows of 18} -body {
        set gates [gates_of sum_trim 0.500]
        set rows [dict create]
        foreach gate $gates {
            dict incr rows [lindex $gate 1]
        }
        list [llength $gates] [lsort -unique [lmap gate $gates {lrange $gate 2 3}]] [lsort -unique [dict values $rows]] \
            [dict size $rows]
    } -result {72 {{0.500 1.740}} 18 4}

    test sum_trim-ladder-misfit {a ladder whose whole units do not fill three odd rows stops the script and leaves no gds} -body {
        variable root
        variable scratch
        set tree [file join $scratch misfit]
        file delete -force $tree
        file mkdir [file join $tree layout] [file join $tree trim]
        file copy [file join $root layout sum_trim.tcl] [file join $tree layout]
        file copy [file join $root layout draw.tcl] [file join $tree layout]
        set channel [open [file join $tree trim ladder_taps.tcl] w]
        puts $channel "namespace eval ::ladder {
            variable whole_units 118
            variable unit_l_um 7.4
            variable fraction_l_um 5.710
            variable cut_lengths_um {6.870 6.920}
        }"
        close $channel
        set here [pwd]
        cd $tree
        catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            layout/sum_trim.tcl < /dev/null 2>@1} output
        cd $here
        list [string match "*118 whole units do not fill 3 rows*" $output] \
            [file exists [file join $tree build layout magic sum_trim.gds]]
    } -result {1 0}
}

set layout_tests_failed $::tcltest::numTests(Failed)
cleanupTests
if {$layout_tests_failed > 0} {
    exit 1
}
