package require Tcl 8.6

set test_dir [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $test_dir test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files in $test_dir"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set skipped 0

# each file runs in its own tclsh, so that one that exits or crashes cannot hide the others
foreach path $files {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total file_passed file_skipped file_failed]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$status != 0 && $file_failed == 0} {
        puts "$name: exited with an error after its summary, counted as one failure"
        incr failed
    }
}

if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
