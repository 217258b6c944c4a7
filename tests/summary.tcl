# ============================================================================
# summary.tcl  Joins tcltest, signoff and the listed misses
# ============================================================================

proc slurp {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set folder [lindex $argv 0]
set here [file dirname [file normalize [info script]]]

# listed misses
set misses {}
foreach line [split [slurp [file join $here misses]] \n] {
    set line [string trim $line]
    if {$line eq "" || [string match #* $line]} {
        continue
    }
    lappend misses [lindex $line 0]
}

# tcltest
set tcltest [slurp [file join $folder tcltest.out]]
puts $tcltest
set passed 0
set failed 0
set problems {}
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $tcltest -> total pass skip fail]} {
    incr failed
    lappend problems "tcltest printed no total"
} else {
    incr passed $pass
    if {$skip > 0} {
        incr failed $skip
        lappend problems "$skip tcltest cases were skipped"
    }
}
set failures [regexp -all -inline {==== (\S+) FAILED} $tcltest]
set failing {}
foreach {whole name} $failures {
    lappend failing $name
}
set listed 0
foreach name [lsort -unique $failing] {
    if {$name in $misses} {
        incr listed
    } else {
        incr failed
        lappend problems "$name failed"
    }
}
foreach name $misses {
    if {$name ni $failing} {
        incr failed
        lappend problems "$name is listed in tests/misses but did not fail"
    }
}
if {[string trim [slurp [file join $folder tcltest.rc]]] ni {0 ""} && $failed == 0 && $listed == 0} {
    incr failed
    lappend problems "tcltest exited with an error"
}

# signoff
set signoff [slurp [file join $folder signoff.out]]
puts $signoff
set verdict [lindex [split [string trim $signoff] \n] end]
if {[string match "SIGNOFF PASS*" $verdict] || [string match "SIGNOFF OPEN*" $verdict]} {
    incr passed
} else {
    incr failed
    lappend problems "signoff ended with '$verdict'"
}

# misses and verdict
puts "Listed misses (tests/misses), which do not fail CI:"
puts [string trim [slurp [file join $here misses]]]
foreach problem $problems {
    puts "problem: $problem"
}
puts "$listed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
