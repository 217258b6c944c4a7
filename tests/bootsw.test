# ============================================================================
# bootsw.test  Bootstrapped switch sizing, benches and records
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases [file join $root tests cases]
set runs  [file join [temporaryDirectory] bootsw_runs]
file delete -force $runs
set switch_defaults [dict create cs 400e-15 fin 12e6 switch lvt fs 25e6 vdd 1.2]

# ----------------------------------------------------------------------------
# Equations against hand calculations
# ----------------------------------------------------------------------------

# Cb 400, coupled 60, overlaps 20, TOP 10 and GATE 10 fF at 0.6 V:
# (410 * 1.2 - 40 * 0.6) / 480 = 0.975 V.
test bootsw-1 {gate-source voltage from the shared charge} -body {
    format %.4f [leerin::bootsw::vgs_at 400e-15 60e-15 20e-15 10e-15 10e-15 1.2 0.6]
} -result 0.9750

# (1.0 * 80 + 40 * 0.8 - 10 * 1.2) / 0.2 = 500 fF brings the gate to 1.8 V.
test bootsw-2 {capacitor for the gate limit, and the limit it gives} -body {
    set cboot [leerin::bootsw::capacitor_for 60e-15 20e-15 10e-15 10e-15 1.2 1.8 0.8]
    list [format %.1f [expr {$cboot * 1e15}]] \
         [format %.4f [expr {0.8 + [leerin::bootsw::vgs_at $cboot 60e-15 20e-15 10e-15 10e-15 1.2 0.8]}]]
} -result {500.0 1.8000}

# 2 pi * 12 MHz * 400 fF * 100 Ohm * 0.2 / 4 = 1.508e-4, -76.43 dB.
test bootsw-3 {second harmonic of a tracked sine} -body {
    format %.2f [leerin::bootsw::second_harmonic 12e6 400e-15 100 0.2]
} -result -76.43

# ss_cold lvt: 513.0 at 0.4 V and VGS 1.0, 708.4 at VGS 1.1, 492.8 at 0.5 V.
test bootsw-4 {conductance at table points and between them} -body {
    list [leerin::bootsw::conductance lvt ss_cold 0.4 1.0] \
         [format %.2f [leerin::bootsw::conductance lvt ss_cold 0.4 1.05]] \
         [format %.2f [leerin::bootsw::conductance lvt ss_cold 0.45 1.0]]
} -result {513.0 610.70 502.90}

test bootsw-5 {a level or VGS outside the table fails} -body {
    list [catch {leerin::bootsw::conductance lvt tt 0.85 1.0} first] $first \
         [catch {leerin::bootsw::conductance lvt tt 0.6 0.75} second] $second \
         [catch {leerin::bootsw::conductance lvt ff_hot 0.6 1.0} third] $third
} -result {1 {0.85 V level of the switch lies outside its conductance table (0.4 to 0.8 V)} 1 {0.75 V gate-source voltage of the switch lies outside its conductance table (0.8 to 1.2 V)} 1 {no conductance table for lvt at ff_hot}}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# The chosen width meets the goal at its worst corner; one step narrower
# misses it, with the capacitor resized as the sizing does.
test bootsw-6 {the width is the first step that meets the goal} -body {
    set choices $leerin::bootsw::choices
    set result [leerin::bootsw::size $switch_defaults]
    set width [dict get $result sizes w_switch]
    set worst [dict get $result derived worst]
    set goal [dict get $choices hd_goal]
    set narrower [expr {$width - [dict get $choices w_step]}]
    set bottom [leerin::ringamp::snap [expr {[dict get $choices bottom_share] * $narrower}]]
    set coupled [expr {[leerin::bootsw::gate_load $narrower 0.15e-6 8.5e-3] + [leerin::bootsw::gate_load $bottom 0.15e-6 8.5e-3]}]
    set overlaps [expr {2.0 * [dict get $choices overlap] * ($narrower + $bottom)}]
    set top [dict get $choices top_parasite]
    set gate [dict get $choices gate_parasite]
    set cboot [leerin::ringamp::mim_value [leerin::bootsw::mim_side_within \
        [leerin::bootsw::capacitor_for $coupled $overlaps $top $gate 1.2 1.8 0.8]]]
    set worse 0
    foreach corner [dict keys $leerin::bootsw::conductance] {
        set found [leerin::bootsw::resistance lvt $corner $narrower $cboot $coupled $overlaps $top $gate 1.2]
        if {[leerin::bootsw::second_harmonic 12e6 400e-15 [dict get $found mean] [dict get $found flatness]] > $goal} {
            set worse 1
        }
    }
    list [expr {[dict get $result predictions hd_$worst] <= $goal}] $worse
} -result {1 1}

# The capacitor is the largest MIM on the grid that keeps the gate within
# its limit; one grid step more passes it.
test bootsw-7 {the gate stays within 1.8 V and one MIM step more passes it} -body {
    set result [leerin::bootsw::size $switch_defaults]
    set derived [dict get $result derived]
    set side [expr {[dict get $result sizes side] + [dict get $leerin::bootsw::choices side_grid]}]
    set bigger [leerin::ringamp::mim_value $side]
    set over [expr {0.8 + [leerin::bootsw::vgs_at $bigger [dict get $derived coupled] [dict get $derived overlaps] \
        [dict get $derived top] [dict get $derived gate] 1.2 0.8]}]
    list [expr {[dict get $derived gate_high] <= 1.8 + 1e-9}] [expr {$over > 1.8}]
} -result {1 1}

# Scale one corner's table down so that it becomes the worst, in both orders.
proc worst_with {weak} {
    global switch_defaults
    set saved $leerin::bootsw::conductance
    dict for {level row} [dict get $saved $weak lvt] {
        dict set leerin::bootsw::conductance $weak lvt $level [lmap value $row {expr {$value * 0.5}}]
    }
    set code [catch {leerin::bootsw::size $switch_defaults} result]
    set leerin::bootsw::conductance $saved
    if {$code} {
        return -code error $result
    }
    dict get $result derived worst
}

test bootsw-8 {the worst corner is picked whichever corner is weaker} -body {
    list [worst_with tt] [worst_with ss_cold]
} -result {tt ss_cold}

test bootsw-9 {no width up to the most meets an unreachable goal} -body {
    set saved $leerin::bootsw::choices
    dict set leerin::bootsw::choices hd_goal -200.0
    set code [catch {leerin::bootsw::size $switch_defaults} message]
    set leerin::bootsw::choices $saved
    list $code $message
} -result {1 {no lvt switch up to 60um meets the second-harmonic goal of -200.0 dB}}

# ln(0.2 V / 0.1 mV) = 7.601 time constants of the largest resistance on
# the sampled capacitance.
test bootsw-13 {settling time of a full-scale step against a hand calculation} -body {
    set result [leerin::bootsw::size $switch_defaults]
    set largest 0.0
    foreach corner [dict keys $leerin::bootsw::conductance] {
        set found [leerin::bootsw::resistance lvt $corner [dict get $result sizes w_switch] \
            [dict get $result derived cboot] [dict get $result derived coupled] [dict get $result derived overlaps] \
            12e-15 10e-15 1.2]
        set largest [expr {max($largest, [tcl::mathfunc::max {*}[dict get $found values]])}]
    }
    list [near [dict get $result derived settle] [expr {7.601 * $largest * 400e-15}] 1e-3] \
         [format %.1f [expr {[dict get $result derived sample] * 1e9}]]
} -result {1 15.0}

# Goals that only the least width meets, settling that no width meets, and
# a native switch open for 4.167 ms, which leaks 0.66 pA/um * 24 um *
# 4.167 ms / 400 fF = 165 mV: each refused with its reason.
test bootsw-14 {the least width, the settling and the hold limit refuse a sizing} -body {
    lmap options [list [dict replace $switch_defaults cs 5e-15] [dict replace $switch_defaults fs 3e9] \
                       [dict replace $switch_defaults switch native fs 150]] {
        catch {leerin::bootsw::size $options} message info
        list [dict get $info -errorcode] [lindex [split $message ,] 0]
    }
} -result {{{LEERIN SIZING} {the least lvt switch}} {{LEERIN SIZING} {no lvt switch up to 60um settles a full-scale step to 100uV within the 125ps sample phase}} {{LEERIN SIZING} {the off native switch moves a floating plate by 165mV at ff and 27 C over the 4.167ms that it is open}}}

# ----------------------------------------------------------------------------
# Tables and the off state against ngspice
# ----------------------------------------------------------------------------

test bootsw-10 {the tt conductance table meets a fresh run within 1 %} -body {
    set log [leerin::spice::run [file join $cases bootsw_switch.spice] tt [file join $runs table]]
    set misses {}
    foreach line [split $log \n] {
        if {![regexp {^level (\S+) vgs (\S+) lvt_us_per_um (\S+) native_us_per_um (\S+)} $line -> level vgs lvt native]} {
            continue
        }
        foreach {variant fresh} [list lvt $lvt native $native] {
            set table [leerin::bootsw::conductance $variant tt $level $vgs]
            if {![near $table $fresh 0.01]} {
                lappend misses "$variant $level $vgs: $table against $fresh"
            }
        }
        incr count
    }
    list $count $misses
} -result {25 {}}

# The native switch, held at VGS -0.4 V at ff and 27 C, leaves less than the
# hold limit on a floating plate; the stored currents meet a fresh run
# within a factor of 2.
test bootsw-11 {both switches are off in the hold phase at ff and 27 C} -body {
    set log [leerin::spice::run [file join $cases bootsw_off.spice] ff_27 [file join $runs off]]
    set figures [leerin::spice::figures $log]
    set stored $leerin::bootsw::off_current
    set ratios [list \
        [expr {[dict get $stored native] * 1e12 / [dict get $figures native_pa_per_um]}] \
        [expr {[dict get $stored lvt] * 1e12 / [dict get $figures lvt_pa_per_um]}]]
    set native [leerin::bootsw::size [dict replace $switch_defaults switch native]]
    list [lmap ratio $ratios {expr {$ratio > 0.5 && $ratio < 2.0}}] \
         [expr {[dict get $native predictions hold_error] < [dict get $leerin::bootsw::choices hold_limit]}]
} -result {{1 1} 1}

# ----------------------------------------------------------------------------
# Prediction against the on-resistance bench
# ----------------------------------------------------------------------------

# The bench's netlist has junctions but no wiring, so it is held to the
# prediction without the allowances for TOP and GATE.
test bootsw-12 {predicted mean R within 15 % and flatness within 5 points of the bench at tt} -body {
    set folder [file join $runs design]
    leerin_run size bootsw -out $folder
    set design [leerin::design::load $folder bootsw test]
    set log [leerin::spice::run [file join $folder netlist bench bootsw_ron.spice] tt [file join $runs ron]]
    set figures [leerin::spice::figures $log]
    set predictions [dict get $design predictions]
    list [near [dict get $predictions ron_bare] [dict get $figures ron_mean_ohm] 0.15] \
         [expr {abs(100 * [dict get $predictions flatness_bare] - [dict get $figures ron_flatness_pct]) < 5}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Record of the THD bench
# ----------------------------------------------------------------------------

# 31 cycles in 64 samples, 0.2 V, second harmonic -70 dBc, third -74 dBc:
# 10 log10(1e-7 + 10^-7.4) = -68.545 dB.
proc synthetic_log {{edit {}}} {
    set lines [list "Circuit: bootsw_thd" "coherent cycles 31 count 64"]
    set pi [expr {acos(-1)}]
    for {set sample 0} {$sample < 64} {incr sample} {
        set phase [expr {2 * $pi * 31 * $sample / 64.0}]
        set value [expr {0.2 * sin($phase) + 0.2 * 10**(-70 / 20.0) * sin(2 * $phase + 0.3) \
                         + 0.2 * 10**(-74 / 20.0) * sin(3 * $phase + 1.1)}]
        lappend lines [format "sample %d %.9e" $sample $value]
    }
    lappend lines "fin_mhz = 1.210938e+01"
    set text [join $lines \n]
    foreach {pattern replacement} $edit {
        regsub -line -- $pattern $text $replacement text
    }
    return $text
}

test record-1 {a bench log gives the hand THD through leerin thd} -body {
    set path [file join $runs synthetic.log]
    file mkdir $runs
    leerin::design::put $path [synthetic_log]
    set output [exec tclsh [file join $root bin leerin] thd $path]
    lrange [split $output \n] 0 1
} -result {{thd_db = -68.545} {largest_harmonic = 2}}

test record-2 {the THD of the record meets the hand value} -body {
    lassign [leerin::spice::record [synthetic_log]] cycles samples
    format %.3f [dict get [leerin::fft::thd $samples $cycles] thd_db]
} -result -68.545

test record-3 {a garbled, short, unordered or unannounced record fails} -body {
    lmap edit [list \
        {{^sample 5 \S+$} {sample 5 0.1x}} \
        {{^sample 63 .*$} {}} \
        {{^sample 7 } {sample 8 }} \
        {{^coherent .*$} {}} \
        {{^coherent .*$} {coherent cycles many}}] {
        catch {leerin::spice::record [synthetic_log $edit]} message
        set message
    }
} -result {{garbled sample line: sample 5 0.1x} {the log holds 63 samples of the 64 announced} {sample 8 out of order after 7 samples} {the log holds no coherent record} {garbled record line: coherent cycles many}}

test record-4 {leerin thd fails on a missing log} -body {
    leerin_run thd [file join $runs none.log]
} -result [list 2 "leerin: thd: cannot read [file join $runs none.log]"]

file delete -force $runs
cleanupTests
