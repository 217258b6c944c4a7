# ============================================================================
# stress.test  Gate stress lines of the benches and their figure
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set runs [file join [temporaryDirectory] stress_runs]
file delete -force $runs
file mkdir $runs

# ----------------------------------------------------------------------------
# Generator on a small device list
# ----------------------------------------------------------------------------

# MSW touches GATE with its gate, MCHG with its source; MLOGIC and the
# capacitor touch no boosted net.
set small {
    {name MSW   d OUT g GATE s IN  b VSS}
    {name MCHG  d VDD g CK   s TOP b TOP}
    {name MLOGIC d CKB g CK  s VSS b VSS}
    {name CB    c0 TOP c1 BOTTOM}
}
set nodes  {VDD vdd VSS 0 CK ck IN in OUT bottom}
set labels {GATE TOP BOTTOM}

test stress-1 {boosted devices are found and the others left out} -body {
    leerin::bench::gate_stress $small {GATE TOP} $nodes $labels
} -result {{let gate_to_in = vecmax(abs(v(xdut.gate) - v(in)))} {let stress_1 = gate_to_in} {let gate_to_out = vecmax(abs(v(xdut.gate) - v(bottom)))} {let stress_2 = gate_to_out gt stress_1 ? gate_to_out : stress_1} {let gate_to_vss = vecmax(abs(v(xdut.gate) - 0))} {let stress_3 = gate_to_vss gt stress_2 ? gate_to_vss : stress_2} {let ck_to_top = vecmax(abs(v(ck) - v(xdut.top)))} {let stress_4 = ck_to_top gt stress_3 ? ck_to_top : stress_3} {let ck_to_vdd = vecmax(abs(v(ck) - v(vdd)))} {let stress_5 = ck_to_vdd gt stress_4 ? ck_to_vdd : stress_4} {let gate_stress_v = stress_5} {print gate_stress_v}}

test stress-2 {a net that is neither a port nor labelled fails} -body {
    set devices [concat $small {{name MREL d GATE g VDD s STACK b VSS}}]
    list [catch {leerin::bench::gate_stress $devices {GATE TOP} $nodes $labels} message] $message
} -result {1 {STACK is neither a port nor a labelled net, so no bench reaches it after extraction}}

test stress-3 {a device list without a boosted device fails} -body {
    list [catch {leerin::bench::gate_stress $small {BOOSTAP} $nodes $labels} message] $message
} -result {1 {no transistor has a terminal on BOOSTAP}}

# ----------------------------------------------------------------------------
# The lines in ngspice
# ----------------------------------------------------------------------------

# GATE pulses from 0 to 2 V and IN holds 0.3 V, so MA sees 1.7 V; TOP holds
# a level that MB sees against ground. Run without models.
proc stress_deck {name devices top {labels {GATE TOP}}} {
    global runs
    set lines [list "* $name" \
        ".subckt cell vss in" \
        "Vgate gate vss pulse(0 2 1n 1n 1n 5n 20n)" \
        "Vtop top vss $top" \
        "Rin in gate 1meg" \
        ".ends" \
        "Vin in 0 0.3" \
        "xdut 0 in cell" \
        ".control" \
        "tran 0.1n 20n" \
        {*}[leerin::bench::gate_stress $devices {GATE TOP} {VSS 0 IN in} $labels] \
        ".endc" ".end"]
    set deck [file join $runs $name.sp]
    leerin::design::put $deck "[join $lines \n]\n"
    catch {exec ngspice -b $deck 2>@1} log
    return $log
}

proc stress_figure {log} {
    if {![regexp -line {^gate_stress_v = (\S+)} $log -> value]} {
        return none
    }
    return [format %.3f $value]
}

set first  {{name MA d IN g GATE s IN b IN}}
set second {{name MB d VSS g TOP s VSS b VSS}}

test stress-4 {the largest pair is printed whichever device comes first} -body {
    list [stress_figure [stress_deck low_ab [concat $first $second] 1.0]] \
         [stress_figure [stress_deck low_ba [concat $second $first] 1.0]] \
         [stress_figure [stress_deck high_ab [concat $first $second] 1.9]] \
         [stress_figure [stress_deck high_ba [concat $second $first] 1.9]]
} -result {1.700 1.700 1.900 1.900}

# A labelled net that the netlist lacks voids the figure, wherever it falls
# in the chain.
test stress-5 {a net missing from the netlist leaves no figure} -body {
    set missing {{name MC d VSS g TOP s STACK b VSS}}
    lmap devices [list [concat $missing $first] [concat $first $missing]] {
        set log [stress_deck missing [concat $devices] 1.0 {GATE TOP STACK}]
        list [stress_figure $log] [regexp {Error} $log]
    }
} -result {{none 1} {none 1}}

# ----------------------------------------------------------------------------
# Figure against the boost at tt
# ----------------------------------------------------------------------------

# The on-resistance bench ends at 0.795 V on IN, so GATE should stand at
# 0.795 V plus the sizing's VGS on the schematic. The lines put it within
# 15 mV: the devices on GATE are fitted to this bench at tt, and VGS moves
# by under 1 mV between 0.795 and 0.8 V. Half or twice the boost, GATE
# read against TOP or at the lowest level, or the difference taken the
# wrong way round all land more than 0.2 V away.
test stress-6 {the switch bench's figure meets level plus the sizing's VGS at tt} -body {
    set folder [file join $runs design]
    leerin_run size bootsw -out $folder
    set design [leerin::design::load $folder bootsw test]
    set log [leerin::spice::run [file join $folder netlist bench bootsw_ron.spice] tt [file join $runs ron]]
    set figure [dict get [leerin::spice::figures $log] gate_stress_v]
    set expected [expr {0.795 + [dict get $design derived vgs_bare]}]
    expr {abs($figure - $expected) < 0.015}
} -result 1

file delete -force $runs
cleanupTests
