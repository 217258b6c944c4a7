#!/usr/bin/env tclsh
# ============================================================================
# booster_fit.tcl  Booster device allowances from the schematic at tt
# ============================================================================

# BOOSTAP at the end of a wake edge and GATEAP late in that amplify phase,
# read on the schematic, put into the sizing's booster equations.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require leerin

namespace eval fit {
    # last wake edge of the wake bench, and late in its amplify phase
    variable edge {1021e-9 1021.3e-9}
    variable late 1038e-9
}

# Allowances {boost_parasite gate_parasite} that put the equations on a
# peak and a level read at tt without wiring.
proc fit::allowances {design peak level} {
    set choices $leerin::ringamp::choices
    set process $leerin::ringamp::process
    set vdd   1.2
    set cox   [dict get $process cox]
    set vtp   [dict get $process vtp]
    set booster [dict get $design derived booster]
    set cboost [dict get $booster cboost]
    set coupling [dict get $booster coupling]
    set channel [dict get $booster channel]
    if {$peak <= $vdd || $level <= $vdd} {
        return -code error "the boost node peaked at $peak V and the line reached $level V: no boost"
    }
    set node [expr {($vdd * 2.0 * $cboost - $peak * ($cboost + $coupling)) / ($peak - $vdd)}]
    set gate [expr {($vdd * (2.0 * $cboost + $node) + $channel * $vtp) / $level - $cboost - $node - $channel}]
    set switches [expr {2.0 * $cox * [dict get $choices w_min] * [dict get $choices l_switch_n]}]
    return [list [expr {$node - [dict get $booster creservoir]}] [expr {$gate - $switches}]]
}

proc fit::main {folder out} {
    variable edge
    variable late
    set design [leerin::design::load $folder ringamp fit]
    set bench [file join $folder netlist bench ringamp_wake.spice]
    lassign $edge from to
    set reads "meas tran peak max v(xdut.boostap) from=$from to=$to\nmeas tran level find v(xdut.gateap) at=$late\nprint peak level"
    set log [leerin::spice::run $bench tt $out [list {^(\.endc)$} "$reads\n\\1"]]
    set figures [leerin::spice::figures $log]
    foreach key {peak level} {
        if {![dict exists $figures $key]} {
            return -code error "the wake bench printed no $key"
        }
    }
    set peak [dict get $figures peak]
    set level [dict get $figures level]
    lassign [allowances $design $peak $level] node gate
    puts [format "peak %.4f V, level %.4f V: boost_parasite %.2f fF, gate_parasite %.2f fF" \
              $peak $level [expr {$node * 1e15}] [expr {$gate * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh booster_fit.tcl DESIGN_FOLDER OUT_FOLDER"
        exit 2
    }
    fit::main {*}$argv
}
