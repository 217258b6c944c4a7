#!/usr/bin/env tclsh
# ============================================================================
# node_capacitance.tcl  Inner-node capacitance of the first cut and now
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require leerin

namespace eval study {
    variable inner {AP AN BPP BNP BPN BNN}
}

# ----------------------------------------------------------------------------
# First cut
# ----------------------------------------------------------------------------

# Redraw the first cut with its own scripts, inner nets labelled, so that
# extraction names them.
proc study::first_cut {checkout} {
    variable inner
    set folder [file join $checkout build ra1]
    exec make -C $checkout >@ stderr 2>@ stderr
    set path [file join $folder design.json]
    set text [leerin::netlist::read_file $path]
    set labels [join [lmap net [concat B1 $inner] {format {"%s"} $net}] ", "]
    if {![regsub {"labels"\s*:\s*\[[^\]]*\]} $text "\"labels\": \[$labels\]" text]} {
        return -code error "the first cut's design.json has no labels"
    }
    leerin::design::put $path $text
    exec tclsh [file join $checkout bin leerin] layout $folder >@ stderr 2>@ stderr
    return $folder
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Device part from the sizes, wiring part from the extraction; one half.
proc study::loads {folder} {
    set design [leerin::design::load $folder ringamp study]
    set device [leerin::ringamp::node_loads [dict get $design sizes]]
    set wiring [leerin::netlist::capacitance_file [leerin::layout::extract $folder]]
    set rows {}
    foreach {name class node} {A a AP BP stage2 BPP BN stage2 BNP Output output OUTP} {
        lappend rows $name [dict get $device $class device] [dict get $wiring $node] \
            [dict get $wiring [string map {AP AN BPP BPN BNP BNN OUTP OUTN} $node]]
    }
    return $rows
}

proc study::main {checkout folder} {
    set fF {apply {{value} {format %.1f [expr {$value * 1e15}]}}}
    set first [loads [first_cut $checkout]]
    set now   [loads $folder]
    puts "| Node | First cut, device | First cut, wiring P / N | Compact, device | Compact, wiring P / N |"
    puts "|---|---:|---:|---:|---:|"
    foreach {name d1 p1 n1} $first {- d2 p2 n2} $now {
        puts "| $name | [{*}$fF $d1] | [{*}$fF $p1] / [{*}$fF $n1] | [{*}$fF $d2] | [{*}$fF $p2] / [{*}$fF $n2] |"
    }
}

if {[llength $argv] != 2} {
    puts stderr "usage: node_capacitance.tcl FIRST_CUT_CHECKOUT DESIGN_FOLDER"
    exit 2
}
study::main {*}$argv
