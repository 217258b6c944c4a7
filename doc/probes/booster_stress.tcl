#!/usr/bin/env tclsh
# ============================================================================
# booster_stress.tcl  Largest voltage across the boosted devices
# ============================================================================

# Each deck prints, for every transistor with a terminal on a boosted net,
# the largest voltage over the run from its gate to its drain, source and
# body, and each boosted net's highest level and its level late in the
# phase that boosts it.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require leerin

namespace eval probe {
    variable boosted {gatea* gates* boosta* boosts*}

    # Late in amplify (GATEA) and late in power-down (GATES) of the wake
    # bench's step conversions, both inside the cycling bench's run too.
    variable late {gatea 1038e-9 boosta 1038e-9 gates 1060e-9 boosts 1060e-9}

    variable corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    variable decks   {ringamp_wake {} ringamp_cycling _b1_start_0}
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc probe::is_boosted {net} {
    variable boosted
    foreach pattern $boosted {
        if {[string match -nocase $pattern $net]} {
            return 1
        }
    }
    return 0
}

# Transistors of the ringamp with a terminal on a boosted net, and the
# boosted nets themselves.
proc probe::devices {cells} {
    set data [leerin::netlist::parse $cells ringamp]
    set found {}
    set nets {}
    foreach device [dict get $data devices] {
        if {![string match *fet* [dict get $device model]]} {
            continue
        }
        set nodes [dict get $device nodes]
        if {[llength $nodes] != 4} {
            return -code error "[dict get $device name] has [llength $nodes] terminals, not four"
        }
        set hit [lmap net $nodes {expr {[is_boosted $net] ? [string tolower $net] : [continue]}}]
        if {[llength $hit] > 0} {
            lappend found $device
            lappend nets {*}$hit
        }
    }
    if {[llength $found] == 0} {
        return -code error "the ringamp has no device on a boosted net"
    }
    return [list $found [lsort -unique $nets]]
}

# Vector of a subcircuit net in the deck: a port takes the net that xdut
# ties to it, an inner net its own name below xdut.
proc probe::vector {net ports outer} {
    set index [lsearch -exact -nocase $ports $net]
    if {$index < 0} {
        return "v(xdut.[string tolower $net])"
    }
    set node [lindex $outer $index]
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# Control lines that print the read-outs.
proc probe::readouts {devices nets ports outer} {
    variable late
    set lines {{setplot tran1}}
    foreach device $devices {
        lassign [dict get $device nodes] drain gate source body
        set name [string tolower [dict get $device name]]
        foreach {terminal net} [list d $drain s $source b $body] {
            set across "[vector $gate $ports $outer] - [vector $net $ports $outer]"
            lappend lines "let stress_${name}_g$terminal = vecmax(abs($across))"
        }
    }
    foreach net $nets {
        set v [vector $net $ports $outer]
        lappend lines "let peak_$net = vecmax($v)"
        set at [dict get $late [string range $net 0 end-1]]
        lappend lines "meas tran level_$net find $v at=$at"
    }
    set names [lmap line [lrange $lines 1 end] {lindex [regexp -inline {(?:let|tran) (\S+)} $line] 1}]
    lappend lines "print $names"
    return $lines
}

# A signoff deck with the read-outs added before its .endc.
proc probe::deck {run cells} {
    lassign [devices $cells] devices nets
    set ports [dict get [leerin::netlist::parse $cells ringamp] ports]
    if {![regexp -line -nocase {^xdut\s+(.*)\s+ringamp\s*$} $run -> outer]} {
        return -code error "the deck has no xdut line of the ringamp"
    }
    set outer [regexp -all -inline {\S+} $outer]
    if {[llength $outer] != [llength $ports]} {
        return -code error "xdut ties [llength $outer] nets to [llength $ports] ports"
    }
    set added [join [readouts $devices $nets $ports [string tolower $outer]] \n]
    if {[regsub -all -line {^\.endc\s*$} $run "$added\n.endc" run] != 1} {
        return -code error "the deck has not one .endc"
    }
    return $run
}

# ----------------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------------

# Printed figures of one run: name value pairs.
proc probe::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Worst read-out of a kind: {name value}; fails where none was printed.
proc probe::worst {figures prefix} {
    set best ""
    set value -Inf
    dict for {name figure} $figures {
        if {[string match $prefix* $name] && $figure > $value} {
            set best $name
            set value $figure
        }
    }
    if {$best eq ""} {
        return -code error "the run printed no $prefix figure"
    }
    return [list $best $value]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc probe::main {spec out} {
    variable corners
    variable decks
    set folders {}
    foreach {bench suffix} $decks {
        foreach corner $corners {
            set from [file join $spec $bench $corner$suffix]
            set to [file join $out $bench $corner]
            file delete -force $to
            file mkdir $to
            set cells [leerin::netlist::read_file [file join $from cells.spice]]
            set run [leerin::netlist::read_file [file join $from run.sp]]
            leerin::design::put [file join $to cells.spice] $cells
            leerin::design::put [file join $to run.sp] [deck $run $cells]
            leerin::design::put [file join $to .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
            lappend folders $to
        }
    }
    exec xargs -P 3 -I @ sh -c {cd @ && ngspice -b run.sp > run.log 2>&1} << [join $folders \n] >@ stdout 2>@ stderr
    puts "| Bench | Corner | Worst device, terminals | Largest (V) | Highest line (V) | Line late in its phase (V) | Highest boost node (V) | last_step_mv | hold_error_mv | ocm_drift_mv |"
    puts "|---|---|---|---:|---:|---:|---:|---:|---:|---:|"
    foreach folder $folders {
        set figures [figures [leerin::netlist::read_file [file join $folder run.log]]]
        lassign [worst $figures stress_] name stress
        lassign [worst $figures peak_gate] - line
        lassign [worst $figures level_gate] - level
        lassign [worst $figures peak_boost] - boost
        set row [list [file tail [file dirname $folder]] [file tail $folder] [string range $name 7 end] \
            [format %.3f $stress] [format %.3f $line] [format %.3f $level] [format %.3f $boost]]
        foreach key {last_step_mv hold_error_mv ocm_drift_mv} {
            lappend row [expr {[dict exists $figures $key] ? [format %.4g [dict get $figures $key]] : "-"}]
        }
        puts "| [join $row { | }] |"
    }
}

# The schematic wake bench of a design folder at each corner, one run at a
# time; the bench holds the ringamp's subcircuit itself.
proc probe::schematic {folder out} {
    variable corners
    set bench [leerin::netlist::read_file [file join $folder netlist bench ringamp_wake.spice]]
    set deck [file join $out ringamp_wake.spice]
    leerin::design::put $deck [deck $bench $bench]
    puts "| Corner | Worst device, terminals | Largest (V) | Highest line (V) | Line late in its phase (V) | Highest boost node (V) |"
    puts "|---|---|---:|---:|---:|---:|"
    foreach corner $corners {
        set figures [figures [leerin::spice::run $deck $corner [file join $out $corner]]]
        lassign [worst $figures stress_] name stress
        lassign [worst $figures peak_gate] - line
        lassign [worst $figures level_gate] - level
        lassign [worst $figures peak_boost] - boost
        puts "| $corner | [string range $name 7 end] | [format %.3f $stress] | [format %.3f $line] | [format %.3f $level] | [format %.3f $boost] |"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 3 && [lindex $argv 0] eq "-schematic"} {
        probe::schematic {*}[lrange $argv 1 end]
    } elseif {[llength $argv] == 2} {
        probe::main {*}$argv
    } else {
        puts stderr "usage: tclsh booster_stress.tcl SPEC_FOLDER OUT_FOLDER | -schematic DESIGN_FOLDER OUT_FOLDER"
        exit 2
    }
}
