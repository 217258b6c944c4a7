#!/usr/bin/env tclsh
# ============================================================================
# settling.tcl  Extracted wake-bench settling of sizing variants
# ============================================================================

namespace eval study {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    variable figures {last_step_mv hold_error_mv settle_err_mv}

    # Each variant changes the sized design's choices, and nothing else.
    variable variants {
        sized          {}
        first_stages   {diode_ratio 3.0 l_diode_n 0.3e-6 l_diode_p 0.5e-6
                        stage2_fanout 4.0 w_resistor_p 1.0e-6 vbp 0.4}
        stage2_small   {stage2_fanout 4.0}
        stage2_large   {stage2_fanout 8.0}
        resistor_small {w_resistor_p 0.8e-6}
        cm_gate_small  {cm_share 0.25}
        feedback_small {feedback_share 0.15}
    }
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# One variant
# ----------------------------------------------------------------------------

# Size and draw with the variant's choices, in a folder of its own.
proc study::build {name changes out} {
    set saved $leerin::ringamp::choices
    set leerin::ringamp::choices [dict merge $saved $changes]
    set folder [file join $out $name ra1]
    file delete -force $folder
    set code [catch {
        foreach command [list [list size ringamp -stage mdac1p5 -out $folder] [list layout $folder]] {
            if {[leerin::cli::main $command] != 0} {
                error "leerin [lindex $command 0] failed"
            }
        }
    } message]
    set leerin::ringamp::choices $saved
    if {$code} {
        return -code error "$name: $message"
    }
    return $folder
}

# The wake bench on the extracted netlist at every corner, side by side.
proc study::measure {config out name} {
    variable corners
    variable figures
    set jobs {}
    foreach corner $corners {
        lappend jobs $corner [open "|signoff sim $config ringamp_wake --corner $corner --out [file join $out $name sim.$corner] 2>@1" r]
    }
    foreach {corner job} $jobs {
        set text [read $job]
        catch {close $job}
        leerin::design::put [file join $out $name $corner.txt] $text
    }
    set rows {}
    foreach corner $corners {
        set text [leerin::netlist::read_file [file join $out $name $corner.txt]]
        set row [list $name $corner]
        foreach figure $figures {
            if {![regexp "$figure=(\[-+0-9.eE\]+)" $text -> value]} {
                return -code error "$name at $corner printed no $figure"
            }
            lappend row [format %.3f $value]
        }
        lappend rows $row
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc study::main {out} {
    variable variants
    variable figures
    set rows {}
    foreach {name changes} $variants {
        set folder [build $name $changes $out]
        set config [configuration $folder $out $name]
        lappend rows {*}[measure $config $out $name]
        puts stderr "$name done"
    }
    # table, in a file of its own beside the runs' output
    set lines [list "| Variant | Corner | [join $figures { | }] |" "|---|---|[string repeat ---:| [llength $figures]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    leerin::design::put [file join $out table.md] "[join $lines \n]\n"
}

if {[llength $argv] != 1} {
    puts stderr "usage: settling.tcl RUN_FOLDER, which receives table.md"
    exit 2
}
cd $root
study::main [file normalize [lindex $argv 0]]
