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
    # Block and design choices
    # ------------------------------------------------------------------------
    variable choices {
        amplify_share   0.45
        kick_delay      3e-9
        next_stage      200e-15
        tap             5e-15
        output_parasite 10e-15
        node_parasite   5e-15
        swing_share     0.3333333
        offset_target   8.5e-3
        cm_share        0.5
        diode_ratio     3.0
        stage2_fanout   4.0
        deadzone_share  0.05
        gain_stage2     5.0
        footer_drop     0.02
        feedback_share  0.25
        small_share     0.05
        mim_density     2.0e-3
        mim_perimeter   0.38e-9
        l_input         0.5e-6
        l_diode_n       0.3e-6
        l_diode_p       0.5e-6
        l_stage2_n      0.15e-6
        l_stage2_p      0.35e-6
        l_out_n         0.3e-6
        l_out_p         0.5e-6
        l_resistor_n    0.9e-6
        w_resistor_n    0.42e-6
        l_resistor_p    0.35e-6
        w_resistor_p    1.0e-6
        l_cm            0.5e-6
        w_cm            1.0e-6
        l_switch_n      0.15e-6
        l_switch_p      0.35e-6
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
# Sizing
# ----------------------------------------------------------------------------

proc leerin::ringamp::size {options} {
    variable process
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

    # input stage from the offset target
    set l1      [dict get $options l_input]
    set sigma_in [expr {[dict get $choices offset_target] / 3.0}]
    set cshare  [dict get $choices cm_share]
    set ratio   [centre_ratio $vdd $vcm]
    set beta    0.4
    for {set pass 0} {$pass < 20} {incr pass} {
        set sigma_x [expr {$sigma_in * 2.0 * $beta / sqrt(2.0)}]
        set area    [expr {($pelgrom / $sigma_x)**2}]
        set a_input [expr {$area / (1.0 + $cshare)}]
        set w1n     [snap [expr {$a_input / ($l1 * (1.0 + $ratio))}]]
        set w1p     [snap [expr {$w1n * $ratio}]]
        set cin     [expr {$cox * ($w1n + $w1p) * $l1}]
        set cx      [expr {$cin + [dict get $choices tap] + [dict get $choices node_parasite]}]
        set beta    [beta $cs $cf $cx]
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
    set cload   [expr {[dict get $choices next_stage] + (1.0 - $beta) * $cf + [dict get $choices output_parasite]}]
    set swing   [expr {[dict get $choices swing_share] * $vdd}]
    set tslew   [expr {$window / 5.0}]
    set islew   [expr {$cload * $swing / $tslew}]
    set l3n     [dict get $options l_out_n]
    set l3p     [dict get $options l_out_p]
    set w3n     [width_for $islew $kn [expr {$vdd - $vtn}] $l3n]
    set w3p     [width_for $islew $kp [expr {$vdd - $vtp}] $l3p]
    if {[dict exists $options w_out_n]} { set w3n [dict get $options w_out_n] }
    if {[dict exists $options w_out_p]} { set w3p [dict get $options w_out_p] }

    # second stage drives the output gates
    set fanout  [dict get $choices stage2_fanout]
    set l2n     [dict get $choices l_stage2_n]
    set l2p     [dict get $choices l_stage2_p]
    set w2n     [snap [expr {$fanout * $w3n / $l3n * $l2n}]]
    set w2p     [snap [expr {$fanout * $w3p / $l3p * $l2p}]]

    # dead-zone resistor, native branch in the sleep path
    set lrn     [dict get $options l_resistor_n]
    set wrn     [dict get $options w_resistor_n]
    set lrp     [dict get $choices l_resistor_p]
    set wrp     [dict get $choices w_resistor_p]
    set vbn     $vdd
    set vbp     [expr {$vdd / 3.0}]
    set gate_bn $vtn
    set rnative [expr {1.0 / ($knative * $wrn / $lrn * ($vbn - $gate_bn - $vtnative))}]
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

    # common-mode capacitors
    set cfb     [expr {[dict get $choices feedback_share] * $cs}]
    set csmall  [expr {[dict get $choices small_share] * $cs}]
    set sidefb  [mim_side $cfb]
    set sidesm  [mim_side $csmall]

    # B1 preset: inputs at VCM and the common-mode devices balance node A
    set b1      [expr {$vcm + (1.0 + $cshare) * ($trip1 - $vcm) / $cshare}]

    # predictions
    set charge  [expr {(2.0 * $i1 + 2.0 * $i2) * $amplify + 2.0 * $cload * $swing}]
    set iavg    [expr {$charge / $period}]
    set slew    [expr {$islew / $cload}]
    set quiet   [expr {[dict get $choices deadzone_share] * $islew}]
    set gm3     [expr {2.0 * $quiet / ($slope * $thermal)}]
    set tau     [expr {$cload / ($beta * $gain1 * [dict get $choices gain_stage2] * $gm3)}]
    set settle  [expr {$swing / ($islew / $cload) + $tau * log($swing / 1e-3)}]
    set noise   [ktc_noise $cs $cf]

    set sizes [dict create \
        w1n $w1n  w1p $w1p  l1 $l1  w1nc $w1nc  w1pc $w1pc \
        wdn $wdn  ldn $ldn  wdp $wdp  ldp $ldp \
        w2n $w2n  l2n $l2n  w2p $w2p  l2p $l2p \
        wrn $wrn  lrn $lrn  wrp $wrp  lrp $lrp \
        w3n $w3n  l3n $l3n  w3p $w3p  l3p $l3p \
        wt $wt  wf2 $wf2  wf3 $wf3  wcm $wcm  lcm $lcm  wf1 $wf1 \
        sidefb $sidefb  sidesm $sidesm]
    set bias [dict create vbn $vbn vbp $vbp b1 $b1 vcm $vcm vb1ref $vcm]
    set derived [dict create \
        period $period  amplify $amplify  window $window \
        beta $beta  cx $cx  cin $cin  cload $cload  swing $swing \
        sigma_x $sigma_a  area_a $area_a  ratio $ratio  trip $trip1 \
        rnative $rnative  deadzone $deadzone  i1 $i1  i2 $i2  islew $islew \
        cfb [mim_value $sidefb]  csmall [mim_value $sidesm]]
    set predictions [dict create \
        iavg $iavg  charge $charge  slew $slew  settle $settle  noise $noise  offset $offset]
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
    set sn [dict get $leerin::ringamp::choices l_switch_n]
    set sp [dict get $leerin::ringamp::choices l_switch_p]
    set wm [dict get $leerin::ringamp::choices w_min]
    set list {}
    foreach half {P N} {
        set in  IN$half;  set out OUT$half;  set a A$half
        set bp  BP$half;  set bn  BN$half
        set f2  F2$half;  set f3  F3$half
        set cb  CB$half;  set ct  CT$half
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
            MSON $n  $wm   $sn   $cb  EN   $out VSS  switch \
            MSOP $p  $wm   $sp   $cb  ENB  $out VDD  switch \
            MSVN $n  $wm   $sn   $cb  ENB  VCM  VSS  switch \
            MSVP $p  $wm   $sp   $cb  EN   VCM  VDD  switch \
            MSBN $n  $wm   $sn   $ct  EN   B1   VSS  switch \
            MSBP $p  $wm   $sp   $ct  ENB  B1   VDD  switch \
            MSRN $n  $wm   $sn   $ct  ENB  VB1REF VSS switch \
            MSRP $p  $wm   $sp   $ct  EN   VB1REF VDD switch] {
            lappend list [dict create name ${name}_$half model $model w $w l $l \
                nf [fingers $w] d $d g $g s $s b $b half $half role $role]
        }
        lappend list [dict create name CFB_$half model $c w $sidefb l $sidefb \
            c0 B1 c1 $out half $half role "fast common-mode loop"]
        lappend list [dict create name CSM_$half model $c w $sidesm l $sidesm \
            c0 $ct c1 $cb half $half role "slow common-mode loop"]
    }
    foreach {name model w l d g s b role} [list \
        MT   $n $wt  0.15e-6 S1 EN   VSS VSS footer \
        MCM1 $n $wcm $lcm    S1 OUTP F1  VSS "third common-mode loop" \
        MCM2 $n $wcm $lcm    S1 OUTN F1  VSS "third common-mode loop" \
        MF1  $n $wf1 0.15e-6 F1 EN   VSS VSS footer] {
        lappend list [dict create name $name model $model w $w l $l \
            nf [fingers $w] d $d g $g s $s b $b half "" role $role]
    }
    return $list
}

proc leerin::ringamp::ports {} {
    return {VDD VSS INP INN OUTP OUTN EN ENB VBN VBP VCM VB1REF}
}

proc leerin::ringamp::labels {} {
    return {B1}
}
