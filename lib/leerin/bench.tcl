# ============================================================================
# bench.tcl  Power-cycled benches of the ringamp in a gain-of-2 loop
# ============================================================================

namespace eval leerin::bench {

    # ------------------------------------------------------------------------
    # Timing within one conversion period
    # ------------------------------------------------------------------------
    # Shares of the period follow the 15, 1, 4, 1, 18, 1 ns split at 25 MS/s.
    # X opens before the input switches (bottom-plate sampling). The print
    # step also caps the time step; halving it to 50 ps moved settle_err_mv
    # by 0.04 mV on the extracted first cut at tt, and 10 ps costs seven
    # times the CPU.
    variable timing {
        release  0.375
        hold     0.4
        wake     0.525
        plates   0.5e-9
        edge     0.05e-9
        clock    0.1e-9
        kick     3.0e-9
        late     0.2e-9
        early    0.5e-9
        step     100e-12
    }

    # ------------------------------------------------------------------------
    # Cycle counts
    # ------------------------------------------------------------------------
    # Warm-up lets B1 converge from the predicted value at every corner.
    variable counts {
        warmup     25
        cycling    100
        drift_from 91
    }

    # Full-scale step of the measured cycles, differential volts
    variable step_input 0.2

    # ------------------------------------------------------------------------
    # Bootstrapped switch benches
    # ------------------------------------------------------------------------
    # Halving the step to 25 ps moved thd_db by 1.5 dB at tt and 1.3 dB at
    # ss -40 C on the bench's own netlist, with the figure near -86 dB, 20 dB
    # inside the row; reltol 1e-4 left a floor near -77 dBc, too close to it.
    # The tap is the sub-ADC's 5 fF on X. Run the on-resistance bench with
    # the Sparse solver: with KLU the R/C-extracted switch, whose input bus
    # holds 5 mOhm pieces, stopped ngspice with a time step too small as it
    # closed, at one corner or another for every reltol and gmin tried.
    variable switch_bench {
        cycles     31
        record     64
        warmup     4
        step       50e-12
        reltol     1e-5
        tap        5e-15
        ron_levels 9
        ron_probe  0.01
        ron_read   0.5e-9
        ron_solver sparse
    }

    # Tighten reltol tenfold on the wake bench: at the default 1e-3 a settled
    # output still moved 0.1 to 0.15 mV in the last 3 ns from solver error
    # alone, against a limit of 0.2 mV.
    variable wake_reltol 1e-4
}

# Times in ns to 1 ps, so that a long train keeps its points in order.
proc leerin::bench::pwl {points} {
    set text "pwl("
    set last -1.0
    foreach {time value} $points {
        if {$time <= $last} {
            return -code error "pwl time [format %.4g $time] does not follow [format %.4g $last]"
        }
        set last $time
        set digits [string trimright [string trimright [format %.3f [expr {$time * 1e9}]] 0] .]
        append text "${digits}n $value "
    }
    return "[string trimright $text])"
}

# ----------------------------------------------------------------------------
# Stimulus over many cycles
# ----------------------------------------------------------------------------

# Times of one conversion, from the start of its period.
proc leerin::bench::times {design} {
    variable timing
    set period  [dict get $design derived period]
    set amplify [dict get $design derived amplify]
    set wake    [expr {[dict get $timing wake] * $period}]
    return [dict create \
        period  $period \
        release [expr {[dict get $timing release] * $period}] \
        hold    [expr {[dict get $timing hold] * $period}] \
        wake    $wake \
        down    [expr {$wake + $amplify}] \
        connect [expr {$wake + [dict get $timing kick]}]]
}

# Switch control closed from a time to a time in every cycle: one PULSE
# source, or a PWL where each cycle has its own open time. A switch closed
# from the start of the period starts closed, so the operating point sees it
# closed as the cycles that follow do.
proc leerin::bench::train {design count from to {opens {}} {high 1}} {
    variable timing
    set edge   [dict get $timing edge]
    set period [dict get $design derived period]
    if {[llength [lsort -unique $opens]] == 1} {
        set to [lindex $opens 0]
        set opens {}
    }
    if {[llength $opens] == 0} {
        if {$from <= 0} {
            return [pulse $high 0 $to $edge [expr {$period - $to - $edge}] $period]
        }
        return [pulse 0 $high $from $edge [expr {$to - $from - $edge}] $period]
    }
    set points {0 0}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set start [expr {$cycle * $period}]
        set open [lindex $opens $cycle]
        if {$from <= 0 && $cycle == 0} {
            set points [list 0 $high]
        } else {
            lappend points [expr {$start + $from}] 0 [expr {$start + $from + $edge}] $high
        }
        lappend points [expr {$start + $open}] $high [expr {$start + $open + $edge}] 0
    }
    return [pwl $points]
}

# Periodic source from one level to another and back, equal edges.
proc leerin::bench::pulse {from to delay edge width period} {
    set times [lmap time [list $delay $edge $edge $width $period] {nanoseconds $time}]
    return "pulse($from $to [join $times { }])"
}

# A time in ns to 1 fs, so that a measure late in a long run keeps its
# place: four digits would put 1078.5 ns at 1079 ns.
proc leerin::bench::nanoseconds {time} {
    set digits [string trimright [format %.6f [expr {$time * 1e9}]] 0]
    return "[string trimright $digits .]n"
}

# Clock high from wake to power-down in every cycle.
proc leerin::bench::clock {design count low high} {
    variable timing
    set rise [dict get $timing clock]
    set times [times $design]
    return [pulse $low $high [dict get $times wake] $rise \
        [expr {[dict get $design derived amplify] - $rise}] [dict get $times period]]
}

# A level that changes at the start of each cycle: a constant when it never
# changes, else a PWL with a point at each change.
proc leerin::bench::levels {design values} {
    variable timing
    if {[llength [lsort -unique $values]] == 1} {
        return [lindex $values 0]
    }
    set rise [dict get $timing clock]
    set period [dict get $design derived period]
    set points [list 0 [lindex $values 0]]
    for {set cycle 1} {$cycle < [llength $values]} {incr cycle} {
        if {[lindex $values $cycle] eq [lindex $values $cycle-1]} {
            continue
        }
        set start [expr {$cycle * $period}]
        lappend points $start [lindex $values $cycle-1] [expr {$start + $rise}] [lindex $values $cycle]
    }
    return [pwl $points]
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

# Ringamp in the flip-around loop with the switched copy of the next stage.
# Each cycle names its differential input, the next stage's previous
# differential level and the time its sampling ends.
proc leerin::bench::loop_schematic {design inputs previous opens code} {
    variable timing
    set bias   [dict get $design bias]
    set vcm    [format %.4g [dict get $bias vcm]]
    set cs     [dict get $design options cs]
    set count  [llength $inputs]
    set times  [times $design]
    set period [dict get $times period]
    set plates [expr {[dict get $times release] + [dict get $timing plates]}]
    set reset_end [expr {[dict get $times connect] - [dict get $timing plates]}]
    set f {leerin::units::format}

    # ringamp symbol pins
    dict set leerin::xschem::pins ringamp.sym [leerin::xschem::symbol_pins ringamp [dict get $design ports]]

    set lines [leerin::xschem::header]
    lappend lines {*}[leerin::xschem::instance ringamp.sym 0 0 "name=xdut" [loop_nodes]]

    # supplies, clocks and inputs
    set plus  [lmap value $inputs   {format %.4g [expr {$vcm + $value / 2.0}]}]
    set minus [lmap value $inputs   {format %.4g [expr {$vcm - $value / 2.0}]}]
    set held  [lmap value $previous {format %.4g [expr {$vcm + $value / 2.0}]}]
    set heldn [lmap value $previous {format %.4g [expr {$vcm - $value / 2.0}]}]
    set x -600
    foreach {name net value} [list \
        V1  vdd   "\{vdd\}" \
        V2  vcm   $vcm \
        V3  vbp   [clock $design $count "\{vdd\}" [format %.4g [dict get $bias vbp]]] \
        V4  vbn   [clock $design $count 0 [format %.4g [dict get $bias vbn]]] \
        V5  en    [clock $design $count 0 "\{vdd\}"] \
        V6  enb   [clock $design $count "\{vdd\}" 0] \
        V7  inp   [levels $design $plus] \
        V8  inn   [levels $design $minus] \
        V9  sx    [train $design $count 0 [dict get $times release]] \
        V10 sb    [train $design $count 0 $plates] \
        V11 sa    [train $design $count [dict get $times hold] [expr {$period - [dict get $timing plates]}]] \
        V12 sh    [train $design $count [dict get $times hold] [dict get $times wake]] \
        V13 fl    [train $design $count [expr {[dict get $times wake] + [dict get $timing edge]}] \
                       [expr {$period - [dict get $timing plates]}]] \
        V14 nx    [train $design $count [dict get $times connect] {} $opens] \
        V15 rs    [train $design $count [dict get $timing plates] $reset_end] \
        V16 prevp [levels $design $held] \
        V17 prevn [levels $design $heldn] \
        V18 start "\{b1_start\}"] {
        set value [string map [list "\{" "\\\{" "\}" "\\\}"] $value]
        lappend lines {*}[leerin::xschem::instance vsource.sym $x 0 "name=$name value=\"$value\"" \
            [dict create p $net m 0]]
        incr x -100
    }

    # switched capacitors of each side and the next stage's copy
    set x 300
    foreach side {p n} {
        set switches [list \
            S${side}1 x$side vcm sx \
            S${side}2 bs$side in$side sb \
            S${side}3 bs$side vcm sa \
            S${side}4 bf$side in$side sb \
            S${side}5 bf$side vcm sh \
            S${side}6 bf$side out$side fl \
            S${side}7 next$side out$side nx \
            S${side}8 next$side prev$side rs]
        foreach {name plus minus control} $switches {
            lappend lines {*}[leerin::xschem::instance switch_ngspice.sym $x 300 \
                "name=$name model=swi" [dict create P $plus M $minus CP $control CM 0]]
            incr x 100
        }
        foreach {name plus minus value} [list \
            CS$side x$side bs$side [$f $cs] \
            CF$side x$side bf$side [$f $cs] \
            CN$side next$side 0 [$f [dict get $leerin::ringamp::choices next_stage]]] {
            lappend lines {*}[leerin::xschem::instance capa.sym $x 300 "name=$name value=$value" \
                [dict create p $plus m $minus]]
            incr x 100
        }
    }

    set escaped [string map [list "\{" "\\\{" "\}" "\\\}" "\"" "\\\""] $code]
    lappend lines "C {code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value=\"$escaped\"}"
    return "[join $lines \n]\n"
}

# Bench nodes of the ringamp's ports
proc leerin::bench::loop_nodes {} {
    return [dict create VDD vdd VSS 0 INP xp INN xn OUTP outp OUTN outn EN en ENB enb \
        VBN vbn VBP vbp VCM vcm]
}

# Presets and the parameters every deck shares.
proc leerin::bench::preamble {design b1} {
    set bias [dict get $design bias]
    set vcm  [format %.4g [dict get $bias vcm]]
    return [list \
        ".param vcm=$vcm b1_start=$b1" \
        ".model swi sw vt=0.5 vh=0.01 ron=10 roff=1e12" \
        ".ic v(outp)=$vcm v(outn)=$vcm v(nextp)=$vcm v(nextn)=$vcm v(xdut.b1)=\{b1_start\} v(xdut.vb1ref)=[format %.4g [dict get $bias vb1ref]]"]
}

# Control lines that read the output common mode and B1 at the end of every
# amplify phase, and the largest error over the last cycles.
proc leerin::bench::cycle_reader {design count from {extra {}}} {
    variable timing
    set times  [times $design]
    set step   [dict get $timing step]
    set period [dict get $times period]
    set down   [dict get $times down]
    return [list \
        "let ocm = (v(outp) + v(outn)) / 2" \
        "let b1 = v(xdut.b1)" \
        "linearize ocm b1 $extra" \
        "let worst = 0" \
        "let cycle = 1" \
        "while cycle le $count" \
        "  let index = floor(((cycle - 1) * [format %.6g $period] + [format %.6g $down]) / [format %.6g $step] + 0.5)" \
        "  if index ge length(ocm)" \
        "    echo error: cycle \$&cycle lies beyond the simulated time" \
        "    let cycle = 1 / 0" \
        "  end" \
        "  let cm_mv = 1000 * (ocm\[index\] - [format %.4g [dict get $design bias vcm]])" \
        "  let b1_v = b1\[index\]" \
        "  echo cycle \$&cycle cm_mv \$&cm_mv b1 \$&b1_v" \
        "  if cycle ge $from" \
        "    if abs(cm_mv) gt worst" \
        "      let worst = abs(cm_mv)" \
        "    end" \
        "  end" \
        "  let cycle = cycle + 1" \
        "end"]
}

# Control opening: one thread, a transient over whole cycles. Run one step
# past the last cycle, so that a measure at its very end stays inside the run.
proc leerin::bench::transient {design count} {
    variable timing
    set step [dict get $timing step]
    set stop [expr {$count * [dict get $design derived period] + $step}]
    return [list ".control" "set num_threads=1" \
        "tran [leerin::units::format $step] [nanoseconds $stop]"]
}

# ----------------------------------------------------------------------------
# Gate stress of boosted devices
# ----------------------------------------------------------------------------

# A net's voltage in a bench: a port by the bench's node, ground as 0, an
# inner net by its label, the only name that survives extraction.
proc leerin::bench::probe {net nodes labels} {
    if {[dict exists $nodes $net]} {
        set node [dict get $nodes $net]
        return [expr {$node eq "0" ? "0" : "v($node)"}]
    }
    if {$net in $labels} {
        return "v(xdut.[string tolower $net])"
    }
    return -code error "$net is neither a port nor a labelled net, so no bench reaches it after extraction"
}

# Control lines that print the largest voltage from gate to source, drain
# or body over the whole run, of every transistor with a terminal on a
# boosted net. Put them before any linearize, which leaves the run's plot.
# The running maximum takes a new name at each pair, so that a net missing
# from the netlist voids the figure instead of dropping out of it.
proc leerin::bench::gate_stress {devices boosted nodes labels} {
    set pairs {}
    foreach device $devices {
        if {![dict exists $device g]} {
            continue
        }
        set nets [lmap terminal {d g s b} {dict get $device $terminal}]
        if {[llength [lmap net $nets {if {$net ni $boosted} continue; set net}]] == 0} {
            continue
        }
        set gate [dict get $device g]
        foreach terminal {s d b} {
            set other [dict get $device $terminal]
            if {$other ne $gate && [lsort [list $gate $other]] ni [lmap pair $pairs {lsort $pair}]} {
                lappend pairs [list $gate $other]
            }
        }
    }
    if {[llength $pairs] == 0} {
        return -code error "no transistor has a terminal on [join $boosted {, }]"
    }

    set lines {}
    set most ""
    set index 0
    foreach pair $pairs {
        lassign $pair gate other
        set name [string tolower "${gate}_to_$other"]
        lappend lines "let $name = vecmax(abs([probe $gate $nodes $labels] - [probe $other $nodes $labels]))"
        incr index
        if {$most eq ""} {
            lappend lines "let stress_$index = $name"
        } else {
            lappend lines "let stress_$index = $name gt $most ? $name : $most"
        }
        set most stress_$index
    }
    lappend lines "let gate_stress_v = $most" "print gate_stress_v"
    return $lines
}

# Gate stress lines of the ringamp in its loop, and of the switch in its
# benches.
proc leerin::bench::stress_of {design} {
    return [gate_stress [dict get $design devices] [leerin::ringamp::boosted] [loop_nodes] \
        [dict get $design labels]]
}

proc leerin::bench::switch_stress {part} {
    return [gate_stress [dict get $part devices] [leerin::bootsw::boosted] [switch_nodes] \
        [dict get $part labels]]
}

# ----------------------------------------------------------------------------
# Wake bench
# ----------------------------------------------------------------------------

# Warm-up cycles at mid-scale, then a full-scale step read with the next
# stage opening late, and the opposite step with it opening early. Each
# held value is read against the output at power-down, the settled value
# that the next stage should hold (review finding R12).
proc leerin::bench::wake_schematic {design} {
    variable timing
    variable counts
    variable step_input
    set warm   [dict get $counts warmup]
    set times  [times $design]
    set period [dict get $times period]
    set down   [dict get $times down]

    set inputs   [concat [lrepeat $warm 0] [list $step_input -$step_input]]
    set previous [concat [lrepeat $warm [expr {-2.0 * $step_input}]] \
                      [list [expr {-2.0 * $step_input}] [expr {2.0 * $step_input}]]]
    set opens    [concat [lrepeat $warm [expr {$down - [dict get $timing early]}]] \
                      [list [expr {$down + [dict get $timing late]}] [expr {$down - [dict get $timing early]}]]]
    set count [llength $inputs]

    set late    [expr {$warm * $period}]
    set early   [expr {($warm + 1) * $period}]
    set end     [expr {$late + $down}]
    set before  [expr {$end - 3e-9}]
    set after   [expr {$end + 1e-9}]
    set wake    [expr {$late + [dict get $times wake]}]
    set end2    [expr {$early + $down}]
    set before2 [expr {$end2 - 3e-9}]
    set after2  [expr {$end2 + 1e-9}]
    set target  [expr {2.0 * $step_input}]
    set vcm     [format %.4g [dict get $design bias vcm]]
    variable wake_reltol
    set code [join [concat [preamble $design [format %.4g [dict get $design bias b1]]] \
        [list ".option reltol=$wake_reltol"] \
        [transient $design $count] [stress_of $design] [list \
        "let vod = v(outp) - v(outn)" \
        "let vnext = v(nextp) - v(nextn)" \
        "meas tran vod_end find vod at=[nanoseconds $end]" \
        "meas tran vod_before find vod at=[nanoseconds $before]" \
        "meas tran vnext_late find vnext at=[nanoseconds $after]" \
        "meas tran vcm_end find v(outp) at=[nanoseconds $end]" \
        "meas tran vcm_endn find v(outn) at=[nanoseconds $end]" \
        "meas tran charge integ i(v1) from=[nanoseconds $wake] to=[nanoseconds $end]" \
        "meas tran vod_end_early find vod at=[nanoseconds $end2]" \
        "meas tran vod_before_early find vod at=[nanoseconds $before2]" \
        "meas tran vnext_early find vnext at=[nanoseconds $after2]" \
        "let settle_err_mv = 1000 * (vod_end - [format %.4g $target])" \
        "let settle_negative_mv = 1000 * (vod_end_early + [format %.4g $target])" \
        "let step_mv = 1000 * (vod_end - vod_before)" \
        "let step_negative_mv = 1000 * (vod_end_early - vod_before_early)" \
        "let held_late_mv = 1000 * (vnext_late - vod_end)" \
        "let cm_mv = 1000 * ((vcm_end + vcm_endn) / 2 - $vcm)" \
        "let q_wake_pc = -1e12 * charge" \
        "let held_early_mv = 1000 * (vnext_early - vod_end_early)" \
        "let hold_error_mv = abs(held_early_mv)" \
        "let last_step_mv = abs(step_mv)" \
        "if abs(step_negative_mv) gt last_step_mv" \
        "  let last_step_mv = abs(step_negative_mv)" \
        "end" \
        "print settle_err_mv settle_negative_mv step_mv step_negative_mv last_step_mv held_late_mv cm_mv q_wake_pc held_early_mv hold_error_mv" \
        ".endc"]] \n]
    return [loop_schematic $design $inputs $previous $opens $code]
}

# ----------------------------------------------------------------------------
# Cycling bench
# ----------------------------------------------------------------------------

# Mid-scale power cycles from a B1 start; the figure is built from v(B1)
# just after the start, so a preset that did not take voids the run.
proc leerin::bench::cycling_schematic {design} {
    variable timing
    variable counts
    variable step_input
    set count [dict get $counts cycling]
    set down  [dict get [times $design] down]

    set inputs   [lrepeat $count 0]
    set previous [lrepeat $count [expr {-2.0 * $step_input}]]
    set opens    [lrepeat $count [expr {$down - [dict get $timing early]}]]
    set code [join [concat [preamble $design 0] [transient $design $count] [stress_of $design] [list \
        "let asked = v(start)"] \
        [cycle_reader $design $count [dict get $counts drift_from] asked] [list \
        "let b1_at_start = b1\[1\]" \
        "let took = abs(b1_at_start - asked\[0\]) lt 0.05" \
        "let ocm_drift_mv = worst / took" \
        "print ocm_drift_mv b1_at_start" \
        ".endc"]] \n]
    return [loop_schematic $design $inputs $previous $opens $code]
}

# ----------------------------------------------------------------------------
# Edits of the cycling deck for leerin::spice::run
# ----------------------------------------------------------------------------

# Cut to a number of cycles from a B1 start, judging the last cycles.
proc leerin::bench::cut_edits {design cycles b1 {judged 10}} {
    set period [dict get $design derived period]
    return [list \
        {^(\.param vcm=\S+ b1_start=)\S+} "\\1$b1" \
        {^(tran \S+ )\S+} "\\1[leerin::units::format [expr {$cycles * $period}]]" \
        {^(while cycle le )\d+} "\\1$cycles" \
        {^(  if cycle ge )\d+} "\\1[expr {max(1, $cycles - $judged + 1)}]"]
}

# Force a labelled node of the ringamp with a source, dropping its preset.
proc leerin::bench::force_edits {node value} {
    return [list \
        "( v\\(xdut\\.$node\\)=\\S+)" "" \
        {^(\.model swi .*)$} "\\1\nVforce xdut.$node 0 $value"]
}

# ----------------------------------------------------------------------------
# Bootstrapped switch benches
# ----------------------------------------------------------------------------

# Timing frame of a switch design: the MDAC's split at its sample rate.
proc leerin::bench::switch_frame {options} {
    set period [expr {1.0 / [dict get $options fs]}]
    set amplify [expr {[dict get $leerin::ringamp::choices amplify_share] * $period}]
    return [dict create derived [dict create period $period amplify $amplify]]
}

# Bench nodes of the switch's ports
proc leerin::bench::switch_nodes {} {
    return [dict create VDD vdd VSS 0 CK ck IN in OUT bottom]
}

# Switch, sampling capacitor, X switch and the plates' move to VCM.
proc leerin::bench::switch_schematic {ports sources capacitors switches code} {
    dict set leerin::xschem::pins bootsw.sym [leerin::xschem::symbol_pins bootsw $ports]
    set lines [leerin::xschem::header]
    lappend lines {*}[leerin::xschem::instance bootsw.sym 0 0 "name=xdut" [switch_nodes]]
    set x -600
    foreach {name net value} $sources {
        set value [string map [list "\{" "\\\{" "\}" "\\\}"] $value]
        lappend lines {*}[leerin::xschem::instance vsource.sym $x 0 "name=$name value=\"$value\"" \
            [dict create p $net m 0]]
        incr x -100
    }
    set x 300
    foreach {name plus minus value} $capacitors {
        lappend lines {*}[leerin::xschem::instance capa.sym $x 300 "name=$name value=$value" \
            [dict create p $plus m $minus]]
        incr x 100
    }
    foreach {name plus minus control} $switches {
        lappend lines {*}[leerin::xschem::instance switch_ngspice.sym $x 300 \
            "name=$name model=swi" [dict create P $plus M $minus CP $control CM 0]]
        incr x 100
    }
    set escaped [string map [list "\{" "\\\{" "\}" "\\\}" "\"" "\\\""] $code]
    lappend lines "C {code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value=\"$escaped\"}"
    return "[join $lines \n]\n"
}

# A full-scale sine of 31 cycles in 64 conversions, just below Nyquist at
# any rate, sampled on the bottom plate as in the MDAC: X opens first, the
# switch after it, then the plate moves to VCM and X holds the sample until
# the amplify phase would start.
proc leerin::bench::thd_schematic {part} {
    variable timing
    variable switch_bench
    dict with switch_bench {}
    set options [dict get $part options]
    set f {leerin::units::format}
    set frame  [switch_frame $options]
    set times  [times $frame]
    set period [dict get $times period]
    set count  [expr {$warmup + $record}]
    set fin    [expr {$cycles * [dict get $options fs] / $record}]
    set vcm    0.6
    set amplitude [dict get $leerin::bootsw::choices amplitude]
    set release [dict get $times release]
    set opened [expr {$release + [dict get $timing plates]}]

    set sources [list \
        V1 vdd "\{vdd\}" \
        V2 vcm $vcm \
        V3 in  "sin($vcm $amplitude [format %.10g $fin])" \
        V4 ck  [train $frame $count 0 $opened {} "\{vdd\}"] \
        V5 sx  [train $frame $count 0 $release] \
        V6 sb  [train $frame $count [dict get $times hold] [expr {$period - [dict get $timing plates]}]]]
    set capacitors [list CS bottom x [$f [dict get $options cs]] CT x 0 [$f $tap]]
    set switches [list S1 x vcm sx S2 bottom vcm sb]
    set code [join [concat [list \
        ".model swi sw vt=0.5 vh=0.01 ron=10 roff=1e12" \
        ".option reltol=$reltol" \
        ".control" "set num_threads=1" \
        "tran [$f $step] [nanoseconds [expr {$count * $period}]]"] \
        [switch_stress $part] [list \
        "let held = $vcm - v(x)" \
        "linearize held" \
        "echo coherent cycles $cycles count $record" \
        "let sample = 0" \
        "while sample lt $record" \
        "  let index = floor(((sample + $warmup) * [format %.6g $period] + [format %.6g [dict get $times wake]]) / [format %.6g $step] + 0.5)" \
        "  if index ge length(held)" \
        "    echo error: sample \$&sample lies beyond the simulated time" \
        "    let sample = 1 / 0" \
        "  end" \
        "  let value = held\[index\]" \
        "  echo sample \$&sample \$&value" \
        "  let sample = sample + 1" \
        "end" \
        "let fin_mhz = [format %.8g [expr {$fin * 1e-6}]]" \
        "print fin_mhz" \
        ".endc"]] \n]
    return [switch_schematic [leerin::bootsw::ports] $sources $capacitors $switches $code]
}

# The switch closed at one level per cycle, 10 mV across it, read late in
# the sample phase. The first cycle repeats the lowest level as warm-up.
proc leerin::bench::ron_schematic {part} {
    variable timing
    variable switch_bench
    dict with switch_bench {}
    set options [dict get $part options]
    set f {leerin::units::format}
    set frame  [switch_frame $options]
    set times  [times $frame]
    set period [dict get $times period]
    set choices $leerin::bootsw::choices
    set low    [dict get $choices input_low]
    set high   [dict get $choices input_high]
    set levels [list [format %.4g $low]]
    for {set index 0} {$index < $ron_levels} {incr index} {
        lappend levels [format %.4g [expr {$low + ($high - $low) * $index / ($ron_levels - 1.0)}]]
    }
    set count  [llength $levels]
    set below  [lmap level $levels {format %.4g [expr {$level - $ron_probe / 2.0}]}]
    set above  [lmap level $levels {format %.4g [expr {$level + $ron_probe / 2.0}]}]
    set opened [expr {[dict get $times release] + [dict get $timing plates]}]
    set read   [expr {[dict get $times release] - $ron_read}]

    set sources [list \
        V1 vdd "\{vdd\}" \
        V2 in  [levels $frame $below] \
        V3 far [levels $frame $above] \
        V4 ck  [train $frame $count 0 $opened {} "\{vdd\}"]]
    set code [join [concat [list \
        "Vsense far bottom 0" \
        ".option reltol=$reltol $ron_solver" \
        ".control" "set num_threads=1" \
        "tran [$f $step] [nanoseconds [expr {$count * $period}]]"] \
        [switch_stress $part] [list \
        "let current = i(vsense)" \
        "linearize current" \
        "let cycle = 1" \
        "let least = 1e12" \
        "let most = 0" \
        "let total = 0" \
        "while cycle lt $count" \
        "  let index = floor((cycle * [format %.6g $period] + [format %.6g $read]) / [format %.6g $step] + 0.5)" \
        "  if index ge length(current)" \
        "    echo error: cycle \$&cycle lies beyond the simulated time" \
        "    let cycle = 1 / 0" \
        "  end" \
        "  let ron = $ron_probe / abs(current\[index\])" \
        "  echo level \$&cycle ron_ohm \$&ron" \
        "  let total = total + ron" \
        "  if ron lt least" \
        "    let least = ron" \
        "  end" \
        "  if ron gt most" \
        "    let most = ron" \
        "  end" \
        "  let cycle = cycle + 1" \
        "end" \
        "let ron_mean_ohm = total / [expr {$count - 1}]" \
        "let ron_flatness_pct = 100 * (most - least) / ron_mean_ohm" \
        "let ron_max_ohm = most" \
        "print ron_mean_ohm ron_max_ohm ron_flatness_pct" \
        ".endc"]] \n]
    return [switch_schematic [leerin::bootsw::ports] $sources {} {} $code]
}

proc leerin::bench::write_switch {folder part} {
    leerin::design::put [file join $folder xschem bootsw_thd.sch] [thd_schematic $part]
    leerin::design::put [file join $folder xschem bootsw_ron.sch] [ron_schematic $part]
}

proc leerin::bench::write {folder design} {
    leerin::design::put [file join $folder xschem ringamp_wake.sch] [wake_schematic $design]
    leerin::design::put [file join $folder xschem ringamp_cycling.sch] [cycling_schematic $design]
}
