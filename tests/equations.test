# ============================================================================
# equations.test  Design equations against hand calculations
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]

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

# 336 fF * 0.4 V / 3 ns = 44.8 uA sizes the output stage; the predicted
# slew is the weaker output device at full drive, the pfet at half the
# slew width, 0.6/0.5:
# tt 0.5 * 59 uA/V2 * 1.2 * 0.8^2 = 22.66 uA,
# ss -40 C 0.5 * 78 uA/V2 * 1.2 * 0.596^2 = 16.62 uA
test equations-12 {slew current and rate at tt and ss -40 C} -body {
    set result [leerin::ringamp::size $defaults]
    set derived [dict get $result derived]
    set cload [dict get $derived cload]
    list [near [dict get $derived islew] [expr {$cload * 0.4 / 3e-9}] 1e-6] \
         [near [dict get $result predictions slew] [expr {22.66e-6 / $cload}] 1e-3] \
         [near [dict get $result predictions slew_cold] [expr {16.62e-6 / $cload}] 1e-3]
} -result {1 1 1}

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
} -result {94 1 24}

# ----------------------------------------------------------------------------
# Common-mode hand model
# ----------------------------------------------------------------------------

# 0.5 * 420 uA/V2 * 0.3^2 = 18.9 uA; 420 uA/V2 * (0.3 - 0.05) * 0.1 = 10.5 uA
test cmodel-1 {square law in saturation, triode and cut-off} -body {
    list [near [leerin::ringamp::square_law 210e-6 0.46 1e-6 0.5e-6 0.76 0.5] 18.9e-6 1e-6] \
         [near [leerin::ringamp::square_law 210e-6 0.46 1e-6 0.5e-6 0.76 0.1] 10.5e-6 1e-6] \
         [leerin::ringamp::square_law 210e-6 0.46 1e-6 0.5e-6 0.40 0.5]
} -result {1 1 0.0}

# 75 / (75 + 107) = 0.4121
test cmodel-2 {share of the sample kept against C_HOLD} -body {
    near [leerin::ringamp::hold_share 107e-15 75e-15] 0.41209 1e-4
} -result 1

# held 66.8 / 2.26 + 100.6 = 130.16 fF, moved 106.8 * 0.41 * 0.985 = 43.13 fF, 130.16 / 173.29
test cmodel-3 {contraction of one power cycle} -body {
    near [leerin::ringamp::contraction 66.8e-15 100.6e-15 106.8e-15 1.26 0.41 0.985] 0.75111 1e-4
} -result 1

# 8 mV halves three times to 1 mV; a hair more needs a fourth cycle
test cmodel-4 {cycles at the edge of the tolerance, in both signs} -body {
    list [leerin::ringamp::cycles 0.5 8e-3 1e-3] [leerin::ringamp::cycles 0.5 8.01e-3 1e-3] \
         [leerin::ringamp::cycles 0.5 -8.01e-3 1e-3] [leerin::ringamp::cycles 0.5 0.9e-3 1e-3]
} -result {3 4 4 0}

test cmodel-5 {a loop that does not contract fails} -body {
    list [catch {leerin::ringamp::cycles 1.0 8e-3 1e-3}] [catch {leerin::ringamp::cycles 0.0 8e-3 1e-3}] \
         [catch {leerin::ringamp::cycles 1.2 8e-3 1e-3}]
} -result {1 1 1}

# B1 = (0.6 + 0.65) / 2 = 0.625, error = -(0.625 - 0.65) = +25 mV; an offset of 10 mV moves B1 by 5 mV
test cmodel-6 {fixed point of the C_SMALL loop, VB1REF on both sides of B1*} -body {
    lassign [leerin::ringamp::fixed_point 0.6 0.65 1.0] b1 error
    lassign [leerin::ringamp::fixed_point 0.7 0.65 1.0] b1_high error_high
    lassign [leerin::ringamp::fixed_point 0.6 0.65 1.0 0.01] b1_offset error_offset
    list [near $b1 0.625 1e-9] [near $error 0.025 1e-9] [near $b1_high 0.675 1e-9] [near $error_high -0.025 1e-9] \
         [near $b1_offset 0.63 1e-9] [near $error_offset 0.02 1e-9]
} -result {1 1 1 1 1 1}

# 0.2 fC over 40 fF = 5 mV; electrons left on B1 pull it below VB1REF
test cmodel-14 {offset of the charge left on B1, both signs} -body {
    set low  [leerin::ringamp::injection_offset -0.2e-15 40e-15]
    set high [leerin::ringamp::injection_offset 0.2e-15 40e-15]
    list [near $low -5e-3 1e-9] [near $high 5e-3 1e-9] \
         [expr {[lindex [leerin::ringamp::fixed_point 0.6 0.6 1.0 $low] 0] < 0.6}] \
         [catch {leerin::ringamp::injection_offset 0.2e-15 0}]
} -result {1 1 1 1}

# 2 fF/um2 * (4.15 + 0.15)^2 um2 = 36.98 fF; the high corner 2.23 * 4.395^2 = 43.0747 fF;
# 5 um wide, 2 fF/um2 * 5.15 um * 3.65 um = 37.595 fF for 3.50 um; 37.7 fF needs
# 3.510 um, 3.55 on the grid
test cmodel-7 {kit MIM capacitance at two corners, and the length for a capacitance} -body {
    list [near [leerin::pdk::mim 4.15e-6 4.15e-6 nominal] 36.98e-15 1e-6] \
         [near [leerin::pdk::mim 4.15e-6 4.15e-6 high] 43.0747e-15 1e-5] \
         [format %.3g [leerin::pdk::mim_length 37.595e-15 5e-6]] \
         [format %.3g [leerin::pdk::mim_length 37.7e-15 5e-6]] \
         [format %.3g [leerin::pdk::mim_length 1e-15 5e-6]]
} -result {1 1 3.5e-06 3.55e-06 2e-06}

# peak 1.2 V * (100 + 60) fF / (50 + 60 + 5) fF = 1.66957 V;
# level (1.2 V * 160 fF + 7 fF * 0.4 V) / (50 + 60 + 12 + 7) fF = 1.51008 V, and back to 60 fF
test cmodel-15 {boost node's peak before sharing, the shared level and the node for a level} -body {
    set level [leerin::ringamp::boost_level 1.2 50e-15 60e-15 12e-15 7e-15 0.4]
    list [near [leerin::ringamp::boost_peak 1.2 50e-15 60e-15 5e-15] 1.669565 1e-6] \
         [near $level 1.510078 1e-6] \
         [near [leerin::ringamp::boost_node 1.2 50e-15 $level 12e-15 7e-15 0.4] 60e-15 1e-6]
} -result {1 1 1}

# The node for a level exists only between the supply and twice it.
test cmodel-16 {a boosted level at or past its bounds fails} -body {
    list [catch {leerin::ringamp::boost_node 1.2 50e-15 1.2 12e-15 7e-15 0.4}] \
         [catch {leerin::ringamp::boost_node 1.2 50e-15 1.201 12e-15 7e-15 0.4}] \
         [catch {leerin::ringamp::boost_node 1.2 50e-15 2.4 12e-15 7e-15 0.4}] \
         [catch {leerin::ringamp::boost_node 1.2 50e-15 2.399 12e-15 7e-15 0.4}]
} -result {1 0 1 0}

# 1.2 V * 0.5 fF / 12 fF = 50 mV
test cmodel-17 {dip of the line as ENB falls} -body {
    near [leerin::ringamp::line_dip 1.2 0.5e-15 12e-15] 0.05 1e-9
} -result 1

# The sized boosters against the equations' pieces at the high MIM corner;
# the precharge pfet, 0.42/0.5 at ss and -40 C (78 uA/V2, 0.604 V), restores
# the node within the 18 ns amplify phase; a limit that no booster up to
# 30 um meets fails.
test cmodel-18 {the sized boosters meet the stress limit at the high MIM corner} -body {
    set booster [dict get [leerin::ringamp::size $defaults] derived booster]
    set choices $leerin::ringamp::choices
    set wiring $leerin::ringamp::wiring
    set side [dict get $booster sideboost]
    set cboost [leerin::pdk::mim $side $side high]
    set node [expr {[leerin::pdk::mim $side [dict get $booster lreservoir] high]
                    + [dict get $choices boost_parasite] + [dict get $wiring boost]}]
    set stress [expr {[leerin::ringamp::boost_peak 1.2 $cboost $node [dict get $booster coupling]] + [dict get $booster dip]}]
    set nominal [expr {[dict get $booster cboost] + [dict get $booster creservoir] + [dict get $wiring boost]}]
    set restore [expr {$nominal / (78e-6 * 0.42 / 0.5 * (1.2 - 0.604))}]
    set after [expr {[dict get $booster level] - ([dict get $booster peak] - 1.2)}]
    set residual [expr {(1.2 - $after) * exp(-18e-9 / $restore)}]
    set tight [dict merge $choices {boost_margin 0.4}]
    set saved $choices
    set leerin::ringamp::choices $tight
    set failed [catch {leerin::ringamp::size $defaults} message]
    set leerin::ringamp::choices $saved
    list [near $stress [dict get $booster stress_high] 1e-9] \
         [expr {$stress <= [dict get $booster limit] + 1e-9}] \
         [near [dict get $booster line_high] [expr {[dict get $booster level_high] + [dict get $booster dip]}] 1e-9] \
         [expr {[dict get $booster line_high] <= [dict get $booster limit]}] \
         [near [dict get $booster residual] $residual 1e-6] \
         $failed [string match "no booster*" $message]
} -result {1 1 1 1 1 1 1}

# table points 346.1 and 138.8 uS at 0.6 and 0.7 V with the gate at 1.6 V; sqrt of their product halfway
test cmodel-8 {switch conductance from the table} -body {
    list [near [leerin::pdk::switch_conductance n 1e-6 0.6 1.6] 346.1e-6 1e-6] \
         [near [leerin::pdk::switch_conductance n 1e-6 0.65 1.6] [expr {sqrt(346.1 * 138.8) * 1e-6}] 1e-6] \
         [near [leerin::pdk::switch_conductance p 0.5e-6 0.8] [expr {25.68e-6 / 2}] 1e-6]
} -result {1 1 1}

test cmodel-9 {a level just outside the conductance table fails} -body {
    list [catch {leerin::pdk::switch_conductance n 1e-6 0.91 1.6}] [catch {leerin::pdk::switch_conductance n 1e-6 0.29 1.6}] \
         [catch {leerin::pdk::switch_conductance n 1e-6 0.6 1.81}] [catch {leerin::pdk::switch_conductance p 1e-6 0.905}]
} -result {1 1 1 1}

# qn = 8.5e-3 * 0.063 um2 * (1.56 - 0.6 - 0.46) = 0.26775 fC, qp = 8.5e-3 * 0.147 um2 * (0.6 - 0.40) = 0.2499 fC;
# at 0.9 V, qp = 0.62475 fC and qn = 0.1071 fC
test cmodel-10 {channel charge of a transmission gate, holes positive} -body {
    list [near [leerin::ringamp::channel_charge 0.42e-6 0.15e-6 0.42e-6 0.35e-6 0.6 1.56] -1.785e-17 1e-3] \
         [near [leerin::ringamp::channel_charge 0.42e-6 0.15e-6 0.42e-6 0.35e-6 0.9 1.56] 5.1765e-16 1e-3]
} -result {1 1}

test cmodel-11 {B1* puts node A on the stage-2 trip, and the lever is near cshare/beta} -body {
    set result [leerin::ringamp::size $defaults]
    set sizes [dict get $result sizes]
    set derived [dict get $result derived]
    set b1star [dict get $derived b1star]
    list [expr {abs([leerin::ringamp::node_a $sizes 1.2 0.6 $b1star] - [leerin::ringamp::trip_stage2 $sizes 1.2]) < 1e-3}] \
         [near [dict get $derived lever] [expr {0.5 / [dict get $derived beta]}] 0.1]
} -result {1 1}

# The tail current through the triode footer equals the pair's at the solved tail voltage.
test cmodel-12 {replica current: scaled stage, trip reference and amplifier} -body {
    set process $leerin::ringamp::process
    set kn [dict get $process kn]
    set vtn [dict get $process vtn]
    set total [leerin::ringamp::replica_current 40e-6 0.25 0.61 0.42e-6 0.15e-6 0.42e-6 1.8e-6 2e-6 0.5e-6 1.2]
    set reference [expr {0.5 * $kn * 0.42 / 0.15 * (0.61 - $vtn)**2}]
    set amplifier [expr {$total - 10e-6 - $reference}]
    set beta [expr {$kn * 0.42 / 1.8}]
    set tail [expr {(1.2 - $vtn) - sqrt((1.2 - $vtn)**2 - 2.0 * $amplifier / $beta)}]
    set pair [expr {$kn * 2.0 / 0.5 * (0.61 - $tail - $vtn)**2}]
    list [expr {$amplifier > 0}] [near $pair $amplifier 1e-3]
} -result {1 1}

test cmodel-13 {the sizing meets its contraction, time constant and boost targets} -body {
    set derived [dict get [leerin::ringamp::size $defaults] derived]
    list [expr {abs([dict get $derived contraction] - 0.75) < 0.02}] \
         [expr {[dict get $derived tau_switch] <= 4e-9}] \
         [expr {abs([dict get $derived gate_line] - [dict get $leerin::ringamp::choices boost_target]) < 0.01}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Limits of the sizing
# ----------------------------------------------------------------------------

# Each lifted line leaks through 0.42 um of driver nfet and of precharge
# pfet: 0.42 * (0.457 + 8.13) nA = 3.607 nA. Over the 22 ns power-down
# phase it loses I t / C, C being the booster MIM, the reservoir, the boost
# node's wiring and the line with its wiring, 2 * 8.5 fF/um2 * 0.42 um *
# 0.15 um plus 1.65 fF of devices; 50 mV is lost at fs = 0.55 I / (C 50 mV).
test limits-1 {droop of a lifted line and the least sample rate against a hand calculation} -body {
    set result [leerin::ringamp::size $defaults]
    set booster [dict get $result derived booster]
    set wiring $leerin::ringamp::wiring
    set line [expr {2 * 8.5e-3 * 0.42e-6 * 0.15e-6 + 1.65e-15 + [dict get $wiring gate]}]
    set node [expr {[dict get $booster cboost] + [dict get $booster creservoir] + [dict get $wiring boost] + $line}]
    set current [expr {0.42 * (0.457 + 8.13) * 1e-9}]
    set least [expr {0.55 * $current / ($node * 0.05)}]
    set found [leerin::ringamp::size [dict replace $defaults fs [expr {$least * 1.01}]]]
    list [near [dict get $result derived droop] [expr {$current * 22e-9 / $node}] 1e-6] \
         [dict exists $found sizes] \
         [catch {leerin::ringamp::size [dict replace $defaults fs [expr {$least * 0.99}]]} message] \
         [string match "a boosted gate line loses*" $message]
} -result {1 1 1 1}

# The stored leakage against a fresh run of the same devices at ff 85 C.
test limits-2 {boosted-line leakage per um against ngspice} -body {
    set log [leerin::spice::run [file join $root tests cases boost_leak.spice] ff_hot \
                 [file join [temporaryDirectory] boost_leak]]
    set figures [leerin::spice::figures $log]
    set stored $leerin::ringamp::boost_leak
    list [near [dict get $stored nfet] [expr {[dict get $figures nfet_na_per_um] * 1e-9}] 0.05] \
         [near [dict get $stored pfet] [expr {[dict get $figures pfet_na_per_um] * 1e-9}] 0.05]
} -cleanup {
    file delete -force [file join [temporaryDirectory] boost_leak]
} -result {1 1}

# The next stage connects 3 ns into amplify: 0.45 / 3 ns = 150 MHz.
test limits-3 {the amplify phase must outlast the next stage's connection at 3 ns} -body {
    lmap rate {149e6 151e6} {
        catch {leerin::ringamp::size [dict replace $defaults fs $rate]} message
        string match "the amplify phase of * leaves no time*" $message
    }
} -result {0 1}

test limits-4 {below the least Cs no input pair meets the offset target} -body {
    list [catch {leerin::ringamp::size [dict replace $defaults cs 100e-15]} message info] \
         [dict get $info -errorcode] [string range $message 0 43] \
         [dict exists [leerin::ringamp::size [dict replace $defaults cs 140e-15]] sizes]
} -result {1 {LEERIN SIZING} {no input pair meets the 8.5 mV offset target} 1}

cleanupTests
