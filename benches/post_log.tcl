package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# a deck whose figures come from ngspice itself still fails on a silent solver fallback
if {[catch {
    set dir [::measure::run_dir]
    ::measure::check_log [file join $dir run.log] "the deck"
} message]} {
    puts stderr "post_log: $message"
    exit 1
}
puts "the deck's log shows no solver trouble"
