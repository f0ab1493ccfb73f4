#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh benches/logic/run.tcl ?-rtl | -netlist FILE.spice? ?-testbench FILE? bench|reset"
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Every line that is not the figure goes out with '=' replaced, because the caller reads any "name = value" as a figure.
proc pass_text {output} {
    foreach line [split [string trimright $output] \n] {
        puts [string map {= :} $line]
    }
}

# spice netlist back to gates

proc spice_lines {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {(\s\$|;).*$} $line ""]]
        if {$line ne "" && ![string match "\\**" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc subckt_pins {lines} {
    set cells [dict create]
    foreach line $lines {
        set words [regsub -all {\S+=\S+} $line ""]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            dict set cells [string tolower [lindex $words 1]] [lrange $words 2 end]
        }
    }
    return $cells
}

# SPICE instances connect by position, so the ports are taken in the order of the block's interface, whatever their names.
proc netlist_to_verilog {netlist target} {
    set interface {
        trim_en 1 input
        trim 5 input
        sel_coarse 4 output
        sel_coarse_n 4 output
        sel_fine 8 output
        sel_fine_n 8 output
    }
    set bits {}
    set declarations {}
    foreach {name width direction} $interface {
        if {$width == 1} {
            lappend bits $name
            lappend declarations "  $direction $name;"
        } else {
            for {set i 0} {$i < $width} {incr i} {
                lappend bits "$name\[$i\]"
            }
            lappend declarations "  $direction \[[expr {$width - 1}]:0\] $name;"
        }
    }

    set lines [spice_lines $netlist]
    set cells [subckt_pins [spice_lines $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]]
    set cells [dict merge $cells [subckt_pins $lines]]

    # subcircuit body
    set ports {}
    set body {}
    set inside 0
    foreach line $lines {
        set words [regsub -all {\S+=\S+} $line ""]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string tolower [lindex $words 1]] eq "trim_decode"} {
                set ports [lrange $words 2 end]
                set inside 1
            }
        } elseif {$keyword eq ".ends"} {
            set inside 2
            break
        } else {
            lappend body $words
        }
    }
    if {$inside != 2} {
        fail "$netlist holds no complete .subckt trim_decode"
    }
    if {[llength $ports] != [llength $bits] + 2} {
        fail "trim_decode in $netlist has [llength $ports] ports, not [expr {[llength $bits] + 2}]"
    }
    lassign $ports supply ground
    set expressions [dict create]
    foreach node [lrange $ports 2 end] bit $bits {
        if {$node in [list $supply $ground] || [dict exists $expressions $node]} {
            fail "port $node of trim_decode appears twice"
        }
        dict set expressions $node $bit
    }

    # instances
    set internal [dict create]
    set instances {}
    foreach words $body {
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} {
            fail "$name in trim_decode is not a cell instance"
        }
        set cell [string tolower [lindex $words end]]
        set nodes [lrange $words 1 end-1]
        if {![dict exists $cells $cell]} {
            fail "unknown cell $cell ($name)"
        }
        set pins [dict get $cells $cell]
        if {[llength $pins] != [llength $nodes]} {
            fail "$name has [llength $nodes] nodes for the [llength $pins] pins of $cell"
        }
        set connections {}
        foreach pin $pins node $nodes {
            switch -- $pin {
                VDD - VSS {
                    if {$node ne [expr {$pin eq "VDD" ? $supply : $ground}]} {
                        fail "$pin of $name is on $node"
                    }
                }
                default {
                    if {$node in [list $supply $ground 0]} {
                        fail "pin $pin of $name is tied to $node, which the logic bench cannot follow"
                    }
                    if {[dict exists $expressions $node]} {
                        lappend connections ".$pin\([dict get $expressions $node]\)"
                    } else {
                        dict set internal $node 1
                        lappend connections ".$pin\(\\$node \)"
                    }
                }
            }
        }
        lappend instances "  $cell \\$name  ([join $connections {, }]);"
    }

    # verilog text
    set text [list "module trim_decode ([join [lmap {name width direction} $interface {set name}] {, }]);"]
    lappend text {*}$declarations
    foreach node [dict keys $internal] {
        lappend text "  wire \\$node ;"
    }
    lappend text {*}$instances endmodule

    set channel [open $target w]
    puts $channel [join $text \n]
    close $channel
}

# arguments

set figures {bench failures reset unknown_outputs}
set testbenches {
    bench benches/logic/tb_trim_decode.sv
    reset benches/logic/tb_trim_decode_reset.sv
}

set design gates
set netlist ""
set testbench ""
set mode ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    switch -- $argument {
        -rtl {
            set design rtl
        }
        -netlist - -testbench {
            incr i
            if {$i >= [llength $argv]} {
                usage
            }
            set [string range $argument 1 end] [lindex $argv $i]
        }
        default {
            if {$mode ne "" || ![dict exists $figures $argument]} {
                usage
            }
            set mode $argument
        }
    }
}
if {$mode eq "" || ($design eq "rtl" && $netlist ne "")} {
    usage
}
if {$testbench eq ""} {
    set testbench [dict get $testbenches $mode]
}
set figure [dict get $figures $mode]

# Under signoff the circuit is the netlist that it hands over, so that the figure belongs to the circuit being judged.
if {$design ne "rtl" && $netlist eq "" && [info exists ::env(SIGNOFF_NETLIST)]} {
    set netlist $::env(SIGNOFF_NETLIST)
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work build/logic/sim
}
file mkdir $work

# sources

if {$design eq "rtl"} {
    set sources [list rtl/trim_decode.sv]
} else {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    if {$netlist ne ""} {
        set gates [file join $work trim_decode_from_spice.v]
        netlist_to_verilog $netlist $gates
    } else {
        set gates build/logic/trim_decode.v
    }
    set sources [list $gates $models/sg13g2_stdcell.v $models/sg13g2_udp.v]
}
foreach file [list $testbench {*}$sources] {
    if {![file readable $file]} {
        fail "cannot read $file (the gate netlist comes from make logic)"
    }
}
set image [file join $work [file rootname [file tail $testbench]].vvp]
file delete $image

# compile and run
# The kit models raise "sorry" notes on their specify blocks, so compiler output is shown only when it fails.

if {[catch {exec iverilog -g2012 -o $image $testbench {*}$sources 2>@1} output]} {
    pass_text $output
    fail "iverilog failed on $testbench"
}

if {[catch {exec vvp -n $image 2>@1} output]} {
    pass_text $output
    fail "vvp failed on $testbench"
}

set value ""
set text {}
foreach line [split [string trimright $output] \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name number] && $name eq $figure} {
        set value $number
    } else {
        lappend text $line
    }
}
pass_text [join $text \n]

if {$value eq ""} {
    fail "$testbench printed no '$figure = N' line"
}
if {![string is integer -strict $value] || $value < 0} {
    fail "$testbench printed '$figure = $value', not a count"
}
puts "$figure = $value"
