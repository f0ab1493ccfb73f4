#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh flow/run.tcl WORK_FOLDER"
}
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [lindex $argv 0]]

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)/platforms/ihp-sg13g2]} {
    fail "FLOW_HOME does not hold the ihp-sg13g2 platform of the OpenROAD flow"
}
if {[auto_execok openroad] eq ""} {
    fail "openroad is not on PATH"
}

# Results of an earlier run are removed, because the flow rebuilds only what looks out of date.
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
set log [file join $work flow.log]

# An outer make must not hand its job server to the flow's own make.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}

set command [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 finish]
if {[catch {exec {*}$command >& $log}]} {
    set channel [open $log r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-20 end] \n]
    fail "the flow failed, see $log"
}

set layout [file join $work results ihp-sg13g2 trim_decode base 6_final.gds]
if {![file exists $layout]} {
    fail "the flow wrote no $layout, see $log"
}
puts "routed trim_decode in $layout"
