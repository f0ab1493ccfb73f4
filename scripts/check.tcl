package require Tcl 8.6

# project tests, then every signoff configuration, then the pending list;
# the closing line counts test cases and configurations together

proc run_streamed {command} {
    set channel [open "|$command 2>@1" r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        lappend lines $line
    }
    set status [catch {close $channel}]
    return [list $status $lines]
}

set passed 0
set failed 0

lassign [run_streamed [list [info nameofexecutable] tests/all.tcl]] status lines
if {[regexp {^(\d+) passed, (\d+) failed} [lindex $lines end] -> test_passed test_failed]} {
    incr passed $test_passed
    incr failed $test_failed
} else {
    puts "tests/all.tcl gave no closing count"
    incr failed
}
if {$status && $failed == 0} {
    puts "tests/all.tcl exited with an error"
    incr failed
}

set configs {}
foreach path [lsort [glob -nocomplain signoff/*.toml]] {
    if {![string match *.limits.toml $path]} {
        lappend configs $path
    }
}
if {[llength $configs] == 0} {
    puts "no signoff configuration in signoff/"
    incr failed
}
foreach config $configs {
    puts "signoff run $config"
    lassign [run_streamed [list signoff run $config]] status lines
    set verdict [lindex $lines end]
    if {!$status && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
        incr passed
    } else {
        puts "$config: $verdict"
        incr failed
    }
}

puts "pending items (signoff/pending):"
if {[file readable signoff/pending]} {
    set channel [open signoff/pending r]
    puts [string trimright [read $channel]]
    close $channel
} else {
    puts "signoff/pending is missing"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
