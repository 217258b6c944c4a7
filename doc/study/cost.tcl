#!/usr/bin/env tclsh
# ============================================================================
# cost.tcl  CPU time per conversion of signoff's wake-bench decks
# ============================================================================

namespace eval study {
    variable repeats     2
    variable conversions 27
}

# CPU seconds of one ngspice run of a deck, user and system.
proc study::cpu {folder deck init} {
    set here [pwd]
    cd $folder
    set code [catch {exec env SPICE_USERINIT_DIR=$init /usr/bin/time -f "cpu %U %S" ngspice -b $deck 2>@1} output]
    cd $here
    if {$code || ![regexp {cpu ([0-9.]+) ([0-9.]+)} $output -> user system]} {
        return -code error "ngspice failed on $deck in $folder"
    }
    if {[regexp -line {^\s*(Error|error:).*$} $output line]} {
        return -code error "ngspice on $deck: $line"
    }
    return [expr {$user + $system}]
}

# Whole run against one stopped after 0.1 ns, which covers loading.
proc study::measure {run} {
    variable repeats
    variable conversions
    set folder [lindex [glob -directory [file join $run spec ringamp_wake] -type d *] 0]
    set init   [file join $run spice]
    set text [read [set channel [open [file join $folder run.sp]]]][close $channel]
    # Stop the loading run after 0.1 ns, and read nothing from it.
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^tran \S+ \S+$}]
    set last  [lsearch -exact $lines .endc]
    if {$first < 0 || $last < $first} {
        return -code error "no tran line in [file join $folder run.sp]"
    }
    set tran [regsub {\S+$} [lindex $lines $first] 0.1n]
    set stopped [join [lreplace $lines $first [expr {$last - 1}] $tran] \n]
    set channel [open [file join $folder loading.sp] w]
    puts -nonewline $channel $stopped
    close $channel
    set whole 0.0
    set loading 0.0
    for {set index 0} {$index < $repeats} {incr index} {
        set whole   [expr {$whole + [cpu $folder run.sp $init] / $repeats}]
        set loading [expr {$loading + [cpu $folder loading.sp $init] / $repeats}]
    }
    return [list $whole $loading [expr {($whole - $loading) / $conversions}]]
}

proc study::main {runs} {
    puts "| Run | Whole run | Loading | Per 40 ns conversion |"
    puts "|---|---:|---:|---:|"
    foreach run $runs {
        lassign [measure $run] whole loading each
        puts [format "| %s | %.1f s | %.1f s | %.2f s |" [file tail $run] $whole $loading $each]
    }
}

if {[llength $argv] == 0} {
    puts stderr "usage: cost.tcl SIGNOFF_SIM_FOLDER..."
    exit 2
}
study::main $argv
