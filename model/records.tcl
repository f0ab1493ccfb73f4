package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

namespace eval ::records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {benches/model_sweep.sv model/kulsumref.sv model/kulsumref_core.sv rtl/trim_decode.sv}
}

# a value that the fit wrote as "localparam real NAME = value;"
proc ::records::parameter {svh name} {
    set channel [open $svh r]
    set text [read $channel]
    close $channel
    if {![regexp "localparam real $name = (\\S+);" $text -> value]} {
        return -code error "$svh has no $name"
    }
    return [::measure::number $value "$name in $svh"]
}

proc ::records::code {log} {
    if {![file readable $log]} {
        return -code error "the model bench's report $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^code = (\d+)$} $text -> code]} {
        return -code error "$log gives no trimmed code"
    }
    return $code
}

proc ::records::sweep {dir arguments table} {
    variable root
    variable sources
    set image [file join $dir records.vvp]
    file delete $image $table
    exec iverilog -g2012 -I $dir -o $image {*}[lmap source $sources {file join $root $source}]
    exec vvp -n $image {*}$arguments +table=$table
    set rows [::measure::read_rows $table 4]
    return [llength $rows]
}

# tclsh model/records.tcl FOLDER: FOLDER holds the model bench's run of one corner
proc ::records::main {folder} {
    set svh [file join $folder kulsumref_fit.svh]
    if {![file readable $svh]} {
        return -code error "no fit in $folder (the model bench writes kulsumref_fit.svh)"
    }
    set vdd [parameter $svh VDD_FIT]
    set code [code [file join $folder command.log]]

    # every code over temperature at the corner's supply
    set count [sweep $folder [list +code_first=0 +code_last=31 +vdd_first=$vdd +vdd_last=$vdd \
        +temp_first=-40 +temp_last=125 +temp_step=5] [file join $folder records_codes.txt]]
    if {$count != 32 * 34} {
        return -code error "records_codes.txt holds $count points, [expr {32 * 34}] expected"
    }

    # the trimmed code over the supply range at both temperature ends and 27 C
    foreach celsius {-40 27 125} {
        set count [sweep $folder [list +code_first=$code +code_last=$code +vdd_first=1.08 +vdd_last=1.32 \
            +vdd_step=0.02 +temp_first=$celsius +temp_last=$celsius] [file join $folder records_supply_$celsius.txt]]
        if {$count != 13} {
            return -code error "records_supply_$celsius.txt holds $count points, 13 expected"
        }
    }
    puts "records of $folder: code $code at $vdd V"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [catch {::records::main [lindex $argv 0]} message]} {
        puts stderr "records: [expr {[info exists message] ? $message : {usage: tclsh model/records.tcl FOLDER}}]"
        exit 1
    }
}
