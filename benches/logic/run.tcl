#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh benches/logic/run.tcl ?-rtl | -netlist GATES.v? ?-testbench FILE? bench|reset"
}

# Every line that is not the figure goes out with '=' replaced, because the caller reads any "name = value" as a figure.
proc pass_text {output} {
    foreach line [split [string trimright $output] \n] {
        puts [string map {= :} $line]
    }
}

# statements of the trim_decode subcircuit, continuation lines joined and spacing and case evened out
proc subckt_statements {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    set statements {}
    set inside 0
    foreach line [split $text \n] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[lrange $words 0 1] eq {.subckt trim_decode}} {
            set inside 1
        }
        if {$inside} {
            lappend statements $words
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return $statements
        }
    }
    fail "$path holds no complete .subckt trim_decode"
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
    if {$netlist eq ""} {
        set netlist build/logic/trim_decode.v
    }
    set sources [list $netlist $models/sg13g2_stdcell.v $models/sg13g2_udp.v]
}
foreach file [list $testbench {*}$sources] {
    if {![file readable $file]} {
        fail "cannot read $file (the gate netlist comes from make logic)"
    }
}

# Under signoff the SPICE view that it hands over must be the one written from these gates, so that the figure belongs to the circuit being judged.
if {$design ne "rtl" && [info exists ::env(SIGNOFF_NETLIST)]} {
    set written [file join $work trim_decode_gates.spice]
    set ::env(TRIM_DECODE_GATES) $netlist
    set ::env(TRIM_DECODE_SPICE) $written
    if {[catch {exec openroad -no_init -no_splash -exit synth/trim_decode_spice.tcl 2>@1} output]} {
        pass_text $output
        fail "openroad could not write the SPICE view of $netlist"
    }
    if {[subckt_statements $::env(SIGNOFF_NETLIST)] ne [subckt_statements $written]} {
        fail "trim_decode in $::env(SIGNOFF_NETLIST) is not the SPICE view of $netlist (make logic rebuilds both)"
    }
}

# the trim bench runs around the real-number model, with the typical fit and the ladder's taps as
# the trim procedure reads them
set includes {}
if {$mode eq "bench"} {
    lappend sources model/kulsumref.sv model/kulsumref_core.sv
    if {[catch {source trim/ladder.tcl} message]} {
        fail "cannot read the ladder's taps: $message"
    }
    set lines [list "// written by benches/logic/run.tcl from trim/ladder_taps.tcl" \
        "function automatic real ladder_taps(input int code);" "    case (code)"]
    set code 0
    foreach units $::ladder::taps {
        lappend lines "        $code: return $units;"
        incr code
    }
    lappend lines "        default: return 0.0;" "    endcase" "endfunction"
    set channel [open [file join $work ladder_taps.svh] w]
    puts $channel [join $lines \n]
    close $channel
    set includes [list -I $work -I model]
}

set image [file join $work [file rootname [file tail $testbench]].vvp]
file delete $image

# compile and run
# The kit models raise "sorry" notes on their specify blocks, so compiler output is shown only when it fails.

if {[catch {exec iverilog -g2012 {*}$includes -o $image $testbench {*}$sources 2>@1} output]} {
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
