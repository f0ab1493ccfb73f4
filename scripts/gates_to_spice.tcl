#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "gates_to_spice: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh scripts/gates_to_spice.tcl GATES.v OUT.spice"
}

# kit cell pin order

proc read_cell_pins {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read the cell library $path"
    }
    set text [read $channel]
    close $channel

    set text [regsub -all {\n\+} $text " "]
    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set pins [regsub {\s+\w+\s*=.*$} $pins ""]
            dict set cells $name [split [string trim [regsub -all {\s+} $pins " "]] " "]
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt found in $path"
    }
    return $cells
}

# tokens with line numbers

proc blank {text pattern} {
    foreach span [lreverse [regexp -all -inline -indices $pattern $text]] {
        lassign $span first last
        set piece [string range $text $first $last]
        set text [string replace $text $first $last [regsub -all {[^\n]} $piece " "]]
    }
    return $text
}

proc tokenize {text} {
    set text [blank $text {/\*.*?\*/}]
    set text [blank $text {\(\*.*?\*\)}]
    set text [blank $text {//[^\n]*}]

    set token_pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|\S}
    set ::tokens {}
    set ::lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach token [regexp -all -inline $token_pattern $line] {
            lappend ::tokens $token
            lappend ::lines $number
        }
    }
    set ::position 0
}

proc peek {} {
    lindex $::tokens $::position
}

proc next_token {} {
    if {$::position >= [llength $::tokens]} {
        fail "$::source ends early (no endmodule)"
    }
    set token [lindex $::tokens $::position]
    incr ::position
    return $token
}

proc garbled {what} {
    set line [lindex $::lines [expr {min($::position, [llength $::lines]) - 1}]]
    fail "$::source line $line: $what"
}

proc expect {wanted} {
    set token [next_token]
    if {$token ne $wanted} {
        garbled "expected '$wanted', found '$token'"
    }
}

proc identifier {} {
    set token [next_token]
    if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $token]} {
        garbled "expected a name, found '$token'"
    }
    return [string trimleft $token \\]
}

proc integer {} {
    set token [next_token]
    if {![string is digit -strict $token]} {
        garbled "expected a number, found '$token'"
    }
    return [scan $token %d]
}

# verilog subset written by yosys

proc parse_range {} {
    if {[peek] ne "\["} {
        return {}
    }
    expect "\["
    set high [integer]
    expect ":"
    set low [integer]
    expect "\]"
    return [list $high $low]
}

proc declare {kind} {
    set range [parse_range]
    while 1 {
        set name [identifier]
        if {[dict exists $::nets $name] && [dict get $::nets $name] ne $range} {
            garbled "'$name' declared twice with different widths"
        }
        dict set ::nets $name $range
        if {$kind ne "wire"} {
            dict set ::directions $name $kind
        }
        set token [next_token]
        if {$token eq ";"} {
            return
        }
        if {$token ne ","} {
            garbled "expected ',' or ';' in a declaration, found '$token'"
        }
    }
}

proc net_reference {} {
    set token [peek]
    if {[regexp {^[0-9]+'} $token] || [string is digit -strict $token]} {
        garbled "constant $token cannot be mapped to a node (tie cells expected)"
    }
    if {$token eq "\{"} {
        garbled "concatenation cannot be mapped to one pin"
    }
    set name [identifier]
    if {![dict exists $::nets $name]} {
        garbled "net '$name' is not declared"
    }
    set range [dict get $::nets $name]
    if {[peek] eq "\["} {
        expect "\["
        set index [integer]
        expect "\]"
        if {$range eq {}} {
            garbled "bit select on the scalar '$name'"
        }
        lassign $range high low
        if {$index < min($high, $low) || $index > max($high, $low)} {
            garbled "index $index is outside '$name'"
        }
        return [list $name $index]
    }
    if {$range ne {}} {
        garbled "whole bus '$name' connected to one pin"
    }
    return [list $name]
}

proc parse_instance {cell} {
    set instance [identifier]
    expect "("
    set connections [dict create]
    if {[peek] ne ")"} {
        while 1 {
            expect "."
            set pin [identifier]
            expect "("
            if {[peek] eq ")"} {
                garbled "pin $pin of $instance is left open"
            }
            if {[dict exists $connections $pin]} {
                garbled "pin $pin of $instance connected twice"
            }
            dict set connections $pin [net_reference]
            expect ")"
            set token [next_token]
            if {$token eq ")"} {
                break
            }
            if {$token ne ","} {
                garbled "expected ',' or ')' after pin $pin of $instance, found '$token'"
            }
        }
    } else {
        expect ")"
    }
    expect ";"
    lappend ::instances [list $instance $cell $connections]
}

proc parse_module {} {
    expect module
    set name [identifier]
    set ports {}
    expect "("
    if {[peek] ne ")"} {
        while 1 {
            lappend ports [identifier]
            set token [next_token]
            if {$token eq ")"} {
                break
            }
            if {$token ne ","} {
                garbled "expected ',' or ')' in the port list, found '$token'"
            }
        }
    } else {
        expect ")"
    }
    expect ";"

    while 1 {
        set token [peek]
        switch -- $token {
            endmodule {
                next_token
                break
            }
            input - output - inout - wire {
                next_token
                declare $token
            }
            assign {
                garbled "assign statements cannot be mapped (run insbuf in synthesis)"
            }
            default {
                parse_instance [identifier]
            }
        }
    }

    foreach port $ports {
        if {![dict exists $::directions $port]} {
            fail "port '$port' of $name has no direction"
        }
    }
    return [list $name $ports]
}

# spice node names

proc node_name {reference} {
    lassign $reference name index
    set node [regsub -all {[^A-Za-z0-9_]} $name _]
    if {![regexp {^[A-Za-z]} $node]} {
        set node n$node
    }
    append node $index
    if {[dict exists $::node_owner $node] && [dict get $::node_owner $node] ne $reference} {
        fail "nets '[join [dict get $::node_owner $node] {}]' and '[join $reference {}]' both become node $node"
    }
    dict set ::node_owner $node $reference
    return $node
}

proc port_nodes {port} {
    set range [dict get $::nets $port]
    if {$range eq {}} {
        return [list [node_name [list $port]]]
    }
    lassign $range high low
    set nodes {}
    for {set index [expr {min($high, $low)}]} {$index <= max($high, $low)} {incr index} {
        lappend nodes [node_name [list $port $index]]
    }
    return $nodes
}

# main

if {[llength $argv] != 2} {
    usage
}
lassign $argv ::source target

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cells [read_cell_pins $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]

if {[catch {open $::source r} channel]} {
    fail "cannot read $::source"
}
set text [read $channel]
close $channel

set nets [dict create]
set directions [dict create]
set instances {}
set node_owner [dict create]

tokenize $text
if {[llength $tokens] == 0} {
    fail "$::source is empty"
}
lassign [parse_module] module ports
if {$position < [llength $tokens]} {
    garbled "more than one module, or text after endmodule"
}

set header [list .subckt $module vdd vss]
foreach port $ports {
    lappend header {*}[port_nodes $port]
}
if {[dict exists $node_owner vdd] || [dict exists $node_owner vss]} {
    fail "a net of $module is named vdd or vss"
}

set body {}
set instance_names [dict create]
foreach entry $instances {
    lassign $entry instance cell connections
    if {![dict exists $cells $cell]} {
        fail "unknown cell $cell (instance $instance)"
    }
    set pins [dict get $cells $cell]
    dict for {pin reference} $connections {
        if {$pin in {VDD VSS} || $pin ni $pins} {
            fail "pin $pin of instance $instance cannot be mapped to cell $cell"
        }
    }

    set nodes {}
    foreach pin $pins {
        switch -- $pin {
            VDD {lappend nodes vdd}
            VSS {lappend nodes vss}
            default {
                if {![dict exists $connections $pin]} {
                    fail "pin $pin of instance $instance ($cell) is not connected"
                }
                lappend nodes [node_name [dict get $connections $pin]]
            }
        }
    }

    set spice_name X[regsub -all {[^A-Za-z0-9_]} $instance _]
    if {[dict exists $instance_names $spice_name]} {
        fail "instances '[dict get $instance_names $spice_name]' and '$instance' both become $spice_name"
    }
    dict set instance_names $spice_name $instance
    lappend body [join [list $spice_name {*}$nodes $cell] " "]
}

if {[llength $body] == 0} {
    fail "$module contains no cells"
}

# Write beside the target and rename, so that a failed run never leaves a file that make takes as built.
set partial $target.partial
set channel [open $partial w]
puts $channel "* generated by scripts/gates_to_spice.tcl from $::source"
puts $channel [join $header " "]
puts $channel [join $body \n]
puts $channel ".ends $module"
close $channel
file rename -force $partial $target
