package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plots.tcl]

set code 14

# the slowest run at tt and the slowest of all, by the settling time that the bench reports
proc prepare {run dir} {
    global code
    set spec [file join $run spec]
    set values_path [file join $spec values.csv]
    set settle {}
    set typical {}
    foreach pair [::plots::folders [::plots::read_values $values_path] startup $values_path] {
        lassign $pair corner folder
        set time [::plots::figure [file join $spec startup $folder post.log] settle_code${code}_us]
        lappend settle $folder $time
        if {$corner eq "tt"} {
            lappend typical $folder $time
        }
    }
    if {[llength $typical] == 0} {
        error "$values_path lists no start-up run at tt"
    }
    set picked [list [::plots::greatest $typical "start-up at tt"]]
    set slowest [::plots::greatest $settle "start-up"]
    if {[lindex $slowest 0] ne [lindex $picked 0 0]} {
        lappend picked $slowest
    }

    set tables {}
    set names {}
    set corners {}
    set titles {}
    foreach pair $picked {
        lassign $pair folder time
        set path [file join $spec startup $folder startup_code$code.txt]
        set rows [::plots::table $path 2 3]
        lappend tables [list $path $rows]
        ::plots::write_rows [file join $dir $folder.txt] [lmap row $rows {
            list [expr {[lindex $row 0] * 1e6}] [expr {[lindex $row 1] * 1000.0}]
        }]
        if {![regexp {^(.*)_temp_(.*)_vdd_(.*)$} $folder -> corner temp vdd]} {
            error "start-up folder $folder does not name a temperature and a supply"
        }
        lappend names $folder
        lappend corners $corner
        lappend titles [format "%s, %s C, %s V, settles %.1f us after the ramp" $corner $temp $vdd $time]
    }
    ::plots::same_span $tables
    return [dict create values [dict create code $code] arrays [dict create names $names corners $corners titles $titles]]
}

::plots::main [info script] prepare
