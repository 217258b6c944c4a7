#!/usr/bin/env tclsh
# ============================================================================
# cost.tcl  CPU time per conversion of signoff's bench decks
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require leerin

namespace eval study {
    variable repeats 2
    variable period  40e-9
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
proc study::measure {folder init} {
    variable repeats
    variable period
    set channel [open [file join $folder run.sp]]
    set text [read $channel]
    close $channel

    # Stop the loading run after 0.1 ns, and read nothing from it.
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^tran \S+ \S+$}]
    set last  [lsearch -exact $lines .endc]
    if {$first < 0 || $last < $first} {
        return -code error "no tran line in [file join $folder run.sp]"
    }
    set conversions [expr {round([leerin::units::parse [lindex [split [lindex $lines $first]] 2]] / $period)}]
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
