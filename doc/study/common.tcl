# ============================================================================
# common.tcl  Helpers shared by the study scripts
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require leerin

# Signoff's configuration, pointed at a variant's design folder.
proc study::configuration {folder out name} {
    global root
    set text [leerin::netlist::read_file [file join $root signoff mdac1p5.toml]]
    set text [string map [list build/ra1/ [file normalize $folder]/] $text]
    regsub {include = "signoff/} $text "include = \"[file join $root signoff]/" text
    set path [file join $out $name mdac1p5.toml]
    leerin::design::put $path $text
    return $path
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

# A copy of a run folder's deck stopped after 0.1 ns, loading.sp, whose CPU
# time is the loading; returns the run's conversions of a period. The copy
# reads nothing.
proc study::stopped {folder period} {
    set lines [split [leerin::netlist::read_file [file join $folder run.sp]] \n]
    set first [lsearch -regexp $lines {^tran \S+ \S+$}]
    set last  [lsearch -exact $lines .endc]
    if {$first < 0 || $last < $first} {
        return -code error "no tran line in [file join $folder run.sp]"
    }
    set conversions [expr {round([leerin::units::parse [lindex [split [lindex $lines $first]] 2]] / $period)}]
    set tran [regsub {\S+$} [lindex $lines $first] 0.1n]
    set stopped [join [lreplace $lines $first [expr {$last - 1}] $tran] \n]
    leerin::design::put [file join $folder loading.sp] $stopped
    return $conversions
}

# The tables of a study, written to its run folder and printed.
proc study::tables {out lines} {
    leerin::design::put [file join $out tables.md] "[join $lines \n]\n"
    puts [join $lines \n]
}

# study::main on the design and run folders of the command line.
proc study::command_line {name} {
    global argv root
    if {[llength $argv] != 2} {
        puts stderr "usage: $name DESIGN_FOLDER RUN_FOLDER, the second receiving tables.md"
        exit 2
    }
    cd $root
    main [file normalize [lindex $argv 0]] [file normalize [lindex $argv 1]]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Run jobs, each {folder directory command environment}, at most jobs at
# once. Each folder receives output.log, cpu.txt and status.txt; the first
# failure is raised once every job has ended.
proc study::pool {jobs limit} {
    variable running 0
    variable failures {}
    variable finished 0
    set queue $jobs
    set total [llength $jobs]
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $limit} {
            set queue [lassign $queue job]
            launch {*}$job
        }
        vwait ::study::finished
    }
    if {[llength $failures] > 0} {
        return -code error "[llength $failures] of $total runs failed, first in [lindex $failures 0]"
    }
}

proc study::launch {folder directory command environment} {
    variable running
    variable output
    set here [pwd]
    cd $directory
    set channel [open [list | env {*}$environment /usr/bin/time -f "cpu %U %S" -o [file join $folder cpu.txt] \
                           {*}$command << "" 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set output($channel) ""
    fileevent $channel readable [list study::collect $channel $folder]
    incr running
}

proc study::collect {channel folder} {
    variable running
    variable output
    variable failures
    variable finished
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    leerin::design::put [file join $folder output.log] $output($channel)
    leerin::design::put [file join $folder status.txt] "$status\n"
    unset output($channel)
    if {$status} {
        lappend failures $folder
    }
    incr running -1
    incr finished
}

# CPU seconds a finished run recorded.
proc study::seconds {folder} {
    set text [leerin::netlist::read_file [file join $folder cpu.txt]]
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $text -> user system]} {
        return -code error "no CPU time in [file join $folder cpu.txt]"
    }
    return [expr {$user + $system}]
}
