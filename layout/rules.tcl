package require Tcl 8.6

proc fail {message} {
    puts stderr "rules: $message"
    exit 1
}

if {$argc != 2} {
    fail "usage: tclsh layout/rules.tcl GDS CELL"
}
lassign $argv gds top
if {![file isfile $gds] || ![file readable $gds]} {
    fail "no readable layout $gds"
}

# the geometry runs in KLayout's Python module, which PYTHON_EXE or python3 carries
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set deck [file join [file dirname [file normalize [info script]]] rules.py]
if {[catch {exec $python $deck $gds $top 2>@stderr} output]} {
    fail "KLayout measurement of $top in $gds failed: $output"
}

set counts {lub_violations wide_space_metal1 wide_space_metal2 wide_space_metal3 wide_space_metal4 wide_space_metal5 wide_space_topmetal2}
set figures {}
foreach line [split [string trim $output] \n] {
    if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
        fail "cannot read the measurement line \"$line\""
    }
    if {$name ni [linsert $counts end lub_far_um] || [dict exists $figures $name]} {
        fail "unexpected or repeated figure \"$line\""
    }
    if {$name eq "lub_far_um"} {
        set valid [expr {[string is double -strict $value] && $value >= 0}]
    } else {
        set valid [expr {[string is digit -strict $value]}]
    }
    if {!$valid} {
        fail "figure \"$line\" is not a count or a distance"
    }
    dict set figures $name $value
}
foreach name [linsert $counts end lub_far_um] {
    if {![dict exists $figures $name]} {
        fail "the measurement gave no $name"
    }
}

set wide 0
foreach name [lrange $counts 1 end] {
    incr wide [dict get $figures $name]
}
dict set figures wide_space_violations $wide
dict set figures rule_violations [expr {[dict get $figures lub_violations] + $wide}]

foreach name {lub_violations lub_far_um wide_space_violations} {
    puts "$name = [dict get $figures $name]"
}
foreach name [lrange $counts 1 end] {
    puts "$name = [dict get $figures $name]"
}
puts "rule_violations = [dict get $figures rule_violations]"
