# ============================================================================
# layout.test  Layout runs on good and broken design folders
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set folder [file join [temporaryDirectory] layout]
file delete -force $folder
leerin_run size ringamp -stage mdac1p5 -out $folder

proc edit_design {path script} {
    set channel [open [file join $path design.json] r]
    set text [read $channel]
    close $channel
    set text [apply [list text $script] $text]
    set channel [open [file join $path design.json] w]
    puts -nonewline $channel $text
    close $channel
}

test layout-1 {layout writes the three views of both cells} -body {
    set result [leerin_run layout $folder]
    list [lindex $result 0] [lmap view {ringamp.mag ringamp.gds ringamp.lef bootsw.mag bootsw.gds bootsw.lef} {
        file exists [file join $folder layout $view]
    }]
} -result {0 {1 1 1 1 1 1}}

# Review finding R4: the switch that layout draws is the one size recorded.
test layout-4 {layout draws the switch variant that size ringamp recorded} -setup {
    set native [file join [temporaryDirectory] native]
    file delete -force $native
    leerin_run size ringamp -stage mdac1p5 -switch native -out $native
} -body {
    set result [leerin_run layout $native]
    set channel [open [file join $native layout bootsw.json] r]
    set list [json::json2dict [read $channel]]
    close $channel
    set switch [lsearch -inline -index 1 [lmap device [dict get $list devices] {list [dict get $device model] [dict get $device name]}] MSWITCH]
    set text [leerin::netlist::read_file [file join $native layout bootsw.mag]]
    list [lindex $result 0] [lindex $switch 0] [regexp {use sky130_fd_pr__nfet_03v3_nvt_\S+\s+MSWITCH} $text]
} -cleanup {
    file delete -force $native
} -result {0 sky130_fd_pr__nfet_03v3_nvt 1}

# ----------------------------------------------------------------------------
# Wiring model against the drawn layout (review finding R21)
# ----------------------------------------------------------------------------

test wiring-1 {each node's extracted wiring within 30 % of the sizing's model} -body {
    set netlist [leerin::layout::extract $folder]
    set extracted [leerin::netlist::capacitance_file $netlist]
    concat [leerin::layout::wiring_misses $extracted $leerin::ringamp::wiring 0.3] \
        [leerin::layout::clock_misses [leerin::netlist::couplings_file $netlist] $leerin::ringamp::wiring 0.3]
} -result {}

# Model 10 fF: 12.9 and 7.1 fF pass, 13.1 and 6.9 fF miss, on either side.
test wiring-2 {a node just past 30 % on either side misses} -body {
    set model {a 10e-15 stage2 10e-15 output 10e-15 gate 10e-15 boost 10e-15}
    set extracted {AP 12.9e-15 AN 13.1e-15 BPP 7.1e-15 BNP 6.9e-15 BPN 10e-15 BNN 10e-15 OUTP 10e-15 OUTN 10e-15
                   GATEAP 10e-15 GATEAN 10e-15 GATESP 10e-15 GATESN 10e-15 BOOSTAP 10e-15 BOOSTAN 10e-15 BOOSTSP 10e-15 BOOSTSN 10e-15}
    leerin::layout::wiring_misses $extracted $model 0.3
} -result {{AN 13.1 fF against 10.0 fF} {BNP 6.9 fF against 10.0 fF}}

test wiring-3 {an extraction without a node fails} -body {
    leerin::layout::wiring_misses {AP 1e-15} {a 1e-15 stage2 1e-15 output 1e-15 gate 1e-15 boost 1e-15} 0.3
} -returnCodes error -result {the extraction has no node AN}

# Model 1 fF: 1.29 and 0.71 fF pass, 1.31 and 0.69 fF miss; a rising clock counts against.
test wiring-4 {a line's clock coupling just past 30 % on either side misses} -body {
    set couplings [dict create {ENB GATEAP} 1.29e-15 {ENB GATEAN} 1.51e-15 {EN GATEAN} 0.2e-15 \
                       {EN GATESP} 0.71e-15 {EN GATESN} 0.69e-15]
    leerin::layout::clock_misses $couplings {clock 1e-15} 0.3
} -result {{GATEAN 1.31 fF against 1.00 fF} {GATESN 0.69 fF against 1.00 fF}}

test wiring-5 {an extraction without a line or a model without the class fails} -body {
    set couplings [dict create {ENB GATEAP} 1e-15 {ENB GATEAN} 1e-15 {EN GATESP} 1e-15]
    list [catch {leerin::layout::clock_misses $couplings {clock 1e-15} 0.3} message] $message \
         [catch {leerin::layout::clock_misses [dict set couplings {EN GATESN} 1e-15] {} 0.3} other] $other
} -result {1 {the extraction has no node GATESN} 1 {the wiring model has no class 'clock'}}

test layout-2 {a device without its width fails and keeps the earlier views} -setup {
    set broken [file join [temporaryDirectory] broken]
    file delete -force $broken
    file copy $folder $broken
    set before [file mtime [file join $broken layout ringamp.gds]]
    edit_design $broken {regsub {"w"\s*:\s*[0-9.eE+-]+,} $text ""}
    after 1100
} -body {
    set result [leerin_run layout $broken]
    list [lindex $result 0] [expr {[file mtime [file join $broken layout ringamp.gds]] == $before}]
} -result {1 1}

test layout-3 {a garbled design.json fails before magic runs} -setup {
    edit_design $broken {string range $text 0 200}
} -body {
    leerin_run layout $broken
} -result [list 2 "leerin: layout: [file join [temporaryDirectory] broken] holds an unreadable design.json; allowed: a folder written by leerin size ringamp or size bootsw"]

file delete -force $folder $broken
cleanupTests
