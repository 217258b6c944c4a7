# ============================================================================
# window.test  Dead-zone window of a bias grid
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]

set configuration [leerin::netlist::read_file [file join $root signoff mdac1p5.toml]]
set limits [leerin::window::limits $configuration]

# Figures of a setting that meets every limit, and one that rings
set meets [dict create settle_err_mv 0.5 settle_negative_mv -0.5 last_step_mv 0.1 hold_error_mv 0.05]
set rings [dict replace $meets last_step_mv 0.5]

# Settings of a drawn grid: rows from the highest VBP down, columns from VBN
# 0 up; P passes, F fails, a dot is a point left out.
proc grid {map {vbn_step 0.1} {vbp_step 0.1}} {
    global meets rings
    set settings {}
    set rows [llength $map]
    foreach row $map {
        incr rows -1
        set column 0
        foreach mark [split [string map {" " ""} $row] ""] {
            set vbn [format %.3f [expr {$column * $vbn_step}]]
            set vbp [format %.3f [expr {$rows * $vbp_step}]]
            switch -- $mark {
                P { lappend settings [list $vbn $vbp $meets] }
                F { lappend settings [list $vbn $vbp $rings] }
            }
            incr column
        }
    }
    return $settings
}

# A window's spans, centre and grid edges, rounded to the millivolt.
proc summary {window} {
    if {[dict size $window] == 0} {
        return none
    }
    set numbers [lmap key {vbn_span vbp_span vbn_centre vbp_centre} {format %.3f [dict get $window $key]}]
    return [list {*}$numbers [dict get $window edges]]
}

proc window {settings} {
    global limits
    summary [leerin::window::find $settings $limits]
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test window-1 {the step and hold limits are the configuration's rows, the settling error the architecture's} -body {
    set limits
} -result {last_step_mv 0.2 hold_error_mv 0.1 settle_err_mv 2.0 settle_negative_mv 2.0}

test window-2 {a configuration without the step row fails} -body {
    leerin::window::limits [regsub {name    = "ringamp_step"} $configuration {name    = "ringamp_steps"}]
} -returnCodes error -result {the configuration holds 0 rows named ringamp_step}

test window-3 {a hold row without a max fails} -body {
    leerin::window::limits [regsub {max     = 0.1\n} $configuration {}]
} -returnCodes error -result {row next_stage_hold has no numeric max}

test window-4 {a step row on another figure fails} -body {
    leerin::window::limits [regsub {ringamp_wake.last_step_mv} $configuration {ringamp_wake.step_mv}]
} -returnCodes error -result {row ringamp_step does not judge ringamp_wake.last_step_mv}

# ----------------------------------------------------------------------------
# One setting
# ----------------------------------------------------------------------------

test window-5 {a setting at every limit passes, both signs of the settling errors} -body {
    list [leerin::window::passes {settle_err_mv 2 settle_negative_mv -2 last_step_mv 0.2 hold_error_mv 0.1} $limits] \
         [leerin::window::passes {settle_err_mv -2 settle_negative_mv 2 last_step_mv 0.2 hold_error_mv 0.1} $limits]
} -result {1 1}

test window-6 {a step just past its limit fails} -body {
    leerin::window::passes [dict replace $meets last_step_mv 0.2001] $limits
} -result 0

test window-7 {a hold error just past its limit fails} -body {
    leerin::window::passes [dict replace $meets hold_error_mv 0.1001] $limits
} -result 0

test window-8 {a settling error just past 2 mV fails at either sign} -body {
    list [leerin::window::passes [dict replace $meets settle_err_mv 2.0001] $limits] \
         [leerin::window::passes [dict replace $meets settle_err_mv -2.0001] $limits]
} -result {0 0}

test window-9 {a settling error of the negative step just past 2 mV fails at either sign} -body {
    list [leerin::window::passes [dict replace $meets settle_negative_mv 2.0001] $limits] \
         [leerin::window::passes [dict replace $meets settle_negative_mv -2.0001] $limits]
} -result {0 0}

test window-10 {a missing figure fails} -body {
    leerin::window::passes [dict remove $meets hold_error_mv] $limits
} -returnCodes error -result {the setting has no hold_error_mv}

test window-11 {a garbled or undefined figure fails} -body {
    list [catch {leerin::window::passes [dict replace $meets last_step_mv 0.1.2] $limits} one] $one \
         [catch {leerin::window::passes [dict replace $meets settle_err_mv nan] $limits} two] $two
} -result {1 {last_step_mv reads '0.1.2'} 1 {settle_err_mv reads 'nan'}}

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

set unequal {
    {F F F F F F}
    {P P F F F F}
    {P P F P P P}
    {F F F P P P}
    {F F F P P P}
}

test window-12 {of a 2 by 2 and a 3 by 3 block the larger wins, in either order of the input} -body {
    set settings [grid $unequal]
    list [window $settings] [window [lreverse $settings]]
} -result {{0.200 0.200 0.400 0.100 {vbn_high vbp_low}} {0.200 0.200 0.400 0.100 {vbn_high vbp_low}}}

test window-13 {the larger block wins when it lies at the lower VBN} -body {
    set settings [grid [lmap row $unequal {lreverse $row}]]
    list [window $settings] [window [lreverse $settings]]
} -result {{0.200 0.200 0.100 0.100 {vbn_low vbp_low}} {0.200 0.200 0.100 0.100 {vbn_low vbp_low}}}

test window-14 {the smaller span counts before the points: a 2 by 2 block beats a row of six} -body {
    window [grid {
        {P P P P P P}
        {F F F F F F}
        {F F F F P P}
        {F F F F P P}
    }]
} -result {0.100 0.100 0.450 0.050 {vbn_high vbp_low}}

test window-15 {at equal smaller spans the block of more points wins, either side} -body {
    set right [grid {
        {P P F F F F}
        {P P F P P P}
        {F F F P P P}
    }]
    set left [grid {
        {F F F F P P}
        {P P P F P P}
        {P P P F F F}
    }]
    list [window $right] [window [lreverse $right]] [window $left] [window [lreverse $left]]
} -result {{0.200 0.100 0.400 0.050 {vbn_high vbp_low}} {0.200 0.100 0.400 0.050 {vbn_high vbp_low}} {0.200 0.100 0.100 0.050 {vbn_low vbp_low}} {0.200 0.100 0.100 0.050 {vbn_low vbp_low}}}

test window-16 {spans are judged in volts where the two steps differ} -body {
    window [grid {
        {P P F F F F F}
        {P P F F F F F}
        {P P F P P P P}
        {F F F P P P P}
    } 0.1 0.05]
} -result {0.100 0.100 0.050 0.100 {vbn_low vbp_high}}

test window-17 {of two equal blocks the lower VBN centre wins, in either order} -body {
    set settings [grid {
        {P P F P P}
        {P P F P P}
    }]
    list [window $settings] [window [lreverse $settings]]
} -result {{0.100 0.100 0.050 0.050 {vbn_low vbp_low vbp_high}} {0.100 0.100 0.050 0.050 {vbn_low vbp_low vbp_high}}}

test window-18 {of two equal blocks at one VBN the higher VBP centre wins, in either order} -body {
    set settings [grid {
        {P P}
        {P P}
        {F F}
        {P P}
        {P P}
    }]
    list [window $settings] [window [lreverse $settings]]
} -result {{0.100 0.100 0.050 0.350 {vbn_low vbn_high vbp_high}} {0.100 0.100 0.050 0.350 {vbn_low vbn_high vbp_high}}}

test window-19 {of two blocks about one centre the wider in VBN wins} -body {
    set settings [grid {
        {F P P P F}
        {P P P P P}
        {P P P P P}
        {P P P P P}
        {F P P P F}
    }]
    list [window $settings] [window [lreverse $settings]]
} -result {{0.400 0.200 0.200 0.200 {vbn_low vbn_high}} {0.400 0.200 0.200 0.200 {vbn_low vbn_high}}}

test window-20 {a single passing point is a window of no width} -body {
    window [grid {
        {F F F}
        {F P F}
    }]
} -result {0.000 0.000 0.100 0.000 vbp_low}

test window-21 {a grid of one passing point is a window of no width} -body {
    window [grid {P}]
} -result {0.000 0.000 0.000 0.000 {vbn_low vbn_high vbp_low vbp_high}}

test window-22 {a corner with no passing point has no window} -body {
    window [grid {
        {F F}
        {F F}
    }]
} -result none

test window-23 {the window's ends} -body {
    set window [leerin::window::find [grid $unequal] $limits]
    lmap key {vbn_low vbn_high vbp_low vbp_high points} {format %.3f [dict get $window $key]}
} -result {0.300 0.500 0.000 0.200 9.000}

test window-24 {a missing point of the grid fails} -body {
    window [grid {
        {P P P}
        {P . P}
    }]
} -returnCodes error -result {the grid has no point at VBN 0.100 V, VBP 0.000 V}

test window-25 {a point given twice fails} -body {
    set settings [grid {{P P} {P P}}]
    window [linsert $settings 0 [lindex $settings end]]
} -returnCodes error -result {the point VBN 0.100 V, VBP 0.000 V is given twice}

test window-26 {a grid of uneven steps fails} -body {
    window [list [list 0.0 0.0 $meets] [list 0.1 0.0 $meets] [list 0.3 0.0 $meets]]
} -returnCodes error -result {the VBN values are not evenly spaced: 0.0, 0.1, 0.3}

test window-27 {a garbled bias, setting or figure fails, and so does an empty grid} -body {
    list [catch {window [list [list 0.1x 0.0 $meets]]} one] $one \
         [catch {window [list [list 0.1 0.0]]} two] $two \
         [catch {window [list [list 0.0 0.0 $meets] [list 0.1 0.0 [dict replace $meets hold_error_mv -]]]} three] $three \
         [catch {window {}} four] $four
} -result {1 {garbled bias '0.1x'} 1 {garbled setting: 0.1 0.0} 1 {hold_error_mv reads '-'} 1 {no settings to judge}}

# ----------------------------------------------------------------------------
# Bench deck at a setting
# ----------------------------------------------------------------------------

set deck [join {
    {* wake bench}
    {V3 vbp 0 0}
    {V4 vbn 0 pulse(0 1.2 21n 0.1n 0.1n 17.9n 40n)}
    {V5 en 0 pulse(0 {vdd} 21n 0.1n 0.1n 17.9n 40n)}
    {V6 enb 0 pulse({vdd} 0 21n 0.1n 0.1n 17.9n 40n)}
    {.end}
} \n]

test window-28 {the gate biases are pulses on the enable's timing} -body {
    leerin::window::biased $deck 0.65 0.2
} -result [join {
    {* wake bench}
    {V3 vbp 0 pulse({vdd} 0.2 21n 0.1n 0.1n 17.9n 40n)}
    {V4 vbn 0 pulse(0 0.65 21n 0.1n 0.1n 17.9n 40n)}
    {V5 en 0 pulse(0 {vdd} 21n 0.1n 0.1n 17.9n 40n)}
    {V6 enb 0 pulse({vdd} 0 21n 0.1n 0.1n 17.9n 40n)}
    {.end}
} \n]

test window-29 {a VBP pulse continued on a second line is replaced whole} -body {
    set continued [string map [list "V3 vbp 0 0" "V3 vbp 0 pulse({vdd} 0.3 21n 0.1n\n+ 0.1n 17.9n 40n)"] $deck]
    lrange [split [leerin::window::biased $continued 0.7 0.4] \n] 1 2
} -result {{V3 vbp 0 pulse({vdd} 0.4 21n 0.1n 0.1n 17.9n 40n)} {V4 vbn 0 pulse(0 0.7 21n 0.1n 0.1n 17.9n 40n)}}

test window-30 {a deck without a VBN source or with two fails} -body {
    list [catch {leerin::window::biased [string map {"V4 vbn" "V4 vbx"} $deck] 0.7 0.4} one] $one \
         [catch {leerin::window::biased [string map {"V3 vbp 0 0" "V3 vbp 0 0\nV7 vbn 0 1"} $deck] 0.7 0.4} two] $two
} -result {1 {the deck has 0 sources from vbn to ground} 1 {the deck has 2 sources from vbn to ground}}

test window-31 {an enable that is no pulse, or a garbled bias, fails} -body {
    list [catch {leerin::window::biased [string map {"V5 en 0 pulse(0 {vdd} 21n 0.1n 0.1n 17.9n 40n)" "V5 en 0 1.2"} $deck] 0.7 0.4} one] $one \
         [catch {leerin::window::biased $deck 0.7 0.4V} two] $two
} -result {1 {the enable is not one pulse: V5 en 0 1.2} 1 {garbled bias '0.4V'}}

cleanupTests
