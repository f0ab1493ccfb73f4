package require tcltest
namespace import ::tcltest::*

namespace eval matching_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build layout matching_tests]
    file mkdir $scratch
    source [file join $root tests support.tcl]

    exec klayout -zz -rd out=$scratch -r [file join $root tests cases matching_layout.py]

    # status and output of the measurement on one gds
    proc measure {gds block} {
        variable root
        set status 0
        if {[catch {exec klayout -zz -rd gds=$gds -rd block=$block -r [file join $root scripts gds_matching.py] 2>@1} output options]} {
            set status 1
        }
        return [list $status $output]
    }

    proc figure {output name} {
        foreach line [split $output \n] {
            if {[regexp "^$name = (.*)\$" $line - value]} {
                return $value
            }
        }
        return missing
    }

    test known_offset {mbn's centroid 2 um right of mpn's, both on one line} -body {
        variable scratch
        lassign [measure [file join $scratch known.gds] ntat_core] status output
        list $status [figure $output {centroid MPN}] [figure $output {offset MPN MBN}]
    } -result {0 {0.000 0.000} {2.000 0.000}}

    test known_second_moment {fingers 10 um either side of the centroid give 100 um2} -body {
        variable scratch
        lassign [measure [file join $scratch known.gds] ntat_core] status output
        figure $output {second_moment MPN}
    } -result {100.0 0.0}

    test known_extensions {each finger's diffusion beyond its gate on both sides, and the extremes} -body {
        variable scratch
        lassign [measure [file join $scratch known.gds] ntat_core] status output
        list [figure $output {finger MPN 0}] [figure $output {extension MPN}] [figure $output {extension MBN}]
    } -result {{mpn_1 -10.000 0.000 w 4.000 l 1.000 ends 0.300 0.500} {0.300 0.500} {0.300 0.500}}

    test swapped_extensions {the unequal extensions exchanged give the same extremes} -body {
        variable scratch
        lassign [measure [file join $scratch swapped.gds] ntat_core] status output
        list [figure $output {finger MPN 0}] [figure $output {extension MPN}] [figure $output {extension MBN}]
    } -result {{mpn_1 -10.000 0.000 w 4.000 l 1.000 ends 0.500 0.300} {0.300 0.500} {0.300 0.500}}

    test known_cover {one body half under metal4, the other under nothing} -body {
        variable scratch
        lassign [measure [file join $scratch known.gds] ntat_core] status output
        list [figure $output {units R2}] [figure $output {cover_range R2 metal4}] [figure $output {cover_range R2 metal3}]
    } -result {2 {0.000 0.500} {0.000 0.000}}

    test missing_device {a device of the block that is not drawn fails} -body {
        variable scratch
        lassign [measure [file join $scratch unnamed.gds] ntat_core] status output
        list $status [string match "*no instance named mbn_* for MBN*" $output]
    } -result {1 1}

    test wrong_block {a gds whose top cell is another block fails} -body {
        variable scratch
        lassign [measure [file join $scratch known.gds] ptat_core] status output
        list $status [string match "*not ptat_core*" $output]
    } -result {1 1}

    test unknown_block {a block with no matched groups fails} -body {
        variable scratch
        lassign [measure [file join $scratch known.gds] nokit_block] status output
        list $status [string match "*no matched groups*" $output]
    } -result {1 1}

    test missing_gds {a missing gds fails} -body {
        variable scratch
        lassign [measure [file join $scratch absent.gds] ntat_core] status output
        list $status [string match "*cannot read*" $output]
    } -result {1 1}

    test garbled_gds {a file that is no gds fails} -body {
        variable scratch
        set channel [open [file join $scratch garbled.gds] w]
        puts $channel "stream cut short"
        close $channel
        lassign [measure [file join $scratch garbled.gds] ntat_core] status output
        list $status [string match "*cannot read*" $output]
    } -result {1 1}

    cleanupTests
}
