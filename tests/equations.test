# ============================================================================
# equations.test  Design equations against hand calculations
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set defaults [dict create stage mdac1p5 cs 200e-15 fs 25e6 vdd 1.2]
foreach key {l_input l_out_n l_out_p l_resistor_n w_resistor_n} {
    dict set defaults $key [dict get $leerin::ringamp::choices $key]
}

# ----------------------------------------------------------------------------
# Single equations
# ----------------------------------------------------------------------------

# 200 fF / (200 + 200 + 100) fF
test equations-1 {feedback factor} -body {
    near [leerin::ringamp::beta 200e-15 200e-15 100e-15] 0.4 1e-9
} -result 1

# sqrt(2 * 1.380649e-23 * 300.15 / 400e-15) = 143.9 uV; fF read as pF gives 4.55 uV
test equations-2 {sampled kT/C noise} -body {
    near [leerin::ringamp::ktc_noise 200e-15 200e-15] 143.945e-6 1e-3
} -result 1

# sqrt(2) * 2 mV / (2 * 0.4) = 3.536 mV
test equations-3 {input-referred offset of a trip-point sigma} -body {
    near [leerin::ringamp::input_offset 2e-3 0.4] 3.5355e-3 1e-3
} -result 1

# root = sqrt(59 / 210) = 0.5300; (0.46 + 0.5300 * (1.2 - 0.40)) / 1.5300 = 0.5778 V
test equations-4 {trip point of an inverter of equal widths} -body {
    near [leerin::ringamp::trip 1.2 1.0] 0.57778 1e-4
} -result 1

# ((0.6 - 0.46) / (1.2 - 0.40 - 0.6))^2 * 210 / 59 = 1.744
test equations-5 {width ratio that centres the trip point} -body {
    list [near [leerin::ringamp::centre_ratio 1.2 0.6] 1.7441 1e-3] \
         [near [leerin::ringamp::trip 1.2 [leerin::ringamp::centre_ratio 1.2 0.6]] 0.6 1e-6]
} -result {1 1}

# 2 * 100 uA * 0.3 um / (210 uA/V2 * 0.74^2) = 0.5218 um, to the next 10 nm
test equations-6 {width for a saturation current} -body {
    list [format %.3g [leerin::ringamp::width_for 100e-6 210e-6 0.74 0.3e-6]] \
         [format %.3g [leerin::ringamp::width_for 10e-6 210e-6 0.74 0.3e-6]]
} -result {5.3e-07 4.2e-07}

# 100 uA / (24 mV * 210 uA/V2 * 0.74 V) * 0.15 um = 4.02 um
test equations-7 {footer width for a 2 % drop} -body {
    format %.3g [leerin::ringamp::footer_width 100e-6 1.2]
} -result 4.03e-06

test equations-8 {fingers of at most 4 um} -body {
    lmap width {0.42e-6 4e-6 4.01e-6 16e-6} {leerin::ringamp::fingers $width}
} -result {1 1 2 4}

# 2 fF/um2 * 25 um2 + 0.38 fF/um * 20 um = 57.6 fF
test equations-9 {MIM capacitance and side} -body {
    list [near [leerin::ringamp::mim_value 5e-6] 57.6e-15 1e-6] \
         [expr {[leerin::ringamp::mim_value [leerin::ringamp::mim_side 50e-15]] >= 50e-15}] \
         [format %.3g [leerin::ringamp::mim_side 1e-15]]
} -result {1 1 2e-06}

# ----------------------------------------------------------------------------
# Whole sizing
# ----------------------------------------------------------------------------

test equations-10 {input stage meets the offset target at 1 sigma} -body {
    set result [leerin::ringamp::size $defaults]
    near [dict get $result predictions offset] [expr {8.5e-3 / 3}] 0.02
} -result 1

test equations-11 {feedback factor of the sized stage} -body {
    set result [leerin::ringamp::size $defaults]
    set derived [dict get $result derived]
    set cx [dict get $derived cx]
    list [near [dict get $derived beta] [expr {200e-15 / (400e-15 + $cx)}] 1e-9] \
         [expr {$cx > 50e-15 && $cx < 200e-15}]
} -result {1 1}

# 331.6 fF * 0.4 V / 3 ns = 44.2 uA
test equations-12 {slew current and rate} -body {
    set result [leerin::ringamp::size $defaults]
    set derived [dict get $result derived]
    list [near [dict get $derived islew] [expr {[dict get $derived cload] * 0.4 / 3e-9}] 1e-6] \
         [near [dict get $result predictions slew] [expr {0.4 / 3e-9}] 1e-6]
} -result {1 1}

test equations-13 {every device keeps to its limits} -body {
    set result [leerin::ringamp::size $defaults]
    set broken {}
    foreach device [leerin::ringamp::devices [dict get $result sizes]] {
        set role [expr {[dict get $device role] eq "sleep" ? "sleep" : ""}]
        set problem [leerin::pdk::check [dict get $device model] [dict get $device w] [dict get $device l] $role]
        if {$problem ne ""} { lappend broken "[dict get $device name] $problem" }
    }
    set broken
} -result {}

test equations-14 {devices per half mirror each other} -body {
    set result [leerin::ringamp::size $defaults]
    set devices [leerin::ringamp::devices [dict get $result sizes]]
    set halves [dict create P {} N {} "" {}]
    foreach device $devices {
        dict lappend halves [dict get $device half] [list [regsub {_[PN]$} [dict get $device name] ""] [dict get $device w] [dict get $device l]]
    }
    list [llength $devices] [expr {[dict get $halves P] eq [dict get $halves N]}] [llength [dict get $halves ""]]
} -result {54 1 4}

cleanupTests
