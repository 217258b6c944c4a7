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
