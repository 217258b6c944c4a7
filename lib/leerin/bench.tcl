# ============================================================================
# bench.tcl  Wake-up bench of the ringamp in a gain-of-2 loop
# ============================================================================

namespace eval leerin::bench {

    # ------------------------------------------------------------------------
    # Timing of the wake bench, seconds
    # ------------------------------------------------------------------------
    # X is released before the bottom plates move (bottom-plate sampling),
    # and the ringamp wakes 2 ns into the run. The print step also caps the
    # time step; halving it to 50 ps moved settle_err_mv by 0.04 mV on the
    # extracted ringamp at tt, and 10 ps costs seven times the CPU.
    variable timing {
        release  0.5e-9
        hold     1.0e-9
        wake     2.0e-9
        edge     0.05e-9
        kick     3.0e-9
        late     0.2e-9
        early    0.5e-9
        step     100e-12
    }
}

proc leerin::bench::pwl {points} {
    set text "pwl("
    foreach {time value} $points {
        if {[string is double -strict $time]} {
            set time [leerin::units::format $time]
        }
        append text "$time $value "
    }
    return "[string trimright $text])"
}

# Switch control, closed between two times.
proc leerin::bench::window {from to} {
    variable timing
    set edge [dict get $timing edge]
    set points {0 0}
    if {$from <= 0} {
        set points {0 1}
    } else {
        lappend points $from 0 [expr {$from + $edge}] 1
    }
    if {$to ne ""} {
        lappend points $to 1 [expr {$to + $edge}] 0
    }
    return [pwl $points]
}

proc leerin::bench::wake_schematic {design} {
    variable timing
    dict with timing {}
    set bias [dict get $design bias]
    set amplify [dict get $design derived amplify]
    set cs [dict get $design options cs]
    set down [expr {$wake + $amplify}]
    set f {leerin::units::format}

    # ringamp symbol pins
    dict set leerin::xschem::pins ringamp.sym [leerin::xschem::symbol_pins [dict get $design ports]]

    set lines [leerin::xschem::header]
    set connections [dict create VDD vdd VSS 0 INP xp INN xn OUTP outp OUTN outn EN en ENB enb \
        VBN vbn VBP vbp VCM vcm VB1REF vcm]
    lappend lines {*}[leerin::xschem::instance ringamp.sym 0 0 "name=xdut" $connections]

    # supplies and bias
    set x -600
    foreach {name net value} [list \
        V1 vdd "\{vdd\}" \
        V2 vcm [format %.4g [dict get $bias vcm]] \
        V3 vbp [format %.4g [dict get $bias vbp]] \
        V4 vbn [pwl [list 0 0 $wake 0 [expr {$wake + 0.1e-9}] [format %.4g [dict get $bias vbn]] \
                     $down [format %.4g [dict get $bias vbn]] [expr {$down + 0.1e-9}] 0]] \
        V5 en  [pwl [list 0 0 $wake 0 [expr {$wake + 0.1e-9}] "\{vdd\}" $down "\{vdd\}" [expr {$down + 0.1e-9}] 0]] \
        V6 enb [pwl [list 0 "\{vdd\}" $wake "\{vdd\}" [expr {$wake + 0.1e-9}] 0 $down 0 [expr {$down + 0.1e-9}] "\{vdd\}"]] \
        V7 inp "\{vcm + vin / 2\}" \
        V8 inn "\{vcm - vin / 2\}" \
        V9 sx  [window 0 $release] \
        V10 sb [window 0 $hold] \
        V11 sa [window $hold ""] \
        V12 sh [window $hold $wake] \
        V13 fl [window $wake ""] \
        V14 nx [pwl [list 0 0 [expr {$wake + $kick}] 0 [expr {$wake + $kick + $edge}] 1 \
                      "\{topen\}" 1 "\{topen + [$f $edge]\}" 0]]] {
        set value [string map [list "\{" "\\\{" "\}" "\\\}"] $value]
        lappend lines {*}[leerin::xschem::instance vsource.sym $x 0 "name=$name value=\"$value\"" \
            [dict create p $net m 0]]
        incr x -100
    }

    # switched capacitors of each side
    set x 300
    foreach side {p n} {
        set switches [list \
            S${side}1 x$side vcm sx \
            S${side}2 bs$side in$side sb \
            S${side}3 bs$side vcm sa \
            S${side}4 bf$side in$side sb \
            S${side}5 bf$side vcm sh \
            S${side}6 bf$side out$side fl \
            S${side}7 next$side out$side nx]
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

    # measurements
    set settle [expr {$down}]
    set before [expr {$down - 3e-9}]
    set after  [expr {$down + 1e-9}]
    set open_late  [expr {$down + [dict get $timing late]}]
    set open_early [expr {$down - [dict get $timing early]}]
    set stop   [expr {$down + 2e-9}]
    set step   [dict get $timing step]
    set code [join [list \
        ".param vcm=[format %.4g [dict get $bias vcm]] vin=0.2 b1_preset=[format %.4g [dict get $bias b1]]" \
        ".param topen=[$f $open_late]" \
        ".model swi sw vt=0.5 vh=0.01 ron=10 roff=1e12" \
        ".ic v(outp)=\{vcm - vin\} v(outn)=\{vcm + vin\} v(nextp)=\{vcm - vin\} v(nextn)=\{vcm + vin\} v(xdut.b1)=\{b1_preset\}" \
        ".control" \
        "set num_threads=1" \
        "tran [$f $step] [$f $stop]" \
        "let vod = v(outp) - v(outn)" \
        "let vnext = v(nextp) - v(nextn)" \
        "meas tran vod_end find vod at=[$f $settle]" \
        "meas tran vod_before find vod at=[$f $before]" \
        "meas tran vnext_late find vnext at=[$f $after]" \
        "meas tran vcm_end find v(outp) at=[$f $settle]" \
        "meas tran vcm_endn find v(outn) at=[$f $settle]" \
        "meas tran charge integ i(v1) from=[$f $wake] to=[$f $settle]" \
        "let settle_err_mv = 1000 * (vod_end - 2 * 0.2)" \
        "let step_mv = 1000 * (vod_end - vod_before)" \
        "let held_late_mv = 1000 * (vnext_late - vod_end)" \
        "let cm_mv = 1000 * ((vcm_end + vcm_endn) / 2 - [format %.4g [dict get $bias vcm]])" \
        "let q_wake_pc = -1e12 * charge" \
        "print settle_err_mv step_mv held_late_mv cm_mv q_wake_pc" \
        "alterparam topen=[$f $open_early]" \
        "reset" \
        "tran [$f $step] [$f $stop]" \
        "let vod = v(outp) - v(outn)" \
        "let vnext = v(nextp) - v(nextn)" \
        "meas tran vod_open find vod at=[$f $open_early]" \
        "meas tran vnext_early find vnext at=[$f $after]" \
        "let held_early_mv = 1000 * (vnext_early - vod_open)" \
        "let hold_error_mv = abs(held_early_mv)" \
        "print held_early_mv hold_error_mv" \
        ".endc"] \n]
    set escaped [string map [list "\{" "\\\{" "\}" "\\\}" "\"" "\\\""] $code]
    lappend lines "C {code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value=\"$escaped\"}"
    return "[join $lines \n]\n"
}

proc leerin::bench::write_wake {folder design} {
    leerin::design::put [file join $folder xschem ringamp_wake.sch] [wake_schematic $design]
}
