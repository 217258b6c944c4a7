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

# Hand calculation of the default design at tt.
# kick: 0.4 V * 200 fF / 336.0 fF = 0.2381 V a side
# linear range: 1.2 V / (2 * 0.3921 * 3.121 * 5) = 98.05 mV a side
# recovery at VSD 0.6 V: pfet at half the slew width,
#   59 uA/V2 * 1.2 * (0.8 - 0.3) * 0.6 = 21.24 uA
#   (nfet 210 uA/V2 * 1.4 * (0.74 - 0.3) * 0.6 = 77.6 uA), so
#   336.0 fF * (0.2381 - 0.09805) V / 21.24 uA = 2.215 ns
# node A at the stage-2 trip 0.599 V: diodes 210 uA/V2 * 3.822 * 0.139
#   + 59 uA/V2 * 6.653 * 0.201 = 111.6 + 78.9 = 190.5 uS on 71.2 fF, 0.373 ns
# BP and BN: gates 2/3 * 8.5 fF/um2 * (0.6 * 0.5 + 1.26 * 0.9) um2 = 8.13 fF,
#   drains 0.4 fF/um * (5.04 + 3.0 + 1.26) um = 3.72 fF, wiring 4.8 fF,
#   16.65 fF; (210 uA/V2 * 8.4 * 0.139 + 59 uA/V2 * 14.4 * 0.201) / 2
#   = 208.0 uS over a gain of 5, 0.400 ns
# output: 336.0 fF over 0.3921 * 3.121 * 5 * 0.1 * 22.66 uA / (1.4 * 25.86 mV)
#   = 0.878 ns; 1 / 0.773 ns = 1.293/ns lies under 4 / 0.878 ns, so the
#   loop rings and decays at half of it, 0.647/ns
# linear part: ln(98.05 mV / 0.5 mV) / 0.647/ns = 5.279 / 0.647 = 8.165 ns
# settling: the next stage connects at 3 ns, 3 + 2.215 + 8.165 = 13.380 ns
test speed-5 {settling at tt against a hand calculation} -body {
    set design [leerin::ringamp::size $defaults]
    set tt [dict get $design derived speed tt]
    list [format %.4f [dict get $tt kick]] [format %.2f [expr {[dict get $tt linear] * 1e3}]] \
         [format %.2f [expr {[dict get $tt irecover] * 1e6}]] \
         [lmap key {trecover taua taub tlinear settle} {format %.3f [expr {[dict get $tt $key] * 1e9}]}] \
         [format %.3f [expr {[dict get $tt rate] * 1e-9}]]
} -result {0.2381 98.05 21.24 {2.215 0.373 0.400 8.165 13.380} 0.647}

# The weaker output pfet recovers the next stage's kick more slowly at
# ss -40 C. Stage 2 follows the output pfet, while the resistor's share of
# BP stays, so BP is slower too.
proc cold_speed {w3p} {
    global defaults
    set design [leerin::ringamp::size [dict replace $defaults w_out_p $w3p]]
    set cold [dict get $design derived speed ss_cold]
    lmap key {trecover taub settle} {format %.3f [expr {[dict get $cold $key] * 1e9}]}
}

test speed-6 {the output pfet's width enters the ss -40 C settling} -body {
    set narrow [cold_speed 0.8e-6]
    set wide   [cold_speed 2.4e-6]
    list [expr {[lindex $narrow 0] > [lindex $wide 0]}] [expr {[lindex $narrow 1] > [lindex $wide 1]}] \
         [expr {[lindex $narrow 2] != [lindex $wide 2]}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Settling figure of a waveform
# ----------------------------------------------------------------------------

# A step to 0.4 V at 1 ns that comes back 1.001 mV or 0.999 mV above it at
# 2 ns: the first leaves the band and settles at 2.001 ns, the second at the
# 0.399 V edge of the first rise, 0.9975 ns.
proc bump {height} {
    list 0 0.0 1e-9 0.4 2e-9 [expr {0.4 + $height}] 3e-9 0.4 10e-9 0.4
}

test speed-7 {an excursion just past 1 mV counts, one just inside does not} -body {
    lmap height {1.001e-3 0.999e-3} {
        format %.4f [expr {[leerin::spice::settling [bump $height] 0 10e-9 1e-3 3e-9] * 1e9}]
    }
} -result {2.0010 0.9975}

# Into the band at 6.99 ns of a 10 ns window: held 3.01 ns, just past a
# hold of 3 ns and just short of one of 3.02 ns.
test speed-8 {a trace held just short of the hold time has no figure} -body {
    set points {0 0.0 6e-9 0.3 7e-9 0.4 10e-9 0.4}
    list [format %.3f [expr {[leerin::spice::settling $points 0 10e-9 1e-3 3e-9] * 1e9}]] \
         [catch {leerin::spice::settling $points 0 10e-9 1e-3 3.02e-9} message] $message
} -result {6.990 1 {the output does not settle: it stays within 1 mV of its final value only for the last 3.01 ns}}

# A window settling at 2.001 ns and one whose 2 mV bump at 26 ns crosses
# back into the band at 28 ns, 18 ns after its start, in both orders.
test speed-9 {the slowest of two windows is the figure, in either order} -body {
    set points [concat [bump 1.001e-3] {20e-9 0.4 21e-9 0.0 25e-9 0.0 26e-9 0.002 30e-9 0.0 40e-9 0.0}]
    set first {0 10e-9}
    set second {10e-9 40e-9}
    lmap windows [list [list $first $second] [list $second $first]] {
        format %.4f [expr {[leerin::spice::slowest_settling $points $windows 1e-3 3e-9] * 1e9}]
    }
} -result {18.0000 18.0000}

test speed-10 {a missing, garbled or unordered waveform, or a window outside it, fails} -body {
    set points [leerin::spice::waveform [file join $cases waveform_good.txt]]
    set results [list [llength $points]]
    foreach name {waveform_garbled.txt waveform_backward.txt waveform_none.txt} {
        lappend results [catch {leerin::spice::waveform [file join $cases $name]}]
    }
    lappend results [catch {leerin::spice::settling $points 0 3e-9 1e-3 0} message] $message
    lappend results [catch {leerin::spice::settling $points -1e-9 2e-9 1e-3 0}]
    lappend results [catch {leerin::spice::slowest_settling $points {} 1e-3 0}]
} -result {6 1 1 1 1 {the waveform ends at 2.00000000e-09 s, before 3e-9 s} 1 1}

# ----------------------------------------------------------------------------
# Settling against the schematic wake bench
# ----------------------------------------------------------------------------

# The design as the current code sizes it; a predicted miss exits 3 and
# still writes the folder.
set folder [file join $runs design]
leerin_run size ringamp -stage mdac1p5 -out $folder

# Settling to 1 mV of the differential output on the bench's own deck, the
# slower of the positive and the negative step, from EN rising. The output
# must hold within 1 mV over the last 3 ns, as the step rows read it.
proc schematic_settling {folder corner} {
    global runs
    set design [leerin::design::load $folder ringamp test]
    set run [file join $runs wake_$corner]
    leerin::spice::run [file join $folder netlist bench ringamp_wake.spice] $corner $run \
        [list {^\.endc$} "linearize vod\nwrdata vod.txt vod\n.endc"]
    set times [leerin::bench::times $design]
    set period [dict get $times period]
    set windows {}
    set warmup [dict get $leerin::bench::counts warmup]
    foreach conversion [list $warmup [expr {$warmup + 1}]] {
        set start [expr {$conversion * $period + [dict get $times wake]}]
        lappend windows [list $start [expr {$conversion * $period + [dict get $times down]}]]
    }
    set points [leerin::spice::waveform [file join $run vod.txt]]
    return [leerin::spice::slowest_settling $points $windows 1e-3 3e-9]
}

proc within {predicted simulated factor} {
    if {$predicted <= $simulated * $factor && $simulated <= $predicted * $factor} {
        return {}
    }
    format "predicted %.2f ns against %.2f ns on the schematic" [expr {$predicted * 1e9}] [expr {$simulated * 1e9}]
}

set figures {}
test speed-11 {settling at tt within a factor of 1.5 of the schematic wake bench} -body {
    set design [leerin::design::load $folder ringamp test]
    set simulated [schematic_settling $folder tt]
    lappend figures tt [dict get $design predictions settle] $simulated
    within [dict get $design predictions settle] $simulated 1.5
} -result {}

test speed-12 {settling at ss -40 C within a factor of 1.5 of the schematic wake bench} -body {
    set design [leerin::design::load $folder ringamp test]
    set simulated [schematic_settling $folder ss_cold]
    lappend figures ss_cold [dict get $design predictions settle_cold] $simulated
    within [dict get $design predictions settle_cold] $simulated 1.5
} -result {}

puts "speed: settling to 1 mV, forecast against the schematic wake bench: [join [lmap {corner predicted simulated} $figures {
    format "%s %.2f ns against %.2f ns" $corner [expr {$predicted * 1e9}] [expr {$simulated * 1e9}]
}] {; }]"

file delete -force $runs
cleanupTests
