package require tcltest
namespace import ::tcltest::*

namespace eval strings_tests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root scripts strings.tcl]
    source [file join $root tests support.tcl]

    proc read_case {name} {
        ::measure::read_text [::support::case $name] "the case"
    }

    test known_strings {a base of three units, a one-unit segment, and a dummy apart} -body {
        ::strings::strings [read_case strings_known.spice]
    } -result {{1.25 {7.4 7.4 7.4}} 1}

    test shorted_unit {a shorted unit leaves its string one unit short and is counted apart} -body {
        ::strings::strings [read_case strings_shorted.spice]
    } -result {{1.25 {7.4 7.4}} 2}

    test compare_short_string {the schematic's string is missing and a shorter one is drawn} -body {
        lassign [::strings::strings [read_case strings_known.spice]] wanted
        lassign [::strings::strings [read_case strings_shorted.spice]] drawn
        ::strings::compare $wanted $drawn
    } -result {{{7.400 7.400 7.400}} {{7.400 7.400}}}

    test compare_both_orders {exchanging schematic and layout exchanges missing and extra} -body {
        lassign [::strings::strings [read_case strings_known.spice]] wanted
        lassign [::strings::strings [read_case strings_shorted.spice]] drawn
        ::strings::compare $drawn $wanted
    } -result {{{7.400 7.400}} {{7.400 7.400 7.400}}}

    test compare_equal {equal strings in another order match} -body {
        ::strings::compare {{7.4 7.4} 1.25} {1.25 {7.4 7.4}}
    } -result {{} {}}

    test compare_length {a unit 5 nm long counts as another string} -body {
        ::strings::compare {{1.25}} {{1.255}}
    } -result {1.250 1.255}

    test lengths_with_suffixes {u and plain metres are read alike} -body {
        list [::strings::length_um 7.4u l] [::strings::length_um 7.4e-6 l] [::strings::length_um 740n l]
    } -result {7.4 7.4 0.74}

    test garbled_length {a length that is no number is refused} -body {
        ::support::error_code { ::strings::strings [read_case strings_garbled.spice] }
    } -result NUMBER

    test empty_netlist {a netlist with no device is refused} -body {
        ::support::error_code { ::strings::strings ".subckt empty a b\n.ends" }
    } -result SHORT

    test missing_netlist {a missing netlist is refused} -body {
        catch { ::strings::strings [::measure::read_text [::support::case absent.spice] "the case"] }
    } -result 1

    # the drawn blocks against their schematics, from the GDS that make layout wrote

    foreach block {ptat_core ntat_core sum_trim} {
        test block-$block "every series string of $block as in the schematic" -body {
            variable root
            lassign [::strings::check $block [file join $root build netlist $block.spice] \
                [file join $root build layout $block.gds] [file join $root build layout strings]] mismatches report
            list $mismatches [regexp {string_mismatches = 0} $report]
        } -result {0 1}
    }

    test planted-r3-unit-shorted {one R3 unit shorted by a metal2 strap leaves the base one unit short} -body {
        variable root
        set tree [file join $root build layout strings planted]
        file delete -force $tree
        file mkdir [file join $tree layout] [file join $tree trim]
        foreach name {sum_trim.tcl draw.tcl} {
            file copy [file join $root layout $name] [file join $tree layout]
        }
        file copy [file join $root trim ladder_taps.tcl] [file join $tree trim]
        exec patch -s -p1 -d $tree < [file join $root tests faults sum_trim_r3_unit_shorted.patch]
        set here [pwd]
        cd $tree
        set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        catch {exec magic -dnull -noconsole -rcfile $rc layout/sum_trim.tcl < /dev/null > magic.log 2>@1}
        cd $here
        set gds [file join $tree build layout sum_trim.gds]
        exec klayout -zz -rd source=[file join $tree build layout magic sum_trim.gds] -rd target=$gds \
            -r [file join $root scripts gds_post.py] 2>@1
        lassign [::strings::check sum_trim [file join $root build netlist sum_trim.spice] $gds \
            [file join $tree extract]] mismatches report
        list $mismatches [regexp {not drawn: 118 units: [^\n]*117 x 7.4 um} $report] \
            [regexp {drawn, not in the schematic: 117 units: [^\n]*116 x 7.4 um} $report]
    } -result {2 1 1}

    cleanupTests
}
