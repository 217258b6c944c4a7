# ============================================================================
# wake.test  Wake bench figures against their own waveform
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set folder [file join [temporaryDirectory] wake]
file delete -force $folder
leerin_run size ringamp -stage mdac1p5 -out $folder

# The differential output on the print step, from the bench's own deck run
# at tt on the schematic.
proc waveform {folder run} {
    set log [leerin::spice::run [file join $folder netlist bench ringamp_wake.spice] tt $run \
        [list {^\.endc$} "linearize vod\nwrdata vod.txt vod\n.endc"]]
    set points [dict create]
    foreach line [split [leerin::netlist::read_file [file join $run vod.txt]] \n] {
        if {[llength $line] == 2} {
            dict set points [format %.1f [expr {[lindex $line 0] * 1e12}]] [lindex $line 1]
        }
    }
    list [leerin::spice::figures $log] $points
}

# The output at a time in ps, on the print step.
proc at {points picoseconds} {
    set key [format %.1f $picoseconds]
    if {![dict exists $points $key]} {
        return -code error "no point at $key ps"
    }
    dict get $points $key
}

# Conversions 26 and 27 follow the 25 warm-up cycles; the last 3 ns of each
# end at power-down, wake plus amplify into the conversion: 21 + 18 = 39 ns
# of the 40 ns period at the defaults. The figures print five digits, so
# a swapped window or sign shows unless both steps lie within 2 uV.
test wake-1 {each step is the output's change over the last 3 ns of its conversion} -body {
    set design [leerin::design::load $folder ringamp test]
    set period  [expr {[dict get $design derived period] * 1e12}]
    set amplify [expr {[dict get $design derived amplify] * 1e12}]
    set down    [expr {0.525 * $period + $amplify}]
    lassign [waveform $folder [file join [temporaryDirectory] wake_run]] figures points
    set steps {}
    foreach conversion {25 26} {
        set end [expr {$conversion * $period + $down}]
        lappend steps [expr {1000 * ([at $points $end] - [at $points [expr {$end - 3000}]])}]
    }
    lassign $steps positive negative
    set largest [expr {max(abs($positive), abs($negative))}]
    list [format %.0f $down] \
         [expr {abs([dict get $figures step_mv] - $positive) < 0.002}] \
         [expr {abs([dict get $figures step_negative_mv] - $negative) < 0.002}] \
         [expr {abs([dict get $figures last_step_mv] - $largest) < 0.002}]
} -result {39000 1 1 1}

file delete -force $folder [file join [temporaryDirectory] wake_run]
cleanupTests
