# ============================================================================
# common.tcl  Helpers shared by the tcltest files
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

# Run bin/leerin; returns its exit status and last line of output.
proc leerin_run {args} {
    global root
    set code [catch {exec tclsh [file join $root bin leerin] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} { set status 1 }
    }
    set lines [lsearch -all -inline -not [split [string trim $output] \n] {child process exited abnormally}]
    return [list $status [lindex $lines end]]
}

# Relative closeness of a value to an expected one.
proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Options of a default sizing, as leerin size passes them.
set defaults [dict create stage mdac1p5 cs 200e-15 fs 25e6 vdd 1.2]
foreach key {l_input l_out_n l_out_p l_resistor_n w_resistor_n} {
    dict set defaults $key [dict get $leerin::ringamp::choices $key]
}
