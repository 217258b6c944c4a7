#!/usr/bin/env tclsh
# ============================================================================
# speed_cold.tcl  Speed levers of the extracted ringamp at ss and -40 C
# ============================================================================

namespace eval study {
    variable jobs 4

    # Each lever is an edit of the reduced R/C netlist in the study deck only.
    variable levers {base body native capacitance output}

    # Resistor gates in amplify: a grid at ss_cold, the least resistance at
    # ff_hot, where the first cut already crept.
    variable cold_vbn {0.5 0.6 0.7}
    variable cold_vbp {0.45 0.6 0.75}
    variable hot_vbn  1.2
    variable hot_vbp  0.0

    # Wells of the body lever in amplify; both return to their rails in
    # power-down.
    variable nwell 0.8
    variable pwell 0.3

    variable native_length 0.5
    variable capacitance_share 0.5
    variable output_share 0.5

    variable wake {last_step_mv step_mv step_negative_mv settle_err_mv settle_negative_mv hold_error_mv q_wake_pc}
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------

# Stage of a device from its nets: 1, 2, 3, resistor, or none.
proc study::stage {drain gate source} {
    set d [regsub {__.*$} $drain ""]
    set g [regsub {__.*$} $gate ""]
    set s [regsub {__.*$} $source ""]
    set a {AP AN}
    set b {BPP BNP BPN BNN}
    set o {OUTP OUTN}
    if {$g in {INP INN B1} || ($g in $a && $d in $a)} {
        return 1
    }
    if {$g in $a && ($d in $b || $s in $b)} {
        return 2
    }
    if {$g in $b && ($d in $o || $s in $o)} {
        return 3
    }
    if {$g in {VBN VBP}} {
        return resistor
    }
    return none
}

# A device line with its width, areas and perimeters scaled.
proc study::scale {words factor} {
    lmap word $words {
        if {[regexp {^(w|ad|as)=([-+0-9.eE]+)$} $word -> key value]} {
            format %s=%.6g $key [expr {$value * $factor}]
        } else {
            set word
        }
    }
}

# The ringamp of cells.spice with one lever applied.
proc study::lever_netlist {text lever} {
    variable nwell
    variable pwell
    variable native_length
    variable capacitance_share
    variable output_share
    set inside 0
    set edited 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt ringamp } $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            if {$lever eq "body"} {
                lappend lines "VNWELL NWELL 0 pulse(\{vdd\} $nwell 21n 0.5n 0.5n 17.4n 40n)" \
                              "VPWELL PWELL 0 pulse(0 $pwell 21n 0.5n 0.5n 17.4n 40n)"
            }
            set inside 0
        } elseif {$inside && [regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+)} $line -> drain gate source body model]} {
            set words [split $line]
            set stage [stage $drain $gate $source]
            set kind  [expr {[string match *pfet* $model] ? "p" : "n"}]
            switch -- $lever {
                body {
                    if {$stage in {1 2 3} && [string match *_lvt $model]} {
                        lset words 4 [expr {$kind eq "p" ? "NWELL" : "PWELL"}]
                        incr edited
                    }
                }
                native {
                    if {$stage == 2 && $kind eq "n"} {
                        lset words 5 sky130_fd_pr__nfet_03v3_nvt
                        set words [lmap word $words {regsub {^l=.*$} $word l=$native_length}]
                        incr edited
                    }
                }
                output {
                    if {$stage == 3 && $kind eq "p"} {
                        set words [scale $words $output_share]
                        incr edited
                    }
                }
            }
            set line [join $words]
        } elseif {$inside && $lever eq "capacitance" && [regexp {^(C\S+) (\S+) (\S+) ([-+0-9.eE]+)f$} $line -> name first second value]} {
            if {[regsub {__.*$} $first ""] in {BPP BNP BPN BNN} || [regsub {__.*$} $second ""] in {BPP BNP BPN BNN}} {
                set line [format "%s %s %s %.6gf" $name $first $second [expr {$value * $capacitance_share}]]
                incr edited
            }
        }
        lappend lines $line
    }
    if {$lever ne "base" && $edited == 0} {
        return -code error "the $lever lever found nothing to change in the netlist"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Deck edits
# ----------------------------------------------------------------------------

# The wake deck held in power-down: the operating point's supply current.
proc study::sleep_deck {text} {
    set count 0
    foreach {name net value} {V3 vbp "\{vdd\}" V4 vbn 0 V5 en 0 V6 enb "\{vdd\}"} {
        incr count [regsub -line "^$name $net 0 .*\$" $text "$name $net 0 $value" text]
    }
    set first [string first .control $text]
    set last  [string first .endc $text]
    if {$count != 4 || $first < 0 || $last < $first} {
        return -code error "the deck lacks a clock, a bias source or its control block"
    }
    set control ".control\nset num_threads=1\nop\nlet sleep_na = -1e9 * i(v1)\nprint sleep_na\n"
    return [string replace $text $first [expr {$last - 1}] $control]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Printed figures of one finished run.
proc study::read_run {folder names} {
    set status [string trim [leerin::netlist::read_file [file join $folder status.txt]]]
    set text [leerin::netlist::read_file [file join $folder output.log]]
    if {$status ne "0"} {
        return -code error "ngspice failed in $folder"
    }
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $text -> value]} {
            return -code error "$folder printed no $name"
        }
        dict set found $name $value
    }
    return $found
}

# A run folder holding the lever's netlist and a deck.
proc study::prepare {folder cells deck} {
    file mkdir $folder
    leerin::design::put [file join $folder cells.spice] $cells
    leerin::design::put [file join $folder run.sp] $deck
    return $folder
}

# The largest error figure of a wake run, in mV, that picks the best bias.
proc study::largest_error {figures} {
    set worst 0.0
    foreach name {last_step_mv settle_err_mv settle_negative_mv hold_error_mv} {
        set worst [expr {max($worst, abs([dict get $figures $name]))}]
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

proc study::main {folder out} {
    variable levers
    variable cold_vbn
    variable cold_vbp
    variable hot_vbn
    variable hot_vbp
    variable wake
    file delete -force $out
    set config [configuration $folder $out config]
    if {[catch {exec signoff sim $config ringamp_wake --corner ss_cold,ff_hot,tt --out [file join $out decks] 2>@1} text]} {
        return -code error "signoff sim failed: [lindex [split [string trim $text] \n] end]"
    }
    set init [file join $out decks spice]
    set decks [file join $out decks spec ringamp_wake]

    # run folders of every lever
    set plan {}
    foreach lever $levers {
        foreach corner {ss_cold ff_hot tt} {
            set source [file join $decks $corner]
            set cells [lever_netlist [leerin::netlist::read_file [file join $source cells.spice]] $lever]
            set deck  [leerin::netlist::read_file [file join $source run.sp]]
            set settings {}
            if {$corner eq "ss_cold"} {
                foreach vbn $cold_vbn {
                    foreach vbp $cold_vbp {
                        lappend settings [list $vbn $vbp]
                    }
                }
            } elseif {$corner eq "ff_hot"} {
                lappend settings [list $hot_vbn $hot_vbp]
            }
            foreach setting $settings {
                lassign $setting vbn vbp
                set run [prepare [file join $out runs $lever ${corner}_${vbn}_$vbp] $cells [leerin::window::biased $deck $vbn $vbp]]
                lappend plan [list $lever $corner $setting $run wake]
            }
            if {$corner ne "ss_cold"} {
                set run [prepare [file join $out runs $lever sleep_$corner] $cells [sleep_deck $deck]]
                lappend plan [list $lever $corner {} $run sleep]
            }
        }
    }
    variable jobs
    set runs [lmap item $plan {
        set run [lindex $item 3]
        list $run $run {ngspice -b run.sp} [list SPICE_USERINIT_DIR=$init]
    }]
    pool $runs $jobs

    # best bias at ss_cold, the least resistance at ff_hot
    set results [dict create]
    foreach item $plan {
        lassign $item lever corner setting run kind
        if {$kind eq "sleep"} {
            dict set results $lever sleep_$corner [dict get [read_run $run sleep_na] sleep_na]
            continue
        }
        set figures [read_run $run $wake]
        dict set results $lever grid $corner $setting $figures
        set key best_$corner
        if {![dict exists $results $lever $key] ||
            [largest_error $figures] < [largest_error [dict get $results $lever $key figures]]} {
            dict set results $lever $key [dict create setting $setting figures $figures]
        }
    }

    # tables
    set lines [list "| Lever | Corner | VBN, VBP | [join $wake { | }] |" "|---|---|---|[string repeat ---:| [llength $wake]]"]
    foreach lever $levers {
        foreach corner {ss_cold ff_hot} {
            set best [dict get $results $lever best_$corner]
            set row [lmap name $wake {format %.3f [dict get $best figures $name]}]
            lappend lines "| $lever | $corner | [join [dict get $best setting] {, }] | [join $row { | }] |"
        }
    }
    lappend lines "" "| Lever | Sleep current, tt 27 C | Sleep current, ff 85 C |" "|---|---:|---:|"
    foreach lever $levers {
        lappend lines [format "| %s | %.2f nA | %.2f nA |" $lever \
            [dict get $results $lever sleep_tt] [dict get $results $lever sleep_ff_hot]]
    }
    lappend lines "" "| Lever | VBN, VBP | [join $wake { | }] |" "|---|---|[string repeat ---:| [llength $wake]]"
    foreach lever $levers {
        dict for {setting figures} [dict get $results $lever grid ss_cold] {
            set row [lmap name $wake {format %.3f [dict get $figures $name]}]
            lappend lines "| $lever | [join $setting {, }] | [join $row { | }] |"
        }
    }
    tables $out $lines
}

study::command_line speed_cold.tcl
