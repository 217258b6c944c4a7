#!/usr/bin/env tclsh
# ============================================================================
# common_mode.tcl  Common-mode study of the first cut and the repair
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require leerin

namespace eval study {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    variable forced_step 0.025
    variable sized
}

proc study::cut {cycles b1 {edits {}}} {
    variable sized
    return [concat [leerin::bench::cut_edits $sized $cycles $b1] $edits]
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# The repair's cycling bench around the first cut: VB1REF is a port there,
# tied to VCM as in the first cut's own bench.
proc study::first_cut_bench {design first_cut target} {
    set text [leerin::netlist::read_file [file join $design netlist bench ringamp_cycling.spice]]
    set cell [leerin::netlist::read_file [file join $first_cut netlist schematic ringamp.spice]]
    if {![regexp {(?s)\n(\.subckt ringamp .*?\n\.ends)} $cell -> subckt]} {
        return -code error "no ringamp in the first cut's netlist"
    }
    if {![regsub {(?s)\n\.subckt ringamp .*?\n\.ends} $text "\n$subckt" text]} {
        return -code error "no ringamp in the cycling bench"
    }
    foreach {pattern replacement} {
        {(?n)^(xdut .* vbp vcm) ringamp$} {\1 vcm ringamp}
        {(?n) v\(xdut\.vb1ref\)=\S+} {}
    } {
        if {![regsub -- $pattern $text $replacement text]} {
            return -code error "the first cut's bench does not take '$pattern'"
        }
    }
    leerin::design::put $target $text
    return $target
}

# ----------------------------------------------------------------------------
# One design at one corner
# ----------------------------------------------------------------------------

proc study::measure {bench corner folder replica} {
    variable forced_step
    set result [dict create]

    # from each rail, 100 cycles
    foreach start {0 1.2} {
        set log [leerin::spice::run $bench $corner [file join $folder from$start] [cut 100 $start]]
        set rows [leerin::spice::cycles $log]
        dict set result drift_$start [dict get [leerin::spice::figures $log] ocm_drift_mv]
        dict set result settled_$start [leerin::spice::settled $rows 1.0]
        if {$start == 0} {
            dict set result b1_fixed [dict get [lindex $rows end] b1]
            dict set result cm_fixed [dict get [lindex $rows end] cm_mv]
        }
    }

    # 50 mV off the fixed point
    set b1 [dict get $result b1_fixed]
    set log [leerin::spice::run $bench $corner [file join $folder offset] \
                 [cut 60 [format %.4f [expr {$b1 + 0.05}]]]]
    dict set result settled_offset [leerin::spice::settled [leerin::spice::cycles $log] 1.0]

    # lever and B1* with B1 forced
    set cms {}
    foreach shift [list -$forced_step $forced_step] {
        set value [format %.4f [expr {$b1 + $shift}]]
        set log [leerin::spice::run $bench $corner [file join $folder forced$shift] \
                     [cut 6 $value [leerin::bench::force_edits b1 $value]]]
        lappend cms [dict get [lindex [leerin::spice::cycles $log] end] cm_mv]
    }
    lassign $cms low high
    dict set result lever [expr {-($high - $low) / 1000.0 / (2.0 * $forced_step)}]
    dict set result b1star [expr {$b1 - $forced_step + 2.0 * $forced_step * $low / ($low - $high)}]

    # replica value and current in amplify
    if {$replica} {
        set end [expr {99 * 40 + 38.9}]
        set sums {}
        foreach device {xmrepip xmrepcp xmrepdp xmtripp xmotaload xmotaout xmotaclamp} {
            lappend sums "@m.xdut.$device.msky130_fd_pr__pfet_01v8_lvt\[id\]"
        }
        set edits [list \
            {^(\.control)$} ".save all [join $sums { }]\n\\1" \
            {^(let asked = .*)$} "\\1\nmeas tran vb1ref_end find v(xdut.vb1ref) at=${end}n\nlet irep = -([join $sums { + }])\nmeas tran irep_avg avg irep from=[expr {99 * 40 + 21.5}]n to=${end}n"]
        set log [leerin::spice::run $bench $corner [file join $folder replica] [cut 100 0 $edits]]
        set figures [leerin::spice::figures $log]
        dict set result vb1ref [dict get $figures vb1ref_end]
        dict set result irep [expr {abs([dict get $figures irep_avg])}]
    }
    return $result
}

# Supply current after one wake and 300 ns of power-down at 27 C, in all
# and through the repair's boosters and replica.
proc study::sleep {bench corner folder groups} {
    set stop 340
    set window "from=[expr {$stop - 100}]n to=${stop}n"
    set saves {}
    set lines {}
    dict for {group devices} $groups {
        set terms [lmap device $devices {format "@m.xdut.%s.msky130_fd_pr__pfet_01v8_lvt\[id\]" $device}]
        lappend saves {*}$terms
        lappend lines "let i_$group = [join $terms { + }]" "meas tran ileak_$group avg i_$group $window"
    }
    set edits {}
    if {[llength $saves] > 0} {
        lappend edits {^(\.control)$} ".save all [join $saves { }]\n\\1"
    }
    lappend edits \
        {^(V4 vbn 0 )pulse\(.*\)$} {\1pwl(0 0 21n 0 21.1n 1.2 39n 1.2 39.1n 0)} \
        {^(V5 en 0 )pulse\(.*\)$}  {\1pwl(0 0 21n 0 21.1n {vdd} 39n {vdd} 39.1n 0)} \
        {^(V6 enb 0 )pulse\(.*\)$} {\1pwl(0 {vdd} 21n {vdd} 21.1n 0 39n 0 39.1n {vdd})} \
        {^(tran \S+ )\S+} "\\1${stop}n" \
        {^(let asked = .*)$} "\\1\nmeas tran ileak avg i(v1) $window\n[join $lines \n]"
    set log [leerin::spice::run $bench $corner $folder [cut 1 0.66 $edits]]
    set figures [leerin::spice::figures $log]
    set result [dict create total [expr {-1e9 * [dict get $figures ileak]}]]
    dict for {group devices} $groups {
        dict set result $group [expr {1e9 * abs([dict get $figures ileak_$group])}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc study::run {design first_cut corner folder} {
    variable sized
    set sized [leerin::design::load $design ringamp study]
    file mkdir $folder
    set old [first_cut_bench $design $first_cut [file join $folder first_cut_cycling.spice]]
    set new [file join $design netlist bench ringamp_cycling.spice]
    set result [dict create corner $corner \
        repair [measure $new $corner [file join $folder $corner repair] 1] \
        first_cut [measure $old $corner [file join $folder $corner first_cut] 0]]
    if {$corner in {ff_cold fs}} {
        set sleep_corner [expr {$corner eq "fs" ? "fs" : "ff_27"}]
        set groups [dict create \
            booster {xmboosta_p xmboosts_p xmboosta_n xmboosts_n} \
            replica {xmrepip xmrepcp xmrepdp xmtripp xmotaload xmotaout xmotaclamp}]
        dict set result sleep [dict create corner $sleep_corner \
            repair [sleep $new $sleep_corner [file join $folder $corner sleep_repair] $groups] \
            first_cut [sleep $old $sleep_corner [file join $folder $corner sleep_first_cut] {}]]
    }
    leerin::design::put [file join $folder $corner.dict] "$result\n"
}

proc study::table {folder} {
    variable corners
    set rows {}
    foreach corner $corners {
        set path [file join $folder $corner.dict]
        if {![file exists $path]} {
            return -code error "no results for $corner in $folder"
        }
        lappend rows [string trim [leerin::netlist::read_file $path]]
    }
    puts "| Corner | Design | B1* (V) | Lever | VB1REF (V) | B1 after 100 cycles (V) | Output CM error (mV) | Worst of cycles 91 to 100, from 0 V / 1.2 V (mV) | Cycles to 1 mV, 50 mV off / from 0 V | Replica current (uA) |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        foreach design {first_cut repair} {
            set r [dict get $row $design]
            set vb1ref [expr {$design eq "repair" ? [format %.3f [dict get $r vb1ref]] : "0.600"}]
            set irep [expr {$design eq "repair" ? [format %.1f [expr {[dict get $r irep] * 1e6}]] : "0"}]
            set name [expr {$design eq "repair" ? "repair" : "first cut"}]
            puts "| [dict get $row corner] | $name | [format %.3f [dict get $r b1star]] | [format %.2f [dict get $r lever]] | $vb1ref | [format %.3f [dict get $r b1_fixed]] | [format %.1f [dict get $r cm_fixed]] | [format %.1f [dict get $r drift_0]] / [format %.1f [dict get $r drift_1.2]] | [dict get $r settled_offset] / [dict get $r settled_0] | $irep |"
        }
    }
    puts ""
    puts "| Corner at 27 C | First cut (nA) | Repair (nA) | Repair, boosters (nA) | Repair, replica (nA) |"
    puts "|---|---|---|---|---|"
    foreach row $rows {
        if {[dict exists $row sleep]} {
            set s [dict get $row sleep]
            set repair [dict get $s repair]
            puts "| [dict get $s corner] | [format %.2f [dict get $s first_cut total]] | [format %.2f [dict get $repair total]] | [format %.3f [dict get $repair booster]] | [format %.3f [dict get $repair replica]] |"
        }
    }
}

set command [lindex $argv 0]
switch -- $command {
    run     { study::run {*}[lrange $argv 1 end] }
    table   { study::table {*}[lrange $argv 1 end] }
    default {
        # Each corner runs in a process of its own, so several run at once.
        puts stderr "usage: common_mode.tcl run DESIGN FIRST_CUT CORNER FOLDER | table FOLDER"
        exit 2
    }
}
