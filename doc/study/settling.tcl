#!/usr/bin/env tclsh
# ============================================================================
# settling.tcl  Wake-bench settling of the sized ringamp and its variants
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require leerin

namespace eval study {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    variable design
}

# ----------------------------------------------------------------------------
# Variants of the sized schematic
# ----------------------------------------------------------------------------

# Edits that scale the widths of devices of both halves, fingers kept.
proc study::scaled {factor names} {
    variable design
    set edits {}
    foreach device [dict get $design devices] {
        set base [regsub {_[PN]$} [dict get $device name] ""]
        if {$base ni $names} {
            continue
        }
        set width [format %.2f [expr {[dict get $device w] * $factor * 1e6}]]
        lappend edits "(?n)^(X[dict get $device name] .* W=)\\S+" "\\1$width"
    }
    return $edits
}

# Amplify level of VBN, the native branch's gate, as one new source line.
proc study::native_gate {bench level} {
    set text [leerin::spice::join_lines [leerin::netlist::read_file $bench]]
    if {![regexp -line {^V4 vbn 0 pwl\(.*\)$} $text line]} {
        return -code error "the wake bench has no VBN source"
    }
    regsub -all {(?:^| )1\.2(?= |\))} $line " $level" line
    return [list {(?n)^V4 vbn 0 pwl\(.*\)$} [string map {\\ \\\\ & \\&} $line]]
}

proc study::variants {bench} {
    return [list \
        sized       {} \
        stage2_x2   [scaled 2.0 {M2P M2N MRP MTRIPP MTRIPN}] \
        output_x2   [scaled 2.0 {M3P M3N MF3 M2P M2N MRP MTRIPP MTRIPN}] \
        native_0v5  [native_gate $bench 0.5] \
        lvt_branch  [list {(?n)^(XMRN_[PN] .*) sky130_fd_pr__nfet_03v3_nvt L=\S+} {\1 sky130_fd_pr__nfet_01v8_lvt L=0.5}]]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc study::main {folder out} {
    variable corners
    variable design
    set design [leerin::design::load $folder ringamp study]
    set bench  [file join $folder netlist bench ringamp_wake.spice]
    set rows {}
    foreach {name edits} [variants $bench] {
        foreach corner $corners {
            set log [leerin::spice::run $bench $corner [file join $out $name $corner] $edits]
            set figures [leerin::spice::figures $log]
            foreach key {last_step_mv settle_err_mv hold_error_mv} {
                if {![dict exists $figures $key]} {
                    return -code error "$name at $corner printed no $key"
                }
            }
            lappend rows [list $name $corner {*}[lmap key {last_step_mv settle_err_mv hold_error_mv} {
                format %.3f [dict get $figures $key]
            }]]
            puts stderr "$name $corner [lrange [lindex $rows end] 2 end]"
        }
    }

    # table
    puts "| Variant | Corner | last_step_mv | settle_err_mv | hold_error_mv |"
    puts "|---|---|---:|---:|---:|"
    foreach row $rows {
        puts "| [join $row { | }] |"
    }
}

if {[llength $argv] != 2} {
    puts stderr "usage: settling.tcl DESIGN_FOLDER RUN_FOLDER"
    exit 2
}
study::main {*}$argv
