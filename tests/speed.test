# ============================================================================
# speed.test  Speed model at tt and ss -40 C against hand and ngspice
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases [file join $root tests cases]
set runs  [file join [temporaryDirectory] speed_runs]
file delete -force $runs

# ----------------------------------------------------------------------------
# Process fit at ss and -40 C
# ----------------------------------------------------------------------------

# The fit's four points against a fresh run of the same devices.
test speed-1 {square law at ss -40 C meets ngspice at the fit points within 3 %} -body {
    set log [leerin::spice::run [file join $cases process_fit.spice] ss_cold [file join $runs fit]]
    set figures [leerin::spice::figures $log]
    set fit $leerin::ringamp::process_cold
    set misses {}
    foreach {name k vt vgs} [list \
            in_low  [dict get $fit kn] [dict get $fit vtn] 0.8 \
            in_high [dict get $fit kn] [dict get $fit vtn] 1.2 \
            ip_low  [dict get $fit kp] [dict get $fit vtp] 0.8 \
            ip_high [dict get $fit kp] [dict get $fit vtp] 1.2] {
        set model [leerin::ringamp::square_law $k $vt 5e-6 0.5e-6 $vgs 1.2]
        if {![near $model [dict get $figures $name] 0.03]} {
            lappend misses "$name [dict get $figures $name] against $model"
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------------
# Device capacitance
# ----------------------------------------------------------------------------

# 2/3 * 8.5 fF/um2 * 5 um * 0.5 um = 14.2 fF of gate; 0.4 fF/um * 5 um = 2 fF
# of drain junction. ngspice gave 12.1 fF and 2.1 fF at 0.6 V on both.
test speed-2 {hand gate and drain capacitance within 25 % of ngspice} -body {
    set log [leerin::spice::run [file join $cases device_cap.spice] tt [file join $runs cap]]
    set figures [leerin::spice::figures $log]
    set gate  [leerin::ringamp::device_load {{5e-6 0.5e-6}} {}]
    set drain [leerin::ringamp::device_load {} {5e-6}]
    list [near [expr {$gate * 1e15}] [dict get $figures cgg_ff] 0.25] \
         [near [expr {$drain * 1e15}] [dict get $figures cbd_ff] 0.25] \
         [format %.2f [expr {($gate + $drain) * 1e15}]]
} -result {1 1 16.17}

# ----------------------------------------------------------------------------
# Speed model
# ----------------------------------------------------------------------------

# Both output devices of one design, once with the nfet weaker and once
# with the pfet weaker: the slew current is the weaker one.
# nfet 0.42/2: 0.5 * 210 uA/V2 * 0.21 * 0.74^2 = 12.07 uA
# pfet 1.18/0.5: 0.5 * 59 uA/V2 * 2.36 * 0.8^2 = 44.56 uA
# nfet 0.42/0.3 with pfet 0.42/2: 0.5 * 59 uA/V2 * 0.21 * 0.8^2 = 3.96 uA
proc slew_current {w3n l3n w3p l3p} {
    global defaults
    set design [leerin::ringamp::size $defaults]
    set sizes [dict merge [dict get $design sizes] [list w3n $w3n l3n $l3n w3p $w3p l3p $l3p]]
    set derived [dict get $design derived]
    set speed [leerin::ringamp::speed $sizes {} 1.2 [dict get $derived loads] \
                   [dict get $derived cload] [dict get $derived swing] [dict get $derived beta] 3.0]
    format %.2f [expr {[dict get $speed islew] * 1e6}]
}

test speed-3 {the weaker output device sets the slew, in either order} -body {
    list [slew_current 0.42e-6 2e-6 1.18e-6 0.5e-6] [slew_current 0.42e-6 0.3e-6 0.42e-6 2e-6]
} -result {12.07 3.96}

test speed-4 {ss -40 C is slower than tt in every part but the linear one} -body {
    set design [leerin::ringamp::size $defaults]
    set tt   [dict get $design derived speed tt]
    set cold [dict get $design derived speed ss_cold]
    lmap key {tslew delay1 delay2 settle} {expr {[dict get $cold $key] > [dict get $tt $key]}}
} -result {1 1 1 1}

file delete -force $runs
cleanupTests
