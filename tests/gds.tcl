package require Tcl 8.6

# case rows: cell NAME, box LAYER/DATATYPE X1 Y1 X2 Y2, place CELL X Y (um, on a 1 nm grid)

namespace eval ::gds {}

proc ::gds::record {type data} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

proc ::gds::text {value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return $value
}

# excess-64 base-16 real of eight bytes
proc ::gds::real {value} {
    set exponent 64
    set mantissa [expr {double($value)}]
    while {$mantissa >= 1.0} {
        set mantissa [expr {$mantissa / 16.0}]
        incr exponent
    }
    while {$mantissa < 1.0 / 16.0} {
        set mantissa [expr {$mantissa * 16.0}]
        incr exponent -1
    }
    return [binary format W [expr {($exponent << 56) | entier(round($mantissa * 2.0 ** 56))}]]
}

proc ::gds::nm {value path line} {
    if {![string is double -strict $value]} {
        return -code error -errorcode {GDS NUMBER} "$path: \"$value\" is not a number in \"$line\""
    }
    return [expr {entier(round($value * 1000.0))}]
}

proc ::gds::write_case {case_path gds_path} {
    set channel [open $case_path r]
    set lines [split [read $channel] \n]
    close $channel

    set cells {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {$current eq "" && [lindex $words 0] ne "cell"} {
            return -code error -errorcode {GDS LINE} "$case_path: \"$line\" comes before any cell"
        }
        switch -- [lindex $words 0]:[llength $words] {
            cell:2 {
                set current [lindex $words 1]
                dict set cells $current {}
            }
            box:6 {
                if {![regexp {^(\d+)/(\d+)$} [lindex $words 1] -> layer datatype]} {
                    return -code error -errorcode {GDS LAYER} "$case_path: bad layer in \"$line\""
                }
                lassign [lmap value [lrange $words 2 5] {nm $value $case_path $line}] x1 y1 x2 y2
                set xy [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
                dict lappend cells $current [join [list \
                    [record 0x0800 ""] \
                    [record 0x0D02 [binary format S $layer]] \
                    [record 0x0E02 [binary format S $datatype]] \
                    [record 0x1003 $xy] \
                    [record 0x1100 ""]] ""]
            }
            place:4 {
                lassign [lmap value [lrange $words 2 3] {nm $value $case_path $line}] x y
                dict lappend cells $current [join [list \
                    [record 0x0A00 ""] \
                    [record 0x1206 [text [lindex $words 1]]] \
                    [record 0x1003 [binary format I2 [list $x $y]]] \
                    [record 0x1100 ""]] ""]
            }
            default {
                return -code error -errorcode {GDS LINE} "$case_path: cannot read \"$line\""
            }
        }
    }

    set date [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record 0x0002 [binary format S 600]]
    append data [record 0x0102 $date] [record 0x0206 [text cases]] \
        [record 0x0305 [real 1e-3][real 1e-9]]
    dict for {name elements} $cells {
        append data [record 0x0502 $date] [record 0x0606 [text $name]] [join $elements ""] [record 0x0700 ""]
    }
    append data [record 0x0400 ""]

    file mkdir [file dirname $gds_path]
    set channel [open $gds_path wb]
    puts -nonewline $channel $data
    close $channel
    return $gds_path
}
