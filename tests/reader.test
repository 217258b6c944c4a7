# ============================================================================
# reader.test  The cycle reader of the power-cycled benches
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

set runs [file join [temporaryDirectory] reader]
file delete -force $runs

# 40 ns periods, power-down 39 ns into each, VCM at 0.6 V
set design [dict create derived [dict create period 40e-9 amplify 18e-9] bias [dict create vcm 0.6]]

# Outputs whose common mode steps to a given error at the start of each
# period, a node xdut.b1, and the reader over some cycles.
proc reader {name errors count from} {
    global design runs
    set points {}
    set cycle 0
    foreach error $errors {
        set level [expr {0.6 + $error / 1000.0}]
        if {$cycle == 0} {
            lappend points 0 $level
        } else {
            lappend points [expr {$cycle * 40e-9}] $previous [expr {$cycle * 40e-9 + 0.1e-9}] $level
        }
        set previous $level
        incr cycle
    }
    set stop [expr {[llength $errors] * 40}]
    set lines [list "* reader $name" \
        "Vp outp 0 [leerin::bench::pwl $points]" \
        "Vn outn 0 [leerin::bench::pwl $points]" \
        ".subckt holder drive" "R1 drive b1 1k" "R2 b1 0 1k" ".ends" \
        "xdut bdrive holder" "Vb bdrive 0 1.0" \
        ".control" "set num_threads=1" "tran 100p ${stop}n"]
    lappend lines {*}[leerin::bench::cycle_reader $design $count $from] "print worst" ".endc" ".end"
    set deck [file join $runs $name.spice]
    leerin::design::put $deck "[join $lines \n]\n"
    set log [leerin::spice::run $deck tt [file join $runs $name]]
    return [list [format %.3f [dict get [leerin::spice::figures $log] worst]] \
                 [llength [leerin::spice::cycles $log]]]
}

test reader-1 {the largest error is the last of the counted cycles} -body {
    reader rising {1 2 3 4 5} 5 3
} -result {5.000 5}

test reader-2 {the largest error is the first counted cycle; earlier ones do not count} -body {
    reader falling {50 9 8 7 6} 5 3
} -result {8.000 5}

test reader-3 {a negative error counts by its size} -body {
    reader negative {0 0 -9 4 2} 5 3
} -result {9.000 5}

test reader-4 {a cycle beyond the simulated time fails} -body {
    reader short {1 2 3 4 5} 6 3
} -returnCodes error -match glob -result {ngspice at tt*}

test reader-5 {a garbled cycle line fails} -body {
    leerin::spice::cycles "cycle 3 cm_mv 1.5 b1"
} -returnCodes error -result {garbled cycle line: cycle 3 cm_mv 1.5 b1}

file delete -force $runs
cleanupTests
