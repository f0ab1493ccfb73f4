package require Tcl 8.6

namespace eval ::crossings {
    variable config benches/crossings.toml
    variable out_dir build/crossings
    variable jobs 2
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# names of the [[corner]] or [[bench]] tables, in the order written
proc ::crossings::table_names {text table} {
    set names {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[\[*\]\]} $line]} {
            set inside [expr {$line eq "\[\[$table\]\]"}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            lappend names $name
            set inside 0
        }
    }
    return $names
}

# the figures of one "signoff sim" run as name value ..., or an error with what it said
proc ::crossings::figures {output status bench corner} {
    variable decimal
    set prefix "$bench $corner"
    set found ""
    set length [string length $prefix]
    foreach line [split $output \n] {
        if {[string equal -length $length $prefix $line] && [string index $line $length] in {: " "}} {
            set colon [string first ": " $line $length]
            if {$colon >= 0} {
                set found [string range $line [expr {$colon + 2}] end]
                break
            }
        }
    }
    if {$status != 0} {
        set reason [expr {$found ne "" ? $found : [lindex [split [string trim $output] \n] end]}]
        return -code error -errorcode {CROSSINGS STATUS} "signoff sim exited with $status: $reason"
    }
    if {$found eq ""} {
        return -code error -errorcode {CROSSINGS MISSING} "signoff sim printed no figures for $bench at $corner"
    }
    set result {}
    foreach item [split $found ,] {
        set item [string trim $item]
        if {![regexp {^(\w+)=(\S+)$} $item -> name value] || ![regexp $decimal $value]} {
            return -code error -errorcode {CROSSINGS NUMBER} "unreadable figure \"$item\" in: $found"
        }
        lappend result $name $value
    }
    return $result
}

proc ::crossings::line {corner bench outcome} {
    lassign $outcome kind body
    if {$kind eq "figures"} {
        set items {}
        foreach {name value} $body {
            lappend items "$name = $value"
        }
        return "$corner $bench: [join $items {, }]"
    }
    return "$corner $bench: FAILED $body"
}

proc ::crossings::start {} {
    variable queue
    variable running
    variable config
    variable out_dir
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue next]
    lassign $next corner bench
    set command [list signoff sim -j 1 --out [file join $out_dir runs $corner $bench] $config $bench --corner $corner]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::crossings::collect $channel $corner $bench]
    dict set running $channel ""
}

proc ::crossings::collect {channel corner bench} {
    variable running
    variable results
    dict append running $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set output [dict get $running $channel]
    dict unset running $channel
    if {[catch {figures $output $status $bench $corner} figures]} {
        dict set results "$corner $bench" [list failed $figures]
    } else {
        dict set results "$corner $bench" [list figures $figures]
    }
    puts [line $corner $bench [dict get $results "$corner $bench"]]
    flush stdout
    start
}

proc ::crossings::run {} {
    variable config
    variable out_dir
    variable jobs
    variable queue
    variable running
    variable results

    set channel [open $config r]
    set text [read $channel]
    close $channel
    set corners [table_names $text corner]
    set benches [table_names $text bench]
    if {[llength $corners] == 0 || [llength $benches] == 0} {
        return -code error "$config names no corner or no bench"
    }

    set queue {}
    foreach corner $corners {
        foreach bench $benches {
            lappend queue [list $corner $bench]
        }
    }
    set running {}
    set results {}
    for {set slot 0} {$slot < $jobs} {incr slot} {
        start
    }
    while {[dict size $running] > 0} {
        vwait ::crossings::running
    }

    file mkdir $out_dir
    set lines {}
    set failed 0
    foreach corner $corners {
        foreach bench $benches {
            set outcome [dict get $results "$corner $bench"]
            if {[lindex $outcome 0] ne "figures"} {
                incr failed
            }
            lappend lines [line $corner $bench $outcome]
        }
    }
    set runs [expr {[llength $corners] * [llength $benches]}]
    lappend lines "$runs runs, $failed failed"
    set channel [open [file join $out_dir crossings.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts "$runs runs, $failed failed, written to [file join $out_dir crossings.txt]"
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # optional argument: how many signoff sim runs at a time, each on one core
    if {[llength $::argv] > 1 || ([llength $::argv] == 1 && ![string is integer -strict [lindex $::argv 0]])
            || ([llength $::argv] == 1 && [lindex $::argv 0] < 1)} {
        puts stderr "usage: tclsh scripts/crossings.tcl ?JOBS?"
        exit 1
    }
    if {[llength $::argv] == 1} {
        set ::crossings::jobs [lindex $::argv 0]
    }
    if {[catch {::crossings::run} failed]} {
        puts stderr "crossings: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
