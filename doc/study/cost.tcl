#!/usr/bin/env tclsh
# ============================================================================
# cost.tcl  CPU time per conversion of signoff's bench decks
# ============================================================================

namespace eval study {
    variable repeats 2
    variable period  40e-9
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Whole run against one stopped after 0.1 ns, which covers loading.
proc study::measure {folder init} {
    variable repeats
    variable period
    set conversions [stopped $folder $period]
    set whole 0.0
    set loading 0.0
    for {set index 0} {$index < $repeats} {incr index} {
        set whole   [expr {$whole + [cpu $folder run.sp $init] / $repeats}]
        set loading [expr {$loading + [cpu $folder loading.sp $init] / $repeats}]
    }
    return [list $whole $loading $conversions [expr {($whole - $loading) / $conversions}]]
}

proc study::main {init folders} {
    puts "| Deck | Whole run | Loading | Conversions | Per 40 ns conversion |"
    puts "|---|---:|---:|---:|---:|"
    foreach folder $folders {
        lassign [measure $folder $init] whole loading conversions each
        puts [format "| %s | %.1f s | %.1f s | %d | %.2f s |" [file tail $folder] $whole $loading $conversions $each]
    }
}

if {[llength $argv] < 2} {
    puts stderr "usage: cost.tcl SPICEINIT_FOLDER DECK_FOLDER..."
    exit 2
}
study::main [lindex $argv 0] [lrange $argv 1 end]
