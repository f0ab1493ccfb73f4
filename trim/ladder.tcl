# the trim ladder as built: its taps come from the generator that draws it (ladder_taps.tcl)
source [file join [file dirname [file normalize [info script]]] ladder_taps.tcl]

namespace eval ::ladder {
    variable default_code 14
    variable codes 32
    variable target_mv 600.0
    variable limit_pct 0.5
    if {[llength $taps] != $codes} {
        error "ladder_taps.tcl lists [llength $taps] taps, $codes expected"
    }
}

# output at a code over the output at the default code, for the same ladder current
proc ::ladder::ratio {code} {
    variable taps
    variable default_code
    return [expr {double([lindex $taps $code]) / [lindex $taps $default_code]}]
}

package provide ladder 1.0
