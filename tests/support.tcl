namespace eval ::support {
    namespace export case case_rows error_code
    variable cases [file join [file dirname [file normalize [info script]]] cases]
}

# the path of a test input in tests/cases
proc ::support::case {name} {
    variable cases
    return [file join $cases $name]
}

# the fields of a case file as written, comments and blank lines left out
proc ::support::case_rows {path} {
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    return $rows
}

# the second word of the error code that a script raises, or none
proc ::support::error_code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lindex [dict get $options -errorcode] 1]
    }
    return none
}
