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

# Cb 400, gate charge 60 fF per volt of VGS, 20 fF per volt of level and
# -4.8 fC, TOP 10 and GATE 10 fF at 0.6 V:
# (410 * 1.2 - 40 * 0.6 + 4.8) / 480 = 0.985 V.
set hand_charge [dict create per_vgs 60e-15 per_level 20e-15 zero -4.8e-15]
test bootsw-1 {gate-source voltage from the shared charge} -body {
    format %.4f [leerin::bootsw::vgs_at 400e-15 $hand_charge 10e-15 10e-15 1.2 0.6]
} -result 0.9850

# (1.0 * 80 + 40 * 0.8 - 4.8 - 10 * 1.2) / 0.2 = 476 fF brings the gate to 1.8 V.
test bootsw-2 {capacitor for the gate limit, and the limit it gives} -body {
    set cboot [leerin::bootsw::capacitor_for $hand_charge 10e-15 10e-15 1.2 1.8 0.8]
    list [format %.1f [expr {$cboot * 1e15}]] \
         [format %.4f [expr {0.8 + [leerin::bootsw::vgs_at $cboot $hand_charge 10e-15 10e-15 1.2 0.8]}]]
} -result {476.0 1.8000}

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

# tt, a 20 um lvt switch and a 5 um MBOTTOM: 1.4095 * 25 = 35.24 fF per
# volt of VGS, 0.6257 * 25 = 15.64 fF per volt of level, -0.272 * 25 =
# -6.80 fC.
test bootsw-13 {gate charge of the switch and MBOTTOM from the fit} -body {
    set charge [leerin::bootsw::switch_charge lvt tt 20e-6 5e-6]
    list {*}[lmap key {per_vgs per_level zero} {format %.2f [expr {[dict get $charge $key] * 1e15}]}] \
        [catch {leerin::bootsw::switch_charge lvt ff_hot 20e-6 5e-6} message] $message
} -result {35.24 15.64 -6.80 1 {no gate charge for lvt at ff_hot}}

# Side 10 um: 2.00 * 10.15^2 = 206.05 fF nominal, 2.23 * 10.245^2 = 234.06 fF
# high, 1.78 * 10.055^2 = 179.96 fF low; the fringe adds 0.38 * 40 = 15.2 fF.
test bootsw-14 {MIM at the capacitor corners and the fringe beside it} -body {
    list {*}[lmap corner {nominal high low} {format %.2f [expr {[leerin::pdk::mim 10e-6 10e-6 $corner] * 1e15}]}] \
        [format %.2f [expr {[leerin::bootsw::boost_capacitance 10e-6 high] * 1e15}]] \
        [catch {leerin::pdk::mim 10e-6 10e-6 typical} message] $message
} -result {206.05 234.06 179.96 249.26 1 {no MIM corner typical; corners are nominal, high, low}}

# 249.26 fF is the high corner's capacitance at 10 um: a value just below
# it gives 9.95 um, the value itself 10 um.
test bootsw-15 {largest side on the grid within a capacitance} -body {
    set value [leerin::bootsw::boost_capacitance 10e-6 high]
    lmap capacitance [list [expr {$value - 1e-18}] $value] {
        format %.2f [expr {[leerin::bootsw::side_within $capacitance high] * 1e6}]
    }
} -result {9.95 10.00}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# Side that the sizing takes for a width: the least of the tabled corners.
proc side_for {width} {
    set choices $leerin::bootsw::choices
    set bottom [leerin::ringamp::snap [expr {[dict get $choices bottom_share] * $width}]]
    set sides {}
    foreach corner [dict keys $leerin::bootsw::conductance] {
        set charge [leerin::bootsw::switch_charge lvt $corner $width $bottom]
        lappend sides [leerin::bootsw::side_within [leerin::bootsw::capacitor_for $charge \
            [dict get $choices top_parasite] [dict get $choices gate_parasite] 1.2 1.8 0.8] \
            [dict get $leerin::bootsw::table_mim $corner]]
    }
    return [list $bottom [tcl::mathfunc::min {*}$sides]]
}

# The chosen width meets the goal at its worst corner; one step narrower
# misses it, with the capacitor resized as the sizing does.
test bootsw-6 {the width is the first step that meets the goal} -body {
    set choices $leerin::bootsw::choices
    set result [leerin::bootsw::size $switch_defaults]
    set width [dict get $result sizes w_switch]
    set worst [dict get $result derived worst]
    set goal [dict get $choices hd_goal]
    set narrower [expr {$width - [dict get $choices w_step]}]
    lassign [side_for $narrower] bottom side
    set worse 0
    foreach corner [dict keys $leerin::bootsw::conductance] {
        set boost [leerin::bootsw::boost_capacitance $side [dict get $leerin::bootsw::table_mim $corner]]
        set charge [leerin::bootsw::switch_charge lvt $corner $narrower $bottom]
        set found [leerin::bootsw::resistance lvt $corner $narrower $boost $charge [dict get $choices top_parasite] \
            [expr {[dict get $choices gate_parasite] + [dict get $choices gate_devices]}] 1.2]
        if {[leerin::bootsw::second_harmonic 12e6 400e-15 [dict get $found mean] [dict get $found flatness]] > $goal} {
            set worse 1
        }
    }
    list [expr {[dict get $result predictions hd_$worst] <= $goal}] $worse
} -result {1 1}

# The capacitor is the largest MIM on the grid that keeps the gate within
# its limit at every tabled corner, each with its MIM corner; one grid step
# more passes it at one of them.
test bootsw-7 {the gate stays within 1.8 V and one MIM step more passes it} -body {
    set choices $leerin::bootsw::choices
    set result [leerin::bootsw::size $switch_defaults]
    set sizes [dict get $result sizes]
    set side [expr {[dict get $sizes side] + [dict get $choices side_grid]}]
    set over 0
    foreach corner [dict keys $leerin::bootsw::conductance] {
        set bigger [leerin::bootsw::boost_capacitance $side [dict get $leerin::bootsw::table_mim $corner]]
        set charge [leerin::bootsw::switch_charge lvt $corner [dict get $sizes w_switch] [dict get $sizes w_bottom]]
        set gate [expr {0.8 + [leerin::bootsw::vgs_at $bigger $charge [dict get $choices top_parasite] \
            [dict get $choices gate_parasite] 1.2 0.8]}]
        if {$gate > 1.8} {
            set over 1
        }
    }
    list [expr {[dict get $result derived gate_high] <= 1.8 + 1e-9}] $over
} -result {1 1}

# Scale one corner's table down so that it becomes the worst, in both
# orders; a scale of 0.5 leaves no width up to the most that meets the goal.
proc worst_with {weak} {
    global switch_defaults
    set saved $leerin::bootsw::conductance
    dict for {level row} [dict get $saved $weak lvt] {
        dict set leerin::bootsw::conductance $weak lvt $level [lmap value $row {expr {$value * 0.7}}]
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

# Equal figures keep the first corner; an empty set fails.
test bootsw-16 {the largest figure is picked in either order} -body {
    list [leerin::bootsw::largest {tt {gate 1.77} ss_cold {gate 1.80}} gate] \
         [leerin::bootsw::largest {ss_cold {gate 1.80} tt {gate 1.77}} gate] \
         [leerin::bootsw::largest {tt {gate 1.80} ss_cold {gate 1.80}} gate] \
         [catch {leerin::bootsw::largest {} gate} message] $message
} -result {ss_cold ss_cold tt 1 {no corner to pick from}}

test bootsw-9 {no width up to the most meets an unreachable goal} -body {
    set saved $leerin::bootsw::choices
    dict set leerin::bootsw::choices hd_goal -200.0
    set code [catch {leerin::bootsw::size $switch_defaults} message]
    set leerin::bootsw::choices $saved
    list $code $message
} -result {1 {no lvt switch up to 60um meets the second-harmonic goal of -200.0 dB}}

# ln(0.2 V / 0.1 mV) = 7.601 time constants of the greatest resistance, over
# the levels and tabled corners, on the sampled capacitance.
test bootsw-18 {settling time of a full-scale step against a hand calculation} -body {
    set result [leerin::bootsw::size $switch_defaults]
    set sample [dict get $result derived sample]
    set trial [leerin::bootsw::trial lvt [dict get $result sizes w_switch] 400e-15 12e6 1.2 $sample]
    set greatest 0.0
    dict for {corner found} [dict get $trial corners] {
        set greatest [expr {max($greatest, [tcl::mathfunc::max {*}[dict get $found values]])}]
    }
    list [near [dict get $result derived settle] [expr {7.601 * $greatest * 400e-15}] 1e-3] \
         [format %.1f [expr {$sample * 1e9}]]
} -result {1 15.0}

# Goals that only the least width meets, settling that no width meets, and
# a native switch open for 4.167 ms, which leaks 0.66 pA/um * 28 um *
# 4.167 ms / 400 fF = 192.5 mV: each refused with its reason.
test bootsw-19 {the least width, the settling and the hold limit refuse a sizing} -body {
    lmap options [list [dict replace $switch_defaults cs 1e-15] [dict replace $switch_defaults fs 3e9] \
                       [dict replace $switch_defaults switch native fs 150]] {
        catch {leerin::bootsw::size $options} message info
        list [dict get $info -errorcode] [lindex [split $message ,] 0]
    }
} -result {{{LEERIN SIZING} {the least lvt switch}} {{LEERIN SIZING} {no lvt switch up to 60um settles a full-scale step to 100uV within the 125ps sample phase}} {{LEERIN SIZING} {the off native switch moves a floating plate by 192.5mV at ff and 27 C over the 4.167ms that it is open}}}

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

# Every point of the runs at tt and ss -40 C lies within 1 % of the fit.
test bootsw-17 {the gate charge fits meet fresh runs within 1 %} -body {
    set misses {}
    set count 0
    foreach corner {tt ss_cold} {
        set log [leerin::spice::run [file join $cases bootsw_charge.spice] $corner [file join $runs charge_$corner]]
        foreach line [split $log \n] {
            if {![regexp {^level (\S+) vgs (\S+) lvt_fc_per_um (\S+) native_fc_per_um (\S+)} $line -> level vgs lvt native]} {
                continue
            }
            foreach {variant fresh} [list lvt $lvt native $native] {
                dict with leerin::bootsw::gate_charge $corner $variant {}
                set fit [expr {$per_vgs * $vgs + $per_level * $level + $zero}]
                if {![near $fit $fresh 0.01]} {
                    lappend misses "$corner $variant $level $vgs: $fit against $fresh"
                }
            }
            incr count
        }
    }
    list $count $misses
} -result {50 {}}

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
