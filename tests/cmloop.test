# ============================================================================
# cmloop.test  Common-mode hand model against ngspice on the schematic
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set folder [file join [temporaryDirectory] cmloop]
set runs   [file join [temporaryDirectory] cmloop_runs]
file delete -force $folder $runs
leerin_run size ringamp -stage mdac1p5 -out $folder
set design  [leerin::design::load $folder ringamp test]
set derived [dict get $design derived]
set bench   [file join $folder netlist bench ringamp_cycling.spice]
set lever   [dict get $derived lever]

# Within a factor of 1.5 either way: a factor of 2 or a sign fails.
proc within {measured predicted} {
    expr {$predicted != 0 && $measured / $predicted >= 1 / 1.5 && $measured / $predicted <= 1.5}
}

# Cycling bench cut to a number of cycles, with more edits.
proc cycling {name cycles b1 {edits {}}} {
    global bench runs design
    set all [concat [leerin::bench::cut_edits $design $cycles $b1 2] $edits]
    set log [leerin::spice::run $bench tt [file join $runs $name] $all]
    return [list [leerin::spice::figures $log] [leerin::spice::cycles $log]]
}

proc last {rows key} {
    dict get [lindex $rows end] $key
}

# ----------------------------------------------------------------------------
# Free run: where the loop settles at tt
# ----------------------------------------------------------------------------

set free [lindex [cycling free 40 [dict get $design bias b1]] 1]
set b1_free [last $free b1]
set cm_free [last $free cm_mv]

test cmloop-1 {the loop settles within 20 mV of VCM at tt} -body {
    expr {abs($cm_free) < 20 && abs([dict get [lindex $free end-1] cm_mv] - $cm_free) < 1}
} -result 1

# ----------------------------------------------------------------------------
# Lever with B1 forced by a source
# ----------------------------------------------------------------------------

set low  [expr {$b1_free - 0.025}]
set high [expr {$b1_free + 0.025}]
set cm_low  [last [lindex [cycling lever_low 6 $low [leerin::bench::force_edits b1 $low]] 1] cm_mv]
set cm_high [last [lindex [cycling lever_high 6 $high [leerin::bench::force_edits b1 $high]] 1] cm_mv]
set lever_run [expr {-($cm_high - $cm_low) / 1000.0 / ($high - $low)}]
set b1star_run [expr {$low + ($high - $low) * $cm_low / ($cm_low - $cm_high)}]

test cmloop-2 {hand lever against B1 forced by a source} -body {
    within $lever_run $lever
} -result 1

# ----------------------------------------------------------------------------
# Fixed point against a VB1REF sweep
# ----------------------------------------------------------------------------

set sweep {}
foreach shift {-0.06 0 0.06} {
    set reference [expr {$b1star_run + $shift}]
    lassign [leerin::ringamp::fixed_point $reference $b1star_run $lever [dict get $derived offset_u]] b1 error
    set rows [lindex [cycling sweep[expr {int($shift * 1000)}] 30 [format %.4f $b1] \
        [leerin::bench::force_edits vb1ref $reference]] 1]
    lappend sweep [list $reference $b1 [expr {1000.0 * $error}] [last $rows b1] [last $rows cm_mv]]
}

test cmloop-3 {B1 moves with VB1REF by 1/(1+L)} -body {
    lassign [lindex $sweep 0] r0 - - b0
    lassign [lindex $sweep 2] r2 - - b2
    within [expr {($b2 - $b0) / ($r2 - $r0)}] [expr {1.0 / (1.0 + $lever)}]
} -result 1

test cmloop-4 {the output moves against VB1REF by L/(1+L)} -body {
    lassign [lindex $sweep 0] r0 - - - c0
    lassign [lindex $sweep 2] r2 - - - c2
    within [expr {($c2 - $c0) / 1000.0 / ($r2 - $r0)}] [expr {-$lever / (1.0 + $lever)}]
} -result 1

test cmloop-5 {fixed point within 15 mV of the hand model at each VB1REF} -body {
    lmap point $sweep {
        lassign $point reference b1 error measured_b1 measured_cm
        expr {abs($measured_b1 - $b1) < 0.015}
    }
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Cycles to converge from 50 mV off
# ----------------------------------------------------------------------------

set rows [lindex [cycling count 40 [format %.4f [expr {$b1_free + 0.05}]]] 1]
set settled [leerin::spice::settled $rows 1.0]

test cmloop-6 {cycles to within 1 mV against the hand model} -body {
    set predicted [leerin::ringamp::cycles [dict get $derived contraction] [expr {0.05 * $lever}] 1e-3]
    list [expr {$settled < 40}] [within $settled $predicted]
} -result {1 1}

# ----------------------------------------------------------------------------
# Planted cases of the cycling deck
# ----------------------------------------------------------------------------

test cmloop-7 {a dropped B1 preset voids the cycling run} -body {
    catch {cycling dropped 4 0.3 {{( v\(xdut\.b1\)=\S+)} {}}} message
    string match "*ngspice at tt*" $message
} -result 1

# The schematic has no wiring, so it meets the report's level without it.
test cmloop-8 {the booster lifts GATEAP as the report predicts} -body {
    set edits [list {^(linearize .*)$} "meas tran gatea find v(xdut.gateap) at=[expr {4 * 40 + 38}]n\n\\1"]
    set gatea [dict get [lindex [cycling booster 5 [dict get $design bias b1] $edits] 0] gatea]
    expr {abs($gatea - [dict get $derived gate_bare]) < 0.15}
} -result 1

test cmloop-9 {switch on-resistance of the report against ss and -40 C} -body {
    set case [file join $root tests cases switch_ron.spice]
    set wbp [dict get $design sizes wbp]
    set gate [dict get $derived gate_line]
    set edits [list {^\.param .*$} ".param level=0.8 gate=$gate wn=0.42 wp=[expr {$wbp * 1e6}]"]
    set log [leerin::spice::run $case ss_cold [file join $runs ron] $edits]
    set simulated [expr {[dict get [leerin::spice::figures $log] ron_kohm] * 1e3}]
    within $simulated [leerin::ringamp::switch_resistance 0.42e-6 $wbp 0.8 $gate]
} -result 1

puts "cmloop: lever [format %.2f $lever_run] against [format %.2f $lever], B1* [format %.3f $b1star_run] V,\
    cycles $settled against [leerin::ringamp::cycles [dict get $derived contraction] [expr {0.05 * $lever}] 1e-3],\
    sweep (VB1REF, B1 and output mV from the hand model, then from ngspice) [lmap point $sweep {
        lassign $point reference b1 error measured_b1 measured_cm
        format "%.3f %.3f %.1f %.3f %.1f" $reference $b1 $error $measured_b1 $measured_cm
    }]"
file delete -force $folder $runs
cleanupTests
