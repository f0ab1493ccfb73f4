namespace eval ::ladder {
    variable base 133
    variable default_code 14
    variable codes 32
    variable target_mv 600.0
    variable limit_pct 0.5
}

package provide ladder 1.0
