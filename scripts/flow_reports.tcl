package require Tcl 8.6
package require json

namespace eval ::flow_reports {
    variable checks {setup max_delay/setup hold min_delay/hold}
    variable number {-?[0-9]+\.([0-9]+)}
}

proc ::flow_reports::read_text {path} {
    if {[catch {open $path r} channel]} {
        return -code error -errorcode {FLOW MISSING} "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# slack of every endpoint in the groups of one check, from report_checks -format end
proc ::flow_reports::endpoint_slacks {path check} {
    variable checks
    variable number
    if {![dict exists $checks $check]} {
        return -code error -errorcode {FLOW CHECK} "no check named $check"
    }
    set wanted [dict get $checks $check]
    set row_pattern "^(\\S+ \\(\[^)\]+\\))\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$"

    set slacks [dict create]
    set found 0
    set empty 0
    set state outside
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set line [string trimright $line]
        set where "$path line $line_number"

        if {$state eq "rows"} {
            if {$line eq ""} {
                set state outside
                continue
            }
            if {![regexp $row_pattern $line -> endpoint required - arrival - slack digits status]} {
                return -code error -errorcode {FLOW GARBLED} "$where is not an endpoint row: $line"
            }
            set expected [expr {[string match min* $group] ? $arrival - $required : $required - $arrival}]
            if {abs($expected - $slack) > 1.5 * 10.0 ** -[string length $digits]} {
                return -code error -errorcode {FLOW GARBLED} \
                    "$where: slack $slack does not follow from $required and $arrival"
            }
            if {($slack < 0) != ($status eq "VIOLATED")} {
                return -code error -errorcode {FLOW GARBLED} "$where: slack $slack is marked $status"
            }
            if {$group eq $wanted} {
                if {![dict exists $slacks $endpoint] || $slack < [dict get $slacks $endpoint]} {
                    dict set slacks $endpoint $slack
                }
            }
            continue
        }

        if {[regexp {^(\S+/\S+) group (\S+)$} $line -> group]} {
            if {$group eq $wanted} {
                incr found
            }
            set state heading
        } elseif {$state eq "heading" && [regexp {^-+$} $line]} {
            set state rows
        } elseif {$state eq "heading" && [regexp {^\s*(Required|Endpoint)\s} $line]} {
            continue
        } elseif {$line eq "No paths found."} {
            set empty 1
        } elseif {$line ne ""} {
            return -code error -errorcode {FLOW GARBLED} "$where cannot be read: $line"
        }
    }

    if {$found == 0 && $empty} {
        return -code error -errorcode {FLOW UNTIMED} "$path finds no timed path"
    }
    if {$found == 0} {
        return -code error -errorcode {FLOW SECTION} "$path has no $wanted group"
    }
    if {[dict size $slacks] == 0} {
        return -code error -errorcode {FLOW UNTIMED} "$path times no endpoint for $check"
    }
    return $slacks
}

proc ::flow_reports::worst {slacks} {
    if {[dict size $slacks] == 0} {
        return -code error -errorcode {FLOW UNTIMED} "no endpoint is timed"
    }
    return [tcl::mathfunc::min {*}[dict values $slacks]]
}

# violations left after the last iteration of the detailed router, from its metrics
proc ::flow_reports::route_violations {path} {
    set text [read_text $path]
    if {[catch {::json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        return -code error -errorcode {FLOW GARBLED} "$path is not a metrics file"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        return -code error -errorcode {FLOW SECTION} "$path holds no $key"
    }
    set count [dict get $metrics $key]
    if {![string is digit -strict $count]} {
        return -code error -errorcode {FLOW GARBLED} "$key in $path is \"$count\", not a count"
    }
    return [scan $count %d]
}
