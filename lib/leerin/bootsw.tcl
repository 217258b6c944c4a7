# ============================================================================
# bootsw.tcl  Design equations of the bootstrapped input switch
# ============================================================================

namespace eval leerin::bootsw {

    # ------------------------------------------------------------------------
    # Switch devices of the two variants
    # ------------------------------------------------------------------------
    variable variants {
        lvt    {model sky130_fd_pr__nfet_01v8_lvt  length 0.15e-6}
        native {model sky130_fd_pr__nfet_03v3_nvt  length 0.7e-6}
    }

    # ------------------------------------------------------------------------
    # Switch conductance, uS per um of width
    # ------------------------------------------------------------------------
    # Single 4 um devices in ngspice 45 (tests/cases/bootsw_switch.spice),
    # 10 mV about the level, body at ground. Rows are the level, columns the
    # gate-source voltage; lvt at L 0.15 um, native at L 0.7 um.
    variable gates {0.8 0.9 1.0 1.1 1.2}
    variable conductance {
        ss_cold {
          lvt {
            0.4 {  96.6  296.3  513.0  708.4  880.4}
            0.5 {  81.7  274.6  492.8  690.5  864.2}
            0.6 {  69.2  254.7  474.0  673.8  849.3}
            0.7 {  58.7  236.4  456.5  658.4  835.6}
            0.8 {  50.0  219.6  440.3  644.1  823.0}
          }
          native {
            0.4 { 262.6  296.6  328.3  357.9  385.5}
            0.5 { 255.5  289.6  321.5  351.3  379.0}
            0.6 { 248.6  283.0  315.0  344.9  372.9}
            0.7 { 242.1  276.6  308.8  338.9  367.0}
            0.8 { 235.8  270.4  302.8  333.0  361.3}
          }
        }
        ss_hot {
          lvt {
            0.4 { 139.2  262.3  384.5  496.0  596.6}
            0.5 { 128.2  250.2  373.1  485.4  586.6}
            0.6 { 118.0  238.7  362.4  475.5  577.3}
            0.7 { 108.8  227.9  352.3  466.3  568.7}
            0.8 { 100.3  217.8  342.8  457.6  560.6}
          }
          native {
            0.4 { 165.4  182.8  199.1  214.5  229.0}
            0.5 { 161.2  178.6  195.1  210.5  225.1}
            0.6 { 157.2  174.7  191.2  206.7  221.4}
            0.7 { 153.3  170.9  187.5  203.1  217.8}
            0.8 { 149.6  167.2  183.9  199.5  214.3}
          }
        }
        tt {
          lvt {
            0.4 { 202.7  373.3  536.0  683.4  815.9}
            0.5 { 188.3  358.6  522.6  671.1  804.5}
            0.6 { 175.1  344.9  510.2  659.8  794.0}
            0.7 { 163.0  332.1  498.6  649.3  784.3}
            0.8 { 151.9  320.1  487.8  639.7  775.5}
          }
          native {
            0.4 { 215.1  238.6  260.7  281.3  300.7}
            0.5 { 209.7  233.3  255.5  276.2  295.7}
            0.6 { 204.5  228.2  250.5  271.4  290.9}
            0.7 { 199.5  223.4  245.7  266.7  286.4}
            0.8 { 194.7  218.7  241.1  262.2  282.0}
          }
        }
    }

    # Capacitor corner of each tabled corner
    variable table_mim {
        ss_cold high
        ss_hot  high
        tt      nominal
    }

    # Capacitance from TOP to BOTTOM beside the MIM, per metre of its
    # perimeter: 24.7 fF at a side of 16.2 um in the R/C extraction of the
    # signoff run at commit 497fb14.
    variable side_fringe 0.38e-9

    # ------------------------------------------------------------------------
    # Gate charge per um of width, from off to on
    # ------------------------------------------------------------------------
    # Single 4 um devices in ngspice 45 (tests/cases/bootsw_charge.spice),
    # source and drain at the level, body at ground, the gate from ground to
    # VGS above the level. Least-squares fit over levels 0.4 to 0.8 V and VGS
    # 0.8 to 1.2 V, within 0.5 % of every point: fC per um is
    # per_vgs * VGS + per_level * level + zero. The oxide capacitance and
    # overlaps would give about 1.7 times as much.
    variable gate_charge {
        ss_cold {
          lvt    {per_vgs 1.3853  per_level 0.6075  zero -0.3262}
          native {per_vgs 2.2471  per_level 0.5234  zero -0.0490}
        }
        ss_hot {
          lvt    {per_vgs 1.3757  per_level 0.6038  zero -0.2416}
          native {per_vgs 2.2249  per_level 0.5370  zero  0.0780}
        }
        tt {
          lvt    {per_vgs 1.4095  per_level 0.6257  zero -0.2720}
          native {per_vgs 2.2609  per_level 0.5501  zero  0.0598}
        }
    }

    # Off current per um at ff and 27 C, gate at ground, terminals at 0.4
    # and 0.8 V (tests/cases/bootsw_off.spice), in amperes.
    variable off_current {
        lvt    2.7e-15
        native 0.66e-12
    }

    # ------------------------------------------------------------------------
    # Design choices
    # ------------------------------------------------------------------------
    # The allowances on TOP and GATE stand for wiring. The devices on GATE
    # besides the switch gates are fitted to the on-resistance bench's
    # schematic netlist at tt, GATE at the top level. The gate limit is held
    # without them, so that the sizing errs high on the gate: with them, GATE
    # at ss -40 C lay 16 mV above the figure on the schematic and 19 mV above
    # it after R/C extraction.
    variable choices {
        fin             12e6
        gate_limit      1.8
        input_low       0.4
        input_high      0.8
        amplitude       0.2
        hd_goal         -76.0
        hold_limit      0.1e-3
        sample_share    0.375
        bottom_share    0.25
        top_parasite    12e-15
        gate_parasite   10e-15
        gate_devices    11.8e-15
        w_logic         1.0e-6
        w_pull          2.0e-6
        w_gate          4.0e-6
        w_charge        2.0e-6
        w_inverter      0.5e-6
        w_min           0.42e-6
        l_n             0.15e-6
        l_p             0.35e-6
        l_standoff      1.0e-6
        w_step          0.5e-6
        w_most          60e-6
        side_grid       0.05e-6
        levels          9
    }
}

# ----------------------------------------------------------------------------
# Switch resistance
# ----------------------------------------------------------------------------

# Conductance per metre of width (uS per um) at a level and gate-source voltage, linear in both
# between the table's points; outside the table is an error.
proc leerin::bootsw::conductance {variant corner level vgs} {
    variable conductance
    variable gates
    if {![dict exists $conductance $corner $variant]} {
        return -code error "no conductance table for $variant at $corner"
    }
    set table [dict get $conductance $corner $variant]
    set levels [dict keys $table]
    set row_low [interval $level $levels "level"]
    set column [interval $vgs $gates "gate-source voltage"]
    set values {}
    foreach row [list $row_low [expr {$row_low + 1}]] {
        set entries [dict get $table [lindex $levels $row]]
        lassign [lrange $gates $column $column+1] x1 x2
        lassign [lrange $entries $column $column+1] g1 g2
        lappend values [expr {$g1 + ($vgs - $x1) / ($x2 - $x1) * ($g2 - $g1)}]
    }
    lassign [lrange $levels $row_low $row_low+1] y1 y2
    lassign $values g1 g2
    return [expr {($g1 + ($level - $y1) / ($y2 - $y1) * ($g2 - $g1)) * 1.0}]
}

# Index of the table interval that holds a value.
proc leerin::bootsw::interval {value points what} {
    set last [expr {[llength $points] - 1}]
    if {$value < [lindex $points 0] - 1e-9 || $value > [lindex $points $last] + 1e-9} {
        return -code error -errorcode {LEERIN SIZING} "[format %.6g $value] V $what of the switch lies outside its conductance table ([lindex $points 0] to [lindex $points $last] V)"
    }
    for {set index 0} {$index < $last - 1} {incr index} {
        if {$value <= [lindex $points $index+1]} {
            break
        }
    }
    return $index
}

# Charge that the gates of the switch and MBOTTOM draw from off to on at a
# corner: per volt of VGS and of level in farads, and the rest in coulombs.
proc leerin::bootsw::switch_charge {variant corner width bottom} {
    variable gate_charge
    foreach {name device} [list switch $variant bottom lvt] {
        if {![dict exists $gate_charge $corner $device]} {
            return -code error "no gate charge for $device at $corner"
        }
    }
    set charge [dict create]
    foreach key {per_vgs per_level zero} {
        dict set charge $key [expr {1e-9 * ([dict get $gate_charge $corner $variant $key] * $width \
            + [dict get $gate_charge $corner lvt $key] * $bottom)}]
    }
    return $charge
}

# Gate-source voltage at an input level. TOP starts at VDD and GATE at
# ground; in the on phase they share the capacitor's charge with the switch
# gates, whose channel and overlaps sit at the input. The gates draw more
# charge at a higher level, and the parasitics to ground rise with it, so
# the voltage falls with the level.
proc leerin::bootsw::vgs_at {cboot charge top gate vdd level} {
    dict with charge {}
    return [expr {(($cboot + $top) * $vdd - ($top + $gate + $per_level) * $level - $zero) \
        / ($cboot + $per_vgs + $top + $gate)}]
}

# Capacitor that brings the gate to its limit at the top of the input range.
proc leerin::bootsw::capacitor_for {charge top gate vdd limit high} {
    set vgs [expr {$limit - $high}]
    if {$vgs >= $vdd} {
        return -code error -errorcode {LEERIN SIZING} "a gate limit of $limit V leaves no boost to size for"
    }
    dict with charge {}
    return [expr {($vgs * ($per_vgs + $top + $gate) + ($top + $gate + $per_level) * $high + $zero - $top * $vdd) \
        / ($vdd - $vgs)}]
}

# Capacitance between TOP and BOTTOM: the MIM and the fringe beside it.
proc leerin::bootsw::boost_capacitance {side corner} {
    variable side_fringe
    return [expr {[leerin::pdk::mim $side $side $corner] + $side_fringe * 4.0 * $side}]
}

# Largest side on the grid, 2 um or more, whose capacitance at a MIM
# corner stays within a value.
proc leerin::bootsw::side_within {capacitance corner} {
    variable choices
    variable side_fringe
    set grid [dict get $choices side_grid]
    set kit [leerin::pdk::mim_corner $corner]
    dict with kit {}
    set b [expr {2.0 * $area * $grow + 4.0 * $side_fringe}]
    set c [expr {$area * $grow**2 - $capacitance}]
    set side [expr {(-$b + sqrt(max(0.0, $b**2 - 4.0 * $area * $c))) / (2.0 * $area)}]
    set side [expr {max(2e-6, ceil($side / $grid - 1e-6) * $grid)}]
    while {[boost_capacitance $side $corner] > $capacitance && $side > 2e-6 + $grid / 2} {
        set side [expr {$side - $grid}]
    }
    return $side
}

# On-resistance over the input range: mean, flatness and the levels.
proc leerin::bootsw::resistance {variant corner width cboot charge top gate vdd} {
    variable choices
    set low   [dict get $choices input_low]
    set high  [dict get $choices input_high]
    set count [dict get $choices levels]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set level [expr {$low + ($high - $low) * $index / ($count - 1.0)}]
        set vgs [vgs_at $cboot $charge $top $gate $vdd $level]
        set g [expr {[conductance $variant $corner $level $vgs] * $width}]
        lappend values [expr {1.0 / $g}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [dict create mean $mean flatness [expr {$spread / $mean}] values $values]
}

# Second harmonic of a tracked sine: the phase lag R C dv/dt, with R linear
# in the level, leaves omega R C times a quarter of the flatness.
proc leerin::bootsw::second_harmonic {fin cs mean flatness} {
    set ratio [expr {2.0 * acos(-1) * $fin * $cs * $mean * $flatness / 4.0}]
    return [expr {20.0 * log10($ratio)}]
}

# Error that the off switch's current leaves on a floating plate.
proc leerin::bootsw::hold_error {variant width cs off_time} {
    variable off_current
    return [expr {[dict get $off_current $variant] / 1e-6 * $width * $off_time / $cs}]
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# Corner whose figure under a key is the largest, the first of equals.
proc leerin::bootsw::largest {corners key} {
    set found ""
    dict for {corner figures} $corners {
        if {$found eq "" || [dict get $figures $key] > [dict get $corners $found $key]} {
            set found $corner
        }
    }
    if {$found eq ""} {
        return -code error "no corner to pick from"
    }
    return $found
}

# One switch width at every tabled corner: the capacitor that keeps the gate
# within its limit at each corner's gate charge and MIM corner, the second
# harmonic and the gate, and the time to settle a full-scale step to the
# hold limit through the greatest resistance.
proc leerin::bootsw::trial {variant width cs fin vdd sample} {
    variable choices
    variable conductance
    variable table_mim
    set top     [dict get $choices top_parasite]
    set gate    [dict get $choices gate_parasite]
    set loaded  [expr {$gate + [dict get $choices gate_devices]}]
    set high    [dict get $choices input_high]
    set bottom  [leerin::ringamp::snap [expr {[dict get $choices bottom_share] * $width}]]
    set charges [dict create]
    set side    ""
    foreach corner [dict keys $conductance] {
        dict set charges $corner [switch_charge $variant $corner $width $bottom]
        set within [side_within [capacitor_for [dict get $charges $corner] $top $gate $vdd \
            [dict get $choices gate_limit] $high] [dict get $table_mim $corner]]
        if {$side eq "" || $within < $side} {
            set side $within
        }
    }
    set corners [dict create]
    set greatest 0.0
    foreach corner [dict keys $conductance] {
        set boost [boost_capacitance $side [dict get $table_mim $corner]]
        set found [resistance $variant $corner $width $boost [dict get $charges $corner] $top $loaded $vdd]
        dict set found hd [second_harmonic $fin $cs [dict get $found mean] [dict get $found flatness]]
        dict set found gate [expr {$high + [vgs_at $boost [dict get $charges $corner] $top $gate $vdd $high]}]
        dict set corners $corner $found
        set greatest [expr {max($greatest, [tcl::mathfunc::max {*}[dict get $found values]])}]
    }
    set worst  [largest $corners hd]
    set steps  [expr {log([dict get $choices amplitude] / [dict get $choices hold_limit])}]
    set settle [expr {$steps * $greatest * $cs}]
    set met    [expr {[dict get $corners $worst hd] <= [dict get $choices hd_goal] && $settle <= $sample}]
    return [dict create width $width bottom $bottom charges $charges side $side \
        corners $corners worst $worst settle $settle met $met]
}

# Widen the switch in steps until the second harmonic meets its goal at
# every tabled corner. At each step the capacitor is the largest that keeps
# the gate within its limit at the top of the input range at every tabled
# corner, each with its gate charge and its MIM corner.
proc leerin::bootsw::size {options} {
    variable variants
    variable choices
    set variant [dict get $options switch]
    set cs      [dict get $options cs]
    set fin     [dict get $options fin]
    set vdd     [dict get $options vdd]
    dict with variants $variant {}
    set top     [dict get $choices top_parasite]
    set gate    [dict get $choices gate_parasite]
    set loaded  [expr {$gate + [dict get $choices gate_devices]}]
    set step    [dict get $choices w_step]
    set high    [dict get $choices input_high]
    set goal    [dict get $choices hd_goal]

    set sample  [expr {[dict get $choices sample_share] / [dict get $options fs]}]

    # Widen in coarse strides, then step back to the first width that meets
    # both goals; the second harmonic and the settling time fall with width.
    set stride  8
    set most    [expr {int(round([dict get $choices w_most] / $step))}]
    set found   0
    for {set index $stride} {$index < $most + $stride} {incr index $stride} {
        set index [expr {min($index, $most)}]
        set trial [trial $variant [expr {$index * $step}] $cs $fin $vdd $sample]
        if {[dict get $trial met]} {
            set found $index
            break
        }
    }
    if {$found > 0} {
        for {set index [expr {max(1, $found - $stride + 1)}]} {$index <= $found} {incr index} {
            set trial [trial $variant [expr {$index * $step}] $cs $fin $vdd $sample]
            if {[dict get $trial met]} {
                break
            }
        }
    }
    dict with trial {}
    if {[dict get $corners $worst hd] > $goal} {
        return -code error -errorcode {LEERIN SIZING} "no $variant switch up to [leerin::units::format [dict get $choices w_most] m] meets the second-harmonic goal of $goal dB"
    }
    if {$settle > $sample} {
        return -code error -errorcode {LEERIN SIZING} "no $variant switch up to [leerin::units::format [dict get $choices w_most] m] settles a full-scale step to [leerin::units::format [dict get $choices hold_limit] V] within the [leerin::units::format $sample s] sample phase"
    }
    if {$width <= $step + 1e-12} {
        return -code error -errorcode {LEERIN SIZING} "the least $variant switch, [leerin::units::format $step m], meets the second-harmonic goal of $goal dB and settles in the sample phase already, so nothing sizes it"
    }

    set highest [largest $corners gate]
    if {[dict get $corners $highest gate] > [dict get $choices gate_limit] + 1e-9} {
        return -code error -errorcode {LEERIN SIZING} "the least MIM, 2 um square, lifts the gate to [format %.3f [dict get $corners $highest gate]] V at $highest, above the [dict get $choices gate_limit] V limit"
    }
    set typical [dict get $charges tt]
    set cboot [leerin::pdk::mim $side $side nominal]
    set boost [boost_capacitance $side nominal]
    set bare  [resistance $variant tt $width $cboot $typical 0.0 [dict get $choices gate_devices] $vdd]
    set off_time [expr {(1.0 - [dict get $choices sample_share]) / [dict get $options fs]}]
    set held [hold_error $variant $width $cs $off_time]
    if {$held > [dict get $choices hold_limit]} {
        return -code error -errorcode {LEERIN SIZING} "the off $variant switch moves a floating plate by [leerin::units::format $held V] at ff and 27 C over the [leerin::units::format $off_time s] that it is open, more than [leerin::units::format [dict get $choices hold_limit] V]"
    }
    set sizes [dict create \
        model_switch $model  w_switch $width  l_switch $length  w_bottom $bottom \
        w_logic [dict get $choices w_logic]  w_charge [dict get $choices w_charge] \
        w_gate [dict get $choices w_gate]  w_pull [dict get $choices w_pull] \
        w_inverter [dict get $choices w_inverter]  side $side]
    set derived [dict create \
        cboot $cboot  cboot_high [leerin::pdk::mim $side $side high]  fringe [expr {$boost - $cboot}] \
        charge_vgs [dict get $typical per_vgs]  charge_level [dict get $typical per_level] \
        charge_zero [dict get $typical zero]  top $top  gate $gate  devices [dict get $choices gate_devices] \
        vgs_low  [vgs_at $boost $typical $top $loaded $vdd [dict get $choices input_low]] \
        vgs_high [vgs_at $boost $typical $top $loaded $vdd $high] \
        vgs_bare [vgs_at $cboot $typical 0.0 [dict get $choices gate_devices] $vdd $high] \
        gate_high [dict get $corners $highest gate]  gate_corner $highest \
        off_time $off_time  settle $settle  sample $sample  worst $worst]
    set predictions [dict create \
        ron_bare [dict get $bare mean]  flatness_bare [dict get $bare flatness] \
        hold_error $held]
    dict for {corner found} $corners {
        dict set predictions ron_$corner      [dict get $found mean]
        dict set predictions flatness_$corner [dict get $found flatness]
        dict set predictions hd_$corner       [dict get $found hd]
        dict set predictions gate_$corner     [dict get $found gate]
    }
    return [dict create sizes $sizes derived $derived predictions $predictions]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Tie the n-well of MCHARGE and MGATE to TOP, the highest node of the cell
# in the on phase. MGATE stands off the supply in the off phase and in
# sleep, with the pull-down on below it, so it takes the stand-off length.
proc leerin::bootsw::devices {sizes} {
    set n  sky130_fd_pr__nfet_01v8_lvt
    set p  sky130_fd_pr__pfet_01v8_lvt
    set c  sky130_fd_pr__cap_mim_m3_1
    variable choices
    dict with sizes {}
    set ln [dict get $choices l_n]
    set lp [dict get $choices l_p]
    set ls [dict get $choices l_standoff]
    set wm [dict get $choices w_min]
    set list {}
    foreach {name model w l d g s b role} [list \
        MSWITCH    $model_switch $w_switch $l_switch OUT GATE IN VSS switch \
        MBOTTOM    $n $w_bottom   $ln BOTTOM GATE IN VSS "input to the capacitor" \
        MDISCHARGE $n $w_logic    $ln BOTTOM CKB VSS VSS "capacitor discharge" \
        MCHARGE    $p $w_charge   $lp VDD GATE TOP TOP "capacitor charge" \
        MGATE      $p $w_gate     $ls GATE GATEP TOP TOP "gate charge" \
        MPULL      $p $wm         $lp GATEP GATE VDD VDD "gate pfet turn-off" \
        MTURN      $n $w_logic    $ln GATEP CK BOTTOM VSS "gate pfet turn-on" \
        MRELIEF    $n $w_pull     $ln GATE VDD STACK VSS "stress relief" \
        MOFF       $n $w_pull     $ln STACK CKB VSS VSS "gate pull-down" \
        MINVP      $p $w_logic    $lp CKB CK VDD VDD "clock inverter" \
        MINVN      $n $w_inverter $ln CKB CK VSS VSS "clock inverter"] {
        lappend list [dict create name $name model $model w $w l $l \
            nf [leerin::ringamp::fingers $w] d $d g $g s $s b $b half "" role $role]
    }
    lappend list [dict create name CBOOT model $c w $side l $side \
        c0 TOP c1 BOTTOM half "" role "bootstrap capacitor"]
    return $list
}

proc leerin::bootsw::ports {} {
    return {VDD VSS CK IN OUT}
}

# Inner nets labelled in the top cell, for signoff, the planted fault and
# the gate stress of the benches.
proc leerin::bootsw::labels {} {
    return {GATE TOP BOTTOM GATEP STACK}
}

# Nets lifted above VDD in the on phase
proc leerin::bootsw::boosted {} {
    return {GATE TOP}
}
