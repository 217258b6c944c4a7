# ============================================================================
# equations.tcl  Design equations of the ringamp
# ============================================================================

namespace eval leerin::ringamp {

    # ------------------------------------------------------------------------
    # Process fit, sky130A tt 27 C, square law in saturation
    # ------------------------------------------------------------------------
    # k and Vt from two-point fits of single devices in ngspice 45
    # (nfet_01v8_lvt 5/0.5, pfet_01v8_lvt 5/0.5, nfet_03v3_nvt 5/0.9).
    variable process {
        kn        210e-6
        kp        59e-6
        knative   155e-6
        slope     1.4
        thermal   0.02587
        vtn       0.46
        vtp       0.40
        vtnative  -0.12
        cox       8.5e-3
        boltzmann 1.380649e-23
        kelvin    300.15
    }

    # Pelgrom constant of an inverter's trip point, V.m. Fitted to the three
    # 40-seed inverter-pair runs of review finding R7:
    # 1/0.15 with 2/0.35 gave 51 mV, 2/0.3 with 4/0.35 gave 20 mV and
    # 4/0.5 with 8/0.5 gave 11.4 mV (3 sigma of the pair difference). The two
    # larger pairs give 6.7 and 6.6 mV.um; the shortest pair is left out.
    variable pelgrom 6.6e-9

    # ------------------------------------------------------------------------
    # Process fit, sky130A ss -40 C
    # ------------------------------------------------------------------------
    # Two-point fits of single 5/0.5 lvt devices in ngspice 45 at |VGS| of
    # 0.8 and 1.2 V, |VDS| 1.2 V; tests/cases/process_fit.spice reruns them.
    variable process_cold {
        kn        259e-6
        kp        78e-6
        vtn       0.534
        vtp       0.604
        kelvin    233.15
    }

    # ------------------------------------------------------------------------
    # Wiring per node, fitted to the compact layout's C-only extraction
    # ------------------------------------------------------------------------
    # The boost class and the lines' coupling to the clock that falls as they
    # boost, less that to the rising one, come from the extraction of the
    # layout with the booster reservoirs, commit d68ec68.
    variable wiring {
        a       17.7e-15
        stage2  4.8e-15
        output  14.4e-15
        gate    8.0e-15
        boost   19.6e-15
        clock   0.48e-15
    }

    # ------------------------------------------------------------------------
    # Leakage off a boosted gate line, ff 85 C, A per um of width
    # ------------------------------------------------------------------------
    # The driver nfet at L 0.15 um with the line's 1.5 V across it and the
    # precharge pfet at L 0.5 um with 0.3 V across it and its gate on its
    # source, each with the layout's drain area
    # (tests/cases/boost_leak.spice reruns them). The n-well's junction to
    # the substrate is left out.
    variable boost_leak {
        nfet 0.457e-9
        pfet 8.13e-9
    }

    # ------------------------------------------------------------------------
    # Block and design choices
    # ------------------------------------------------------------------------
    variable choices {
        amplify_share   0.45
        kick_delay      3e-9
        next_stage      200e-15
        tap             5e-15
        node_parasite   5e-15
        swing_share     0.3333333
        offset_target   8.5e-3
        cm_share        0.5
        diode_ratio     4.5
        stage2_fanout   6.0
        output_share    0.5
        deadzone_share  0.05
        a_step          0.1
        settle_error    1e-3
        drain_width     0.4e-9
        gain_stage2     5.0
        footer_drop     0.02
        feedback_share  0.25
        contraction     0.75
        hold_ratio      0.7
        gate_share      0.6667
        boost_parasite  0.0
        gate_parasite   1.65e-15
        boost_target    1.5
        oxide_rating    1.8
        boost_margin    0.1
        droop_limit     0.05
        current_limit   200e-6
        replica_scale   0.25
        replica_footer  0.75
        trip_pfet       1.1
        w_ota_input     2.0e-6
        l_ota_input     0.5e-6
        w_ota_load      2.0e-6
        l_tail          1.8e-6
        l_driver_n      0.15e-6
        l_precharge     0.5e-6
        w_driver_p      0.84e-6
        tau_limit       4e-9
        w_sample_n      2.0e-6
        mim_density     2.0e-3
        mim_perimeter   0.38e-9
        overlap_n       0.26e-9
        overlap_p       0.10e-9
        l_input         0.5e-6
        l_diode_n       0.45e-6
        l_diode_p       0.75e-6
        l_stage2_n      0.15e-6
        l_stage2_p      0.35e-6
        l_out_n         0.3e-6
        l_out_p         0.5e-6
        l_resistor_n    0.9e-6
        w_resistor_n    1.26e-6
        l_resistor_p    0.35e-6
        w_resistor_p    3.0e-6
        vbn             0.9
        vbp             0.5
        l_cm            0.5e-6
        w_cm            1.0e-6
        l_switch_n      0.15e-6
        l_switch_p      0.35e-6
        l_standoff      1.0e-6
        w_min           0.42e-6
        grid            0.01e-6
    }
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc leerin::ringamp::snap {width} {
    variable choices
    set grid [dict get $choices grid]
    set minimum [dict get $choices w_min]
    return [expr {max($minimum, ceil($width / $grid - 1e-6) * $grid)}]
}

proc leerin::ringamp::mim_side {capacitance} {
    variable choices
    set density   [dict get $choices mim_density]
    set perimeter [dict get $choices mim_perimeter]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter**2 + 4.0 * $density * $capacitance)) / (2.0 * $density)}]
    return [expr {max(2e-6, ceil($side / 0.05e-6 - 1e-6) * 0.05e-6)}]
}

proc leerin::ringamp::mim_value {side} {
    variable choices
    return [expr {[dict get $choices mim_density] * $side**2 + [dict get $choices mim_perimeter] * 4.0 * $side}]
}

# Fingers of at most 4 um each, total width W as in the netlist.
proc leerin::ringamp::fingers {width} {
    return [expr {max(1, int(ceil($width / 4e-6 - 1e-6)))}]
}

# Feedback factor of the flip-around stage.
proc leerin::ringamp::beta {cs cf cx} {
    return [expr {$cf / ($cs + $cf + $cx)}]
}

# Input-referred offset of the stage from a trip-point sigma at node X.
proc leerin::ringamp::input_offset {sigma_x beta} {
    return [expr {sqrt(2.0) * $sigma_x / (2.0 * $beta)}]
}

# Trip point of an inverter of width ratio p over n, square law.
proc leerin::ringamp::trip {vdd ratio} {
    variable process
    dict with process {}
    set root [expr {sqrt($ratio * $kp / $kn)}]
    return [expr {($vtn + $root * ($vdd - $vtp)) / (1.0 + $root)}]
}

# Width ratio p over n that puts the trip point at the common mode.
proc leerin::ringamp::centre_ratio {vdd vcm} {
    variable process
    dict with process {}
    set root [expr {($vcm - $vtn) / ($vdd - $vtp - $vcm)}]
    return [expr {$root**2 * $kn / $kp}]
}

# Width for a saturation current at a gate overdrive.
proc leerin::ringamp::width_for {current k overdrive length} {
    return [snap [expr {2.0 * $current * $length / ($k * $overdrive**2)}]]
}

# Width of a footer whose drop stays under a share of the supply.
proc leerin::ringamp::footer_width {current vdd} {
    variable process
    variable choices
    dict with process {}
    set drop [expr {[dict get $choices footer_drop] * $vdd}]
    set ratio [expr {$current / ($drop * $kn * ($vdd - $vtn))}]
    return [snap [expr {$ratio * 0.15e-6}]]
}

# Sampled kT/C noise, differential, referred to the input.
proc leerin::ringamp::ktc_noise {cs cf} {
    variable process
    dict with process {}
    return [expr {sqrt(2.0 * $boltzmann * $kelvin / ($cs + $cf))}]
}


# ----------------------------------------------------------------------------
# Common-mode path
# ----------------------------------------------------------------------------

# Drain current, square law with a sharp pinch-off; pfet voltages as magnitudes.
proc leerin::ringamp::square_law {k vt width length vgs vds} {
    set overdrive [expr {$vgs - $vt}]
    if {$overdrive <= 0} {
        return 0.0
    }
    set beta [expr {$k * $width / $length}]
    if {$vds >= $overdrive} {
        return [expr {0.5 * $beta * $overdrive**2}]
    }
    return [expr {$beta * ($overdrive - 0.5 * $vds) * $vds}]
}

# Node A of one first-stage half, input X and bias B1, by bisection.
proc leerin::ringamp::node_a {sizes vdd x b1} {
    variable process
    dict with process {}
    dict with sizes {}
    set pull [list [list $w1p $l1 $x] [list $w1pc $l1 $b1]]
    set push [list [list $w1n $l1 $x] [list $w1nc $l1 $b1]]
    set low 0.0
    set high $vdd
    while {$high - $low > 1e-11} {
        set a [expr {($low + $high) / 2.0}]
        set up [square_law $kp $vtp $wdp $ldp [expr {$vdd - $a}] [expr {$vdd - $a}]]
        foreach device $pull {
            lassign $device w l g
            set up [expr {$up + [square_law $kp $vtp $w $l [expr {$vdd - $g}] [expr {$vdd - $a}]]}]
        }
        set down [square_law $kn $vtn $wdn $ldn $a $a]
        foreach device $push {
            lassign $device w l g
            set down [expr {$down + [square_law $kn $vtn $w $l $g $a]}]
        }
        if {$up > $down} {
            set low $a
        } else {
            set high $a
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Stage-2 trip: the A at which M2P and M2N carry equal currents, at tt or
# with another corner's fit.
proc leerin::ringamp::trip_stage2 {sizes vdd {fit {}}} {
    variable process
    dict with process {}
    dict with fit {}
    dict with sizes {}
    set ratio [expr {($kp * $w2p / $l2p) / ($kn * $w2n / $l2n)}]
    set root [expr {sqrt($ratio)}]
    return [expr {($vtn + $root * ($vdd - $vtp)) / (1.0 + $root)}]
}

# B1 that puts node A on the stage-2 trip with X at VCM (B1*).
proc leerin::ringamp::b1_balance {sizes vdd x} {
    set target [trip_stage2 $sizes $vdd]
    set low 0.0
    set high $vdd
    while {$high - $low > 1e-9} {
        set b1 [expr {($low + $high) / 2.0}]
        if {[node_a $sizes $vdd $x $b1] > $target} {
            set low $b1
        } else {
            set high $b1
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Lever L = -dVout,cm/dB1: the trip shift that B1 makes, over beta.
proc leerin::ringamp::lever {sizes vdd x b1 beta} {
    set step 1e-3
    set a0 [node_a $sizes $vdd $x $b1]
    set by_b1 [expr {([node_a $sizes $vdd $x [expr {$b1 + $step}]] - $a0) / $step}]
    set by_x  [expr {([node_a $sizes $vdd [expr {$x + $step}] $b1] - $a0) / $step}]
    return [expr {($by_b1 / $by_x) / $beta}]
}

# Share of C_SMALL's charge that survives the sleep sharing with C_HOLD.
proc leerin::ringamp::hold_share {csmall_total chold} {
    return [expr {$chold / ($chold + $csmall_total)}]
}

# Contraction of the common-mode error in one power cycle.
proc leerin::ringamp::contraction {cgate cfb_total csmall_total lever share settled} {
    set held [expr {$cgate / (1.0 + $lever) + $cfb_total}]
    set moved [expr {$csmall_total * $share * $settled}]
    return [expr {$held / ($held + $moved)}]
}

# Power cycles until an error shrinks below a tolerance.
proc leerin::ringamp::cycles {contraction error tolerance} {
    if {$contraction <= 0 || $contraction >= 1} {
        return -code error -errorcode {LEERIN SIZING} "contraction [format %.3g $contraction] per cycle does not converge"
    }
    if {abs($error) <= $tolerance} {
        return 0
    }
    return [expr {int(ceil(log(abs($error) / $tolerance) / log(1.0 / $contraction) - 1e-9))}]
}

# Offset of B1 minus the output that a charge left on B1 each cycle holds:
# C_SMALL must carry the same charge back, so the offset has its sign.
proc leerin::ringamp::injection_offset {charge moving} {
    if {$moving <= 0} {
        return -code error -errorcode {LEERIN SIZING} "no C_SMALL moves charge"
    }
    return [expr {$charge / $moving}]
}

# Fixed point of the C_SMALL loop: B1 and the output common-mode error.
proc leerin::ringamp::fixed_point {vb1ref b1star lever {offset 0.0}} {
    set b1 [expr {($vb1ref + $lever * $b1star + $offset) / (1.0 + $lever)}]
    set error [expr {-$lever * ($b1 - $b1star)}]
    return [list $b1 $error]
}

# Boost node at the end of the boosting edge, before the slow driver lets
# the line share it. The rising clock lifts the node through the booster
# capacitor while the falling one pulls on it through the driver's
# gate-source capacitance.
proc leerin::ringamp::boost_peak {vdd cboost node coupling} {
    return [expr {$vdd * (2.0 * $cboost + $node) / ($cboost + $node + $coupling)}]
}

# Boosted gate level after the boost node shares with the gate line; the
# driver's channel, gate at ground, holds its charge above the threshold.
proc leerin::ringamp::boost_level {vdd cboost node gate channel vt} {
    return [expr {($vdd * (2.0 * $cboost + $node) + $channel * $vt) / ($cboost + $node + $gate + $channel)}]
}

# Boost-node capacitance besides the booster capacitor for a gate level.
proc leerin::ringamp::boost_node {vdd cboost target gate channel vt} {
    if {$target <= $vdd || $target >= 2.0 * $vdd} {
        return -code error -errorcode {LEERIN SIZING} "a boosted level of $target V must lie between the supply and twice it"
    }
    return [expr {(2.0 * $vdd * $cboost + $channel * $vt - $target * ($cboost + $gate + $channel)) / ($target - $vdd)}]
}

# Dip of the line below ground as the falling clock reaches it through the
# pull-down's gate, the overlaps and wiring, while the pull-down lets go.
proc leerin::ringamp::line_dip {vdd coupling gate} {
    return [expr {$vdd * $coupling / $gate}]
}

# Leakage off one lifted gate line at ff and 85 C: its driver nfet and its
# precharge pfet.
proc leerin::ringamp::line_leakage {wn wp} {
    variable boost_leak
    return [expr {[dict get $boost_leak nfet] * $wn / 1e-6 + [dict get $boost_leak pfet] * $wp / 1e-6}]
}

# Transmission gate on-resistance at ss and -40 C, nfet gate boosted.
proc leerin::ringamp::switch_resistance {wn wp node gate} {
    set conductance [expr {[leerin::pdk::switch_conductance n $wn $node $gate]
                           + [leerin::pdk::switch_conductance p $wp $node]}]
    return [expr {1.0 / $conductance}]
}

# Replica current: the scaled first stage, the trip reference at its trip
# and the amplifier, whose tail in triode sits below the input pair.
proc leerin::ringamp::replica_current {i1 scale trip wtn ltn wtail ltail winput linput vdd} {
    variable process
    dict with process {}
    set reference [expr {0.5 * $kn * $wtn / $ltn * ($trip - $vtn)**2}]
    set low 0.0
    set high [expr {$trip - $vtn}]
    for {set step 0} {$step < 60} {incr step} {
        set tail [expr {($low + $high) / 2.0}]
        set through [expr {$kn * $wtail / $ltail * ($vdd - $vtn - 0.5 * $tail) * $tail}]
        set pair [expr {$kn * $winput / $linput * max(0.0, $trip - $tail - $vtn)**2}]
        if {$through < $pair} {
            set low $tail
        } else {
            set high $tail
        }
    }
    set amplifier [expr {$kn * $wtail / $ltail * ($vdd - $vtn - 0.5 * $tail) * $tail}]
    return [expr {$scale * $i1 + $reference + $amplifier}]
}

# Channel charge of a switch at a node level, tt square law; holes count positive.
proc leerin::ringamp::channel_charge {wn ln wp lp node gate} {
    variable process
    dict with process {}
    set qn [expr {$cox * $wn * $ln * max(0.0, $gate - $node - $vtn)}]
    set qp [expr {$cox * $wp * $lp * max(0.0, $node - $vtp)}]
    return [expr {$qp - $qn}]
}

# ----------------------------------------------------------------------------
# Speed at a corner
# ----------------------------------------------------------------------------

# Device capacitance on a node: gates in saturation and drain junctions.
proc leerin::ringamp::device_load {gates drains} {
    variable process
    variable choices
    set total 0.0
    foreach gate $gates {
        lassign $gate width length
        set total [expr {$total + 2.0 / 3.0 * [dict get $process cox] * $width * $length}]
    }
    foreach width $drains {
        set total [expr {$total + [dict get $choices drain_width] * $width}]
    }
    return $total
}

# Device and wiring capacitance of nodes A, BP (BN alike) and the output.
proc leerin::ringamp::node_loads {sizes} {
    variable wiring
    dict with sizes {}
    set a [device_load [list [list $w2p $l2p] [list $w2n $l2n] [list $wdp $ldp] [list $wdn $ldn]] \
               [list $w1p $w1n $w1pc $w1nc $wdp $wdn]]
    set b [device_load [list [list $w3p $l3p] [list $wrn $lrn]] [list $w2p $wrp $wrn]]
    return [dict create \
        a      [dict create device $a wiring [dict get $wiring a]] \
        stage2 [dict create device $b wiring [dict get $wiring stage2]] \
        output [dict create device [device_load {} [list $w3p $w3n]] wiring [dict get $wiring output]]]
}

# Transconductance of a device at a gate overdrive, square law, held at the
# overdrive of moderate inversion near the threshold.
proc leerin::ringamp::transconductance {k width length overdrive kelvin} {
    variable process
    set thermal [expr {[dict get $process boltzmann] * $kelvin / 1.602176634e-19}]
    set floor [expr {2.0 * [dict get $process slope] * $thermal}]
    return [expr {$k * $width / $length * max($overdrive, $floor)}]
}

# Slew, stage delays and settling to 1 mV with one corner's square-law fit.
# Stage 2 is driven by a step of a_step at node A from its own trip point,
# which at ss and -40 C leaves it near threshold. The output first moves
# before the next stage connects; that stage's kick is then slewed back
# until the output error enters the chain's linear range, and the rest
# decays at the closed loop's slowest rate.
proc leerin::ringamp::speed {sizes fit vdd loads cload swing beta gain1} {
    variable process
    variable choices
    set fit [dict merge $process $fit]
    dict with sizes {}
    set kn  [dict get $fit kn]
    set kp  [dict get $fit kp]
    set vtn [dict get $fit vtn]
    set vtp [dict get $fit vtp]
    set kelvin [dict get $fit kelvin]
    set step [dict get $choices a_step]
    set gain2 [dict get $choices gain_stage2]

    # output slew at full gate drive
    set islew [expr {min([square_law $kn $vtn $w3n $l3n $vdd $vdd], [square_law $kp $vtp $w3p $l3p $vdd $vdd])}]
    set tslew [expr {$cload * $swing / $islew}]

    # stage 2 from its trip point
    set trip2 [trip_stage2 $sizes $vdd $fit]
    set drive [expr {min([square_law $kn $vtn $w2n $l2n [expr {$trip2 + $step}] $vdd], \
                         [square_law $kp $vtp $w2p $l2p [expr {$vdd - $trip2 + $step}] $vdd])}]
    set cb    [expr {[dict get $loads stage2 device] + [dict get $loads stage2 wiring]}]
    set delay2 [expr {$cb * $vdd / 2.0 / $drive}]

    # stage 1 moves A by the step
    set i1    [expr {[square_law $kn $vtn $w1n $l1 [expr {$vdd / 2.0}] $vdd] + [square_law $kn $vtn $wdn $ldn $trip2 $trip2]}]
    set ca    [expr {[dict get $loads a device] + [dict get $loads a wiring]}]
    set delay1 [expr {$ca * $step / $i1}]

    # output pole on the quiet output current, in weak inversion
    set thermal [expr {[dict get $fit boltzmann] * $kelvin / 1.602176634e-19}]
    set gm3   [expr {2.0 * [dict get $choices deadzone_share] * $islew / ([dict get $fit slope] * $thermal)}]
    set tau   [expr {$cload / ($beta * $gain1 * $gain2 * $gm3)}]

    # kick of the next stage, which holds the far end of the swing; the
    # output device stays at full drive until the chain's gain turns the
    # output error into less than half the supply at BP and BN
    set kick  [expr {$swing * [dict get $choices next_stage] / $cload}]
    set linear [expr {$vdd / (2.0 * $beta * $gain1 * $gain2)}]
    set irecover [expr {min([square_law $kn $vtn $w3n $l3n $vdd [expr {$vdd / 2.0}]], \
                            [square_law $kp $vtp $w3p $l3p $vdd [expr {$vdd / 2.0}]])}]
    set trecover [expr {$cload * max(0.0, $kick - $linear) / $irecover}]

    # node A on its diode loads, BP and BN on stage 2's output conductance
    set diode [expr {[transconductance $kn $wdn $ldn [expr {$trip2 - $vtn}] $kelvin]
                     + [transconductance $kp $wdp $ldp [expr {$vdd - $trip2 - $vtp}] $kelvin]}]
    set gm2   [expr {([transconductance $kn $w2n $l2n [expr {$trip2 - $vtn}] $kelvin]
                      + [transconductance $kp $w2p $l2p [expr {$vdd - $trip2 - $vtp}] $kelvin]) / 2.0}]
    set taua  [expr {$ca / $diode}]
    set taub  [expr {$cb * $gain2 / $gm2}]

    # slowest closed-loop rate of the output pole against A and B lumped;
    # below four times the output's unity-gain rate the loop rings and
    # decays at half the inner pole, whatever the output current
    set inner [expr {1.0 / ($taua + $taub)}]
    set outer [expr {1.0 / $tau}]
    if {$inner > 4.0 * $outer} {
        set rate [expr {$inner / 2.0 * (1.0 - sqrt(1.0 - 4.0 * $outer / $inner))}]
    } else {
        set rate [expr {$inner / 2.0}]
    }

    # 1 mV on the differential output is half of it on each side; the
    # first move ends before the kick unless the output is very weak
    set tolerance [expr {[dict get $choices settle_error] / 2.0}]
    set tlinear [expr {log(max(1.0, $linear / $tolerance)) / $rate}]
    set before [expr {$cload - [dict get $choices next_stage]}]
    set first [expr {max([dict get $choices kick_delay], $before * $swing / 2.0 / $islew + $delay1 + $delay2)}]
    set settle [expr {$first + $trecover + $tlinear}]
    return [dict create islew $islew slew [expr {$islew / $cload}] tslew $tslew \
                delay1 $delay1 delay2 $delay2 tau $tau kick $kick linear $linear \
                irecover $irecover trecover $trecover taua $taua taub $taub rate $rate \
                tlinear $tlinear first $first settle $settle]
}

# ----------------------------------------------------------------------------
# Gate boosters
# ----------------------------------------------------------------------------

# Largest voltage on a boosted device at the high MIM corner for a booster
# side, with the reservoir of that width that puts the nominal level on its
# target.
proc leerin::ringamp::booster_stress {side loads} {
    variable choices
    dict with loads {}
    dict with choices {}
    set cboost [leerin::pdk::mim $side $side nominal]
    set reservoir [expr {[boost_node $vdd $cboost $target $line $channel $vt] - $parasite}]
    if {$reservoir <= 0} {
        return Inf
    }
    set kit [leerin::pdk::mim_corner nominal]
    dict with kit {}
    set length [expr {$reservoir / $area / ($side + $grow) - $grow}]
    set node [expr {[leerin::pdk::mim $side $length high] + $parasite}]
    return [expr {[boost_peak $vdd [leerin::pdk::mim $side $side high] $node $coupling] + $dip}]
}

# Booster and reservoir capacitors of one gate line. The booster sets the
# line's level with wiring at the kit's nominal MIM; the reservoir on the
# boost node keeps the node's peak before sharing, with the line's dip
# below ground, within the margin at the high MIM corner. The driver, L of
# 1 um for the sleep rule, shares too slowly to follow the 0.1 ns edge, and
# a wider one lowers peak and level alike by its channel charge.
proc leerin::ringamp::booster {vdd period amplify} {
    variable process
    variable process_cold
    variable wiring
    variable choices
    set cox [dict get $process cox]
    set vtp [dict get $process vtp]
    dict with choices {}

    # loads of the boost node and the line
    set line     [expr {2.0 * $cox * $w_min * $l_switch_n + $gate_parasite}]
    set wired_line [expr {$line + [dict get $wiring gate]}]
    set wired_parasite [expr {$boost_parasite + [dict get $wiring boost]}]
    set coupling [expr {2.0 / 3.0 * $cox * $w_driver_p * $l_standoff}]
    set channel  [expr {$cox * $w_driver_p * $l_standoff}]
    set clock_line [expr {0.5 * $cox * $w_min * $l_driver_n + $overlap_n * $w_min + $overlap_p * $w_driver_p}]
    set limit    [expr {$oxide_rating - $boost_margin}]
    set dip      [line_dip $vdd [expr {$clock_line + [dict get $wiring clock]}] $wired_line]

    # smallest booster whose level curve meets the stress limit
    set loads [dict create vdd $vdd target $boost_target line $wired_line channel $channel vt $vtp \
                   coupling $coupling parasite $wired_parasite dip $dip]
    set low  2e-6
    set high 30e-6
    if {[booster_stress $high $loads] > $limit} {
        return -code error -errorcode {LEERIN SIZING} "no booster of up to 30 um keeps the boosted devices within [format %.2f $limit] V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set side [expr {($low + $high) / 2.0}]
        if {[booster_stress $side $loads] > $limit} {
            set low $side
        } else {
            set high $side
        }
    }
    set sideboost [expr {ceil($high / 0.05e-6 - 1e-6) * 0.05e-6}]
    set cboost [leerin::pdk::mim $sideboost $sideboost nominal]
    set reservoir [expr {[boost_node $vdd $cboost $boost_target $wired_line $channel $vtp] - $wired_parasite}]
    set lreservoir [leerin::pdk::mim_length [expr {max($reservoir, 0.0)}] $sideboost]

    # levels and peaks at the nominal and high MIM
    set creservoir [leerin::pdk::mim $sideboost $lreservoir nominal]
    set node  [expr {$creservoir + $boost_parasite}]
    set wired_node [expr {$creservoir + $wired_parasite}]
    set cboost_high [leerin::pdk::mim $sideboost $sideboost high]
    set node_high [expr {[leerin::pdk::mim $sideboost $lreservoir high] + $wired_parasite}]
    set level [boost_level $vdd $cboost $wired_node $wired_line $channel $vtp]
    set peak  [boost_peak $vdd $cboost $wired_node $coupling]
    set level_high [boost_level $vdd $cboost_high $node_high $wired_line $channel $vtp]
    set stress_high [expr {[boost_peak $vdd $cboost_high $node_high $coupling] + $dip}]
    set bare  [boost_level $vdd $cboost $node $line $channel $vtp]
    set bare_high [expr {[boost_peak $vdd $cboost_high [expr {$node_high - [dict get $wiring boost]}] $coupling]
                         + [line_dip $vdd $clock_line $line]}]
    # The clock that fell as the line boosted rises at the end of its phase
    # and kicks the line up as far as it pulled it down.
    set line_high [expr {$level_high + $dip}]
    if {$stress_high > $limit + 1e-9 || $line_high > $limit} {
        return -code error -errorcode {LEERIN SIZING} "the boosters leave [format %.3f [expr {max($stress_high, $line_high)}]] V on a boosted device, over [format %.2f $limit] V"
    }

    # precharge restores the boost node within the shorter phase at ss, -40 C
    set after   [expr {$level - ($peak - $vdd)}]
    set restore [expr {($cboost + $wired_node) / ([dict get $process_cold kp] * $w_min / $l_precharge
                                                  * ($vdd - [dict get $process_cold vtp]))}]
    set phase   [expr {min($amplify, $period - $amplify)}]
    set residual [expr {max(0.0, $vdd - $after) * exp(-$phase / $restore)}]

    return [dict create sideboost $sideboost lreservoir $lreservoir \
        cboost $cboost creservoir $creservoir level $level bare $bare peak $peak \
        level_high $level_high line_high $line_high stress_high $stress_high bare_high $bare_high \
        dip $dip limit $limit \
        coupling $coupling channel $channel line $wired_line restore $restore residual $residual]
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

proc leerin::ringamp::size {options} {
    variable process
    variable process_cold
    variable wiring
    variable choices
    variable pelgrom
    dict with process {}
    set cs  [dict get $options cs]
    set fs  [dict get $options fs]
    set vdd [dict get $options vdd]
    set cf  $cs
    set vcm [expr {$vdd / 2.0}]

    # timing
    set period  [expr {1.0 / $fs}]
    set amplify [expr {[dict get $choices amplify_share] * $period}]
    set window  [expr {$amplify - [dict get $choices kick_delay]}]
    if {$window <= 0} {
        return -code error -errorcode {LEERIN SIZING} "the amplify phase of [leerin::units::format $amplify s] leaves no time after the next stage connects [leerin::units::format [dict get $choices kick_delay] s] into it"
    }

    # input stage from the offset target
    set l1      [dict get $options l_input]
    set sigma_in [expr {[dict get $choices offset_target] / 3.0}]
    set cshare  [dict get $choices cm_share]
    set ratio   [centre_ratio $vdd $vcm]
    # Stop once the snapped widths repeat. Below the least Cs the pair's own
    # gate capacitance lowers beta faster than its area lowers the offset,
    # and the widths grow without end.
    set beta    0.4
    set seen    {}
    for {set pass 0} {$pass < 500} {incr pass} {
        set sigma_x [expr {$sigma_in * 2.0 * $beta / sqrt(2.0)}]
        set area    [expr {($pelgrom / $sigma_x)**2}]
        set a_input [expr {$area / (1.0 + $cshare)}]
        set w1n     [snap [expr {$a_input / ($l1 * (1.0 + $ratio))}]]
        set w1p     [snap [expr {$w1n * $ratio}]]
        set cin     [expr {$cox * ($w1n + $w1p) * $l1}]
        set cx      [expr {$cin + [dict get $choices tap] + [dict get $choices node_parasite]}]
        set beta    [beta $cs $cf $cx]
        if {$w1n in [lrange $seen end-1 end] || $w1p > 1e-3} {
            break
        }
        lappend seen $w1n
    }
    if {$w1p > 1e-3 || $w1n ni [lrange $seen end-1 end]} {
        return -code error -errorcode {LEERIN SIZING} "no input pair meets the [format %.1f [expr {1e3 * [dict get $choices offset_target]}]] mV offset target: its gate capacitance lowers beta faster than its area lowers the offset"
    }
    set area_a  [expr {($w1n + $w1p) * $l1 * (1.0 + $cshare)}]
    set sigma_a [expr {$pelgrom / sqrt($area_a)}]
    set offset  [input_offset $sigma_a $beta]
    set w1pc    [snap [expr {$cshare * $w1p}]]
    set w1nc    [snap [expr {$cshare * $w1n}]]

    # diode loads hold the stage-1 gain low
    set diode   [dict get $choices diode_ratio]
    set ldn     [dict get $choices l_diode_n]
    set ldp     [dict get $choices l_diode_p]
    set wdn     [snap [expr {$w1n / $l1 / $diode * $ldn}]]
    set wdp     [snap [expr {$w1p / $l1 / $diode * $ldp}]]
    set gain1   [expr {1.0 + sqrt($diode) }]

    # output stage from the slew current at full gate drive
    set cload   [expr {[dict get $choices next_stage] + (1.0 - $beta) * $cf + [dict get $wiring output]}]
    set swing   [expr {[dict get $choices swing_share] * $vdd}]
    set tslew   [expr {$window / 5.0}]
    set islew   [expr {$cload * $swing / $tslew}]
    set l3n     [dict get $options l_out_n]
    set l3p     [dict get $options l_out_p]
    set share   [dict get $choices output_share]
    set w3n     [width_for $islew $kn [expr {$vdd - $vtn}] $l3n]
    set w3p     [snap [expr {$share * [width_for $islew $kp [expr {$vdd - $vtp}] $l3p]}]]
    if {[dict exists $options w_out_n]} { set w3n [dict get $options w_out_n] }
    if {[dict exists $options w_out_p]} { set w3p [dict get $options w_out_p] }

    # second stage drives the output gates
    # Size M2P for the pfet of the full slew current. The output pfet keeps
    # only output_share of it: at ss and -40 C a full one overshoots before
    # stage 2 can turn it off.
    set fanout  [dict get $choices stage2_fanout]
    set l2n     [dict get $choices l_stage2_n]
    set l2p     [dict get $choices l_stage2_p]
    set w2n     [snap [expr {$fanout * $w3n / $l3n * $l2n}]]
    set w2p     [snap [expr {$fanout * $w3p / $share / $l3p * $l2p}]]

    # dead-zone resistor, native branch in the sleep path
    # Size for the least resistance, VBN at VDD, which the DACs can near.
    # The benches run at the bias of the choices until the DACs set it: the
    # centre of tt's window after extraction, which lies in ff_cold's too.
    set lrn     [dict get $options l_resistor_n]
    set wrn     [dict get $options w_resistor_n]
    set lrp     [dict get $choices l_resistor_p]
    set wrp     [dict get $choices w_resistor_p]
    set gate_bn $vtn
    set rnative [expr {1.0 / ($knative * $wrn / $lrn * ($vdd - $gate_bn - $vtnative))}]
    set deadzone [expr {$vdd - $vtn - $vtp}]
    set i2      [expr {$deadzone / $rnative}]

    # stage-1 current at the trip point, inputs and common-mode devices
    set trip1   [trip $vdd $ratio]
    set i1      [expr {0.5 * $kn * $w1n / $l1 * ($trip1 - $vtn)**2 * (1.0 + $cshare)}]

    # footers
    set wt      [footer_width [expr {4.0 * $i1}] $vdd]
    set wf2     [footer_width [expr {2.0 * $i2}] $vdd]
    set wf3     [footer_width [expr {3.0 * $islew}] $vdd]
    set wcm     [dict get $choices w_cm]
    set lcm     [dict get $choices l_cm]
    set wf1     [snap [expr {4.0 * $wcm / $lcm * 0.15e-6}]]

    # fast common-mode loop
    set sidefb  [mim_side [expr {[dict get $choices feedback_share] * $cs}]]
    set cfb     [mim_value $sidefb]

    # B1* and the lever, square law at tt
    set stage   [dict create w1n $w1n w1p $w1p l1 $l1 w1nc $w1nc w1pc $w1pc \
                     wdn $wdn ldn $ldn wdp $wdp ldp $ldp w2n $w2n l2n $l2n w2p $w2p l2p $l2p]
    set b1star  [b1_balance $stage $vdd $vcm]
    set lever   [lever $stage $vdd $vcm $b1star $beta]

    # C_SMALL and C_HOLD for the contraction target
    set ratio_h [dict get $choices hold_ratio]
    set cgate   [expr {2.0 * [dict get $choices gate_share] * $cox * ($w1pc + $w1nc) * $l1}]
    set held    [expr {$cgate / (1.0 + $lever) + 2.0 * $cfb}]
    set share0  [expr {$ratio_h / (1.0 + $ratio_h)}]
    set moved   [expr {$held * (1.0 / [dict get $choices contraction] - 1.0) / $share0}]
    set sidesm  [mim_side [expr {$moved / 2.0}]]
    set csmall  [mim_value $sidesm]
    set sidehold [mim_side [expr {$ratio_h * 2.0 * $csmall}]]
    set chold   [mim_value $sidehold]
    set share   [hold_share [expr {2.0 * $csmall}] $chold]

    # gate boosters, one size for both gate lines
    set wm      [dict get $choices w_min]
    set lsn     [dict get $choices l_switch_n]
    set lsp     [dict get $choices l_switch_p]
    set booster [booster $vdd $period $amplify]
    set gate_line [dict get $booster level]
    set gate_bare [dict get $booster bare]
    set sideboost [dict get $booster sideboost]
    set lreservoir [dict get $booster lreservoir]
    set cboost  [dict get $booster cboost]

    # a lifted line and its boost node hold their charge through the longer
    # phase, leaking through the driver nfet and the precharge pfet
    set held_for [expr {max($amplify, $period - $amplify)}]
    set lifted  [expr {$cboost + [dict get $booster creservoir] + [dict get $choices boost_parasite]
                       + [dict get $wiring boost] + [dict get $booster line]}]
    set droop   [expr {[line_leakage $wm $wm] * $held_for / $lifted}]
    if {$droop > [dict get $choices droop_limit]} {
        return -code error -errorcode {LEERIN SIZING} "a boosted gate line loses [leerin::units::format $droop V] at ff and 85 C over the [leerin::units::format $held_for s] that it is lifted, more than [leerin::units::format [dict get $choices droop_limit] V]"
    }

    # C_SMALL switches: minimum on the B1 side, output-side pfets widened
    # until the time constant at ss and -40 C meets its limit, with B1 at B1*
    set limit   [dict get $choices tau_limit]
    set outputs {}
    for {set level [expr {$vcm - $swing / 2.0}]} {$level <= $vcm + $swing / 2.0 + 1e-9} {set level [expr {$level + 0.05}]} {
        lappend outputs $level
    }
    set wbp     $wm
    for {set pass 0} {$pass < 500} {incr pass} {
        set top_r [switch_resistance $wm $wm $b1star $gate_line]
        set worst 0.0
        foreach out $outputs {
            set worst [expr {max($worst, ($top_r + [switch_resistance $wm $wbp $out $gate_line]) * $csmall)}]
        }
        set sleep_r [expr {[switch_resistance $wm $wm $b1star $gate_line] + [switch_resistance $wm $wbp $vcm $gate_line]}]
        set worst [expr {max($worst, $sleep_r * $csmall)}]
        if {$worst <= $limit} break
        set wbp [snap [expr {$wbp + 0.02e-6}]]
    }
    if {$worst > $limit} {
        return -code error -errorcode {LEERIN SIZING} "no output-side switch width meets the C_SMALL time constant"
    }
    set tau_switch $worst
    set settled [expr {(1.0 - exp(-$amplify / $tau_switch)) * (1.0 - exp(-($period - $amplify) / $tau_switch))}]

    # sample switch onto C_HOLD, closed in amplify on EN
    set wsample [dict get $choices w_sample_n]

    # charge reaching B1 per cycle: half the channel of each of the two
    # switches on CT, at B1*, in both halves
    set charge_b1 [channel_charge $wm $lsn $wm $lsp $b1star $gate_line]
    set injected [expr {2.0 * $charge_b1}]
    set offset_u [injection_offset $injected [expr {2.0 * $csmall * $share * $settled}]]
    set rho     [contraction $cgate [expr {2.0 * $cfb}] [expr {2.0 * $csmall}] $lever $share $settled]

    # replica of one first-stage half, scaled, with a stage-2 trip reference
    set k       [dict get $choices replica_scale]
    set replica [dict create \
        wq1p [snap [expr {$k * $w1p}]]  wq1n [snap [expr {$k * $w1n}]] \
        wqcp [snap [expr {$k * $w1pc}]] wqcn [snap [expr {$k * $w1nc}]] \
        wqdp [snap [expr {$k * $wdp}]]  wqdn [snap [expr {$k * $wdn}]] \
        wqf  [snap [expr {$k * $wt / 2.0 * [dict get $choices replica_footer]}]] \
        wtp  [snap [expr {$w2p / 2.0 * [dict get $choices trip_pfet]}]] \
        wtn  [snap [expr {$w2n / 2.0}]]  wtf [snap [expr {$wf2 / 2.0}]]]
    set vb1ref  $b1star
    lassign [fixed_point $vb1ref $b1star $lever $offset_u] b1 cm_error

    # predictions
    set trip2   [trip_stage2 $stage $vdd]
    set irep    [replica_current $i1 $k $trip2 [dict get $replica wtn] $l2n $wm \
                     [dict get $choices l_tail] [dict get $choices w_ota_input] [dict get $choices l_ota_input] $vdd]
    set charge  [expr {(2.0 * $i1 + 2.0 * $i2 + $irep) * $amplify + 2.0 * $cload * $swing}]
    set iavg    [expr {$charge / $period}]
    set noise   [ktc_noise $cs $cf]

    set sizes [dict create \
        w1n $w1n  w1p $w1p  l1 $l1  w1nc $w1nc  w1pc $w1pc \
        wdn $wdn  ldn $ldn  wdp $wdp  ldp $ldp \
        w2n $w2n  l2n $l2n  w2p $w2p  l2p $l2p \
        wrn $wrn  lrn $lrn  wrp $wrp  lrp $lrp \
        w3n $w3n  l3n $l3n  w3p $w3p  l3p $l3p \
        wt $wt  wf2 $wf2  wf3 $wf3  wcm $wcm  lcm $lcm  wf1 $wf1 \
        wbp $wbp  wsample $wsample  sidefb $sidefb  sidesm $sidesm  sidehold $sidehold \
        sideboost $sideboost  lreservoir $lreservoir]
    set sizes [dict merge $sizes $replica]
    set loads   [node_loads $sizes]
    set fast    [speed $sizes {} $vdd $loads $cload $swing $beta $gain1]
    set cold    [speed $sizes $process_cold $vdd $loads $cload $swing $beta $gain1]
    set bias [dict create vbn [dict get $choices vbn] vbp [dict get $choices vbp] b1 $b1 vcm $vcm vb1ref $vb1ref]
    set derived [dict create \
        period $period  amplify $amplify  window $window \
        beta $beta  cx $cx  cin $cin  cload $cload  swing $swing \
        sigma_x $sigma_a  area_a $area_a  ratio $ratio  trip $trip1 \
        rnative $rnative  deadzone $deadzone  i1 $i1  i2 $i2  islew $islew \
        cfb $cfb  csmall $csmall  chold $chold  cboost $cboost  cgate $cgate \
        b1star $b1star  lever $lever  hold_share $share  settled $settled  tau_switch $tau_switch \
        gate_line $gate_line  gate_bare $gate_bare  booster $booster  droop $droop \
        charge_b1 $charge_b1  injected $injected  offset_u $offset_u \
        contraction $rho  cm_error $cm_error  irep $irep  trip2 $trip2 \
        loads $loads  speed [dict create tt $fast ss_cold $cold]]
    set predictions [dict create \
        iavg $iavg  charge $charge  noise $noise  offset $offset \
        slew [dict get $fast slew]  settle [dict get $fast settle] \
        slew_cold [dict get $cold slew]  settle_cold [dict get $cold settle]]
    return [dict create sizes $sizes bias $bias derived $derived predictions $predictions]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc leerin::ringamp::devices {sizes} {
    set n  sky130_fd_pr__nfet_01v8_lvt
    set p  sky130_fd_pr__pfet_01v8_lvt
    set nv sky130_fd_pr__nfet_03v3_nvt
    set c  sky130_fd_pr__cap_mim_m3_1
    dict with sizes {}
    set choices $leerin::ringamp::choices
    set sn [dict get $choices l_switch_n]
    set sp [dict get $choices l_switch_p]
    set wm [dict get $choices w_min]
    set ls [dict get $choices l_standoff]
    set lp [dict get $choices l_precharge]
    set list {}

    # halves
    foreach half {P N} {
        set in  IN$half;  set out OUT$half;  set a A$half
        set bp  BP$half;  set bn  BN$half
        set f2  F2$half;  set f3  F3$half
        set cb  CB$half;  set ct  CT$half
        set ba  BOOSTA$half;  set bs  BOOSTS$half
        set ga  GATEA$half;   set gs  GATES$half
        foreach {name model w l d g s b role} [list \
            M1P  $p  $w1p  $l1   $a   $in  VDD  VDD  input \
            M1N  $n  $w1n  $l1   $a   $in  S1   VSS  input \
            MCP  $p  $w1pc $l1   $a   B1   VDD  VDD  "common mode" \
            MCN  $n  $w1nc $l1   $a   B1   S1   VSS  "common mode" \
            MDP  $p  $wdp  $ldp  $a   $a   VDD  VDD  "gain limit" \
            MDN  $n  $wdn  $ldn  $a   $a   S1   VSS  "gain limit" \
            M2P  $p  $w2p  $l2p  $bp  $a   VDD  VDD  "second stage" \
            M2N  $n  $w2n  $l2n  $bn  $a   $f2  VSS  "second stage" \
            MF2  $n  $wf2  0.15e-6 $f2 EN  VSS  VSS  footer \
            MRP  $p  $wrp  $lrp  $bn  VBP  $bp  VDD  "dead-zone resistor" \
            MRN  $nv $wrn  $lrn  $bp  VBN  $bn  VSS  sleep \
            MZP  $p  $wm   $sp   $bp  EN   VDD  VDD  "power-down clamp" \
            M3P  $p  $w3p  $l3p  $out $bp  VDD  VDD  output \
            M3N  $n  $w3n  $l3n  $out $bn  $f3  VSS  output \
            MF3  $n  $wf3  0.15e-6 $f3 EN  VSS  VSS  footer \
            MSBN $n  $wm   $sn   $ct  $ga  B1   VSS  "C_SMALL switch" \
            MSBP $p  $wm   $sp   $ct  ENB  B1   VDD  "C_SMALL switch" \
            MSON $n  $wm   $sn   $cb  $ga  $out VSS  "C_SMALL switch" \
            MSOP $p  $wbp  $sp   $cb  ENB  $out VDD  "C_SMALL switch" \
            MSRN $n  $wm   $sn   $ct  $gs  VB1REF VSS "C_SMALL switch" \
            MSRP $p  $wm   $sp   $ct  EN   VB1REF VDD "C_SMALL switch" \
            MSVN $n  $wm   $sn   $cb  $gs  VCM  VSS  "C_SMALL switch" \
            MSVP $p  $wbp  $sp   $cb  EN   VCM  VDD  "C_SMALL switch" \
            MBOOSTA  $p $wm $lp  VDD $ga $ba $ba "booster precharge" \
            MBOOSTS  $p $wm $lp  VDD $gs $bs $bs "booster precharge" \
            MDRIVEAP $p [dict get $choices w_driver_p] $ls $ga ENB $ba $ba "gate driver" \
            MDRIVEAN $n $wm [dict get $choices l_driver_n] $ga ENB VSS VSS "gate driver" \
            MDRIVESP $p [dict get $choices w_driver_p] $ls $gs EN $bs $bs "gate driver" \
            MDRIVESN $n $wm [dict get $choices l_driver_n] $gs EN VSS VSS "gate driver"] {
            lappend list [dict create name ${name}_$half model $model w $w l $l \
                nf [fingers $w] d $d g $g s $s b $b half $half role $role]
        }
        lappend list [dict create name CFB_$half model $c w $sidefb l $sidefb \
            c0 B1 c1 $out half $half role "fast common-mode loop"]
        lappend list [dict create name CSM_$half model $c w $sidesm l $sidesm \
            c0 $ct c1 $cb half $half role "slow common-mode loop"]
        lappend list [dict create name CBOOSTA_$half model $c w $sideboost l $sideboost \
            c0 $ba c1 EN half $half role "gate booster"]
        lappend list [dict create name CBOOSTS_$half model $c w $sideboost l $sideboost \
            c0 $bs c1 ENB half $half role "gate booster"]
        lappend list [dict create name CRESA_$half model $c w $sideboost l $lreservoir \
            c0 $ba c1 VSS half $half role "booster reservoir"]
        lappend list [dict create name CRESS_$half model $c w $sideboost l $lreservoir \
            c0 $bs c1 VSS half $half role "booster reservoir"]
    }

    # shared devices
    foreach {name model w l d g s b role} [list \
        MT        $n $wt  0.15e-6 S1 EN   VSS VSS footer \
        MCM1      $n $wcm $lcm    S1 OUTP F1  VSS "third common-mode loop" \
        MCM2      $n $wcm $lcm    S1 OUTN F1  VSS "third common-mode loop" \
        MF1       $n $wf1 0.15e-6 F1 EN   VSS VSS footer \
        MSAMPLEN  $n $wsample $sn VB1LIVE EN VB1REF VSS "sample switch" \
        MSAMPLEP  $p $wm  $sp  VB1LIVE ENB VB1REF VDD "sample switch" \
        MREPIP    $p $wq1p $l1  AREP VCM VDD VDD "replica" \
        MREPIN    $n $wq1n $l1  AREP VCM SREP VSS "replica" \
        MREPCP    $p $wqcp $l1  AREP VB1LIVE VDD VDD "replica" \
        MREPCN    $n $wqcn $l1  AREP VB1LIVE SREP VSS "replica" \
        MREPDP    $p $wqdp $ldp AREP AREP VDD VDD "replica" \
        MREPDN    $n $wqdn $ldn AREP AREP SREP VSS "replica" \
        MREPF     $n $wqf 0.15e-6 SREP EN VSS VSS footer \
        MTRIPP    $p $wtp $l2p  TRIP TRIP VDD VDD "trip reference" \
        MTRIPN    $n $wtn $l2n  TRIP TRIP FTRIP VSS "trip reference" \
        MTRIPF    $n $wtf 0.15e-6 FTRIP EN VSS VSS footer \
        MOTAIN    $n [dict get $choices w_ota_input] [dict get $choices l_ota_input] OTAM AREP OTAT VSS "replica amplifier" \
        MOTAREF   $n [dict get $choices w_ota_input] [dict get $choices l_ota_input] OTAX TRIP OTAT VSS "replica amplifier" \
        MOTACAS   $n $wm  $sn  VB1LIVE EN OTAX VSS "replica amplifier" \
        MOTALOAD  $p [dict get $choices w_ota_load] $ls OTAM OTAM VDD VDD "replica amplifier" \
        MOTAOUT   $p [dict get $choices w_ota_load] $ls VB1LIVE OTAM VDD VDD "replica amplifier" \
        MOTACLAMP $p $wm  $sp  OTAM EN VDD VDD "power-down clamp" \
        MOTATAIL  $n $wm  [dict get $choices l_tail] OTAT EN VSS VSS footer] {
        lappend list [dict create name $name model $model w $w l $l \
            nf [fingers $w] d $d g $g s $s b $b half "" role $role]
    }
    lappend list [dict create name CHOLD model $c w $sidehold l $sidehold \
        c0 VB1REF c1 VSS half "" role "reference hold"]
    return $list
}

proc leerin::ringamp::ports {} {
    return {VDD VSS INP INN OUTP OUTN EN ENB VBN VBP VCM}
}

# Inner nets labelled in the top cell, for signoff, the wiring check and the
# gate stress of the benches.
proc leerin::ringamp::labels {} {
    return {B1 VB1REF AP AN BPP BNP BPN BNN GATEAP GATEAN GATESP GATESN BOOSTAP BOOSTAN BOOSTSP BOOSTSN
        CTP CTN CBP CBN}
}

# Nets lifted above VDD by the gate boosters
proc leerin::ringamp::boosted {} {
    return {GATEAP GATEAN GATESP GATESN BOOSTAP BOOSTAN BOOSTSP BOOSTSN}
}
