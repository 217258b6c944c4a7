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

# Layout views with their times, set in the past so that a rewrite shows.
proc backdate {path} {
    foreach view [glob -directory [file join $path layout] -types f *] {
        file mtime $view [expr {[clock seconds] - 3600}]
    }
}

proc views {path} {
    lmap view [lsort [glob -nocomplain -directory [file join $path layout] *]] {
        list [file tail $view] [file mtime $view]
    }
}

proc leftovers {path} {
    glob -nocomplain -tails -directory $path layout.new*
}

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

# ----------------------------------------------------------------------------
# Balance of the halves
# ----------------------------------------------------------------------------

test balance-1 {node A couples to both inputs alike in the two halves} -body {
    leerin::layout::balance_misses [leerin::netlist::couplings_file [leerin::layout::extract $folder]] 0.05e-15
} -result {}

# 0.049 fF apart passes, 0.051 fF misses, with either half the larger.
test balance-2 {a pair just past 0.05 fF misses, in either order} -body {
    set couplings [dict create {AP INP} 3.600e-15 {AN INN} 3.551e-15 {AP INN} 0.370e-15 {AN INP} 0.421e-15]
    set swapped   [dict create {AP INP} 3.549e-15 {AN INN} 3.600e-15 {AP INN} 0.419e-15 {AN INP} 0.370e-15]
    list [leerin::layout::balance_misses $couplings 0.05e-15] [leerin::layout::balance_misses $swapped 0.05e-15]
} -result {{{AP-INN 0.370 fF against AN-INP 0.421 fF}} {{AP-INP 3.549 fF against AN-INN 3.600 fF}}}

test balance-3 {an extraction without a coupling fails} -body {
    leerin::layout::balance_misses [dict create {AP INP} 1e-15 {AN INN} 1e-15 {AP INN} 1e-15] 0.05e-15
} -returnCodes error -result {the extraction has no coupling between AN and INP}

test layout-2 {a device without its width fails before magic and keeps the earlier views} -setup {
    set broken [file join [temporaryDirectory] broken]
    file delete -force $broken
    file copy $folder $broken
    backdate $broken
    set before [views $broken]
    edit_design $broken {regsub {"w"\s*:\s*[0-9.eE+-]+,} $text ""}
} -body {
    set result [leerin_run layout $broken]
    list {*}$result [leftovers $broken] [expr {[views $broken] eq $before}]
} -result [list 2 "leerin: layout: [file join [temporaryDirectory] broken design.json]: devices\[0\].w is missing" {} 1]

test layout-3 {a garbled design.json fails before magic runs} -setup {
    edit_design $broken {string range $text 0 200}
} -body {
    leerin_run layout $broken
} -result [list 2 "leerin: layout: [file join [temporaryDirectory] broken] holds an unreadable design.json; allowed: a folder written by leerin size ringamp or size bootsw"]

# ----------------------------------------------------------------------------
# Garbled values, refused before magic runs (issue 14)
# ----------------------------------------------------------------------------

set garbled [file join [temporaryDirectory] garbled]
file delete -force $garbled
file copy $folder $garbled
backdate $garbled
set channel [open [file join $folder design.json] r]
set pristine [json::json2dict [read $channel]]
close $channel

proc device_set {design part index key value} {
    set devices [dict get $design {*}$part devices]
    set device [lindex $devices $index]
    dict set device $key $value
    lset devices $index $device
    dict set design {*}$part devices $devices
    return $design
}

proc index_of {design part name} {
    lsearch -exact [lmap device [dict get $design {*}$part devices] {dict get $device name}] $name
}

# The good design changed by a script on its dictionary.
proc garble {script} {
    global pristine
    apply [list design $script] $pristine
}

proc write_design {path design} {
    set channel [open [file join $path design.json] w]
    puts $channel [leerin::design::encode $design]
    close $channel
}

# Status, message, fresh folders left and whether the earlier views stand.
proc planted {script} {
    global garbled
    write_design $garbled [garble $script]
    set before [views $garbled]
    set result [leerin_run layout $garbled]
    list {*}$result [leftovers $garbled] [expr {[views $garbled] eq $before}]
}

proc refused {text} {
    global garbled
    list 2 "leerin: layout: [file join $garbled design.json]: $text" {} 1
}

# Message of the check on a garbled design, empty when it passes.
proc refusal {script} {
    catch {leerin::layout::check_design design.json [garble $script]} message
    string map {"layout: design.json: " ""} $message
}

set resistor [index_of $pristine {} MRN_P]
set feedback [index_of $pristine {} CFB_P]

test garbled-1 {a text width in the ringamp} -body {
    planted {device_set $design {} 0 w banana}
} -result [refused {devices[0].w 'banana' is not a number}]

test garbled-2 {a text width in the bootsw part} -body {
    planted {device_set $design bootsw 0 w banana}
} -result [refused {bootsw.devices[0].w 'banana' is not a number}]

test garbled-3 {no device list in the ringamp} -body {
    planted {dict unset design devices}
} -result [refused {devices is missing}]

test garbled-4 {no device list in the bootsw part} -body {
    planted {dict unset design bootsw devices}
} -result [refused {bootsw.devices is missing}]

test garbled-5 {a negative width in the ringamp} -body {
    planted {device_set $design {} 0 w -4.2e-7}
} -result [refused {devices[0].w '-4.2e-07' is not a positive number}]

test garbled-6 {a negative width in the bootsw part} -body {
    planted {device_set $design bootsw 0 w -4.2e-7}
} -result [refused {bootsw.devices[0].w '-4.2e-07' is not a positive number}]

# 0.69 um keeps to the native's own 0.5 um but not to the 0.7 um of a sleep path.
test garbled-7 {the dead-zone native just shorter than a sleep device may be} -body {
    planted {device_set $design {} [index_of $design {} MRN_P] l 0.69e-6}
} -result [refused "devices\[$resistor\].l '6.9e-07' leaves MRN_P with L 690nm outside 700nm to 900nm"]

test garbled-8 {the switch just shorter than its least length} -body {
    planted {device_set $design bootsw 0 l 0.14e-6}
} -result [refused {bootsw.devices[0].l '1.4e-07' leaves MSWITCH with L 140nm outside 150nm to 20um}]

test garbled-9 {a text width in a bootsw folder leaves no layout behind} -setup {
    set switch [file join [temporaryDirectory] switch]
    file delete -force $switch
    leerin_run size bootsw -out $switch
    edit_design $switch {regsub {"w"(\s*):\s*[0-9.eE+-]+,} $text {"w"\1: "banana",}}
} -body {
    set result [leerin_run layout $switch]
    list {*}$result [glob -nocomplain -tails -directory $switch layout*]
} -cleanup {
    file delete -force $switch
} -result [list 2 "leerin: layout: [file join [temporaryDirectory] switch design.json]: devices\[0\].w 'banana' is not a number" {}]

test garbled-10 {every other key is checked} -body {
    list \
        [refusal {device_set $design {} 0 model sky130_fd_pr__nfet_01v8}] \
        [refusal {device_set $design {} 0 nf 2.5}] \
        [refusal {device_set $design bootsw 0 nf 0}] \
        [refusal {device_set $design {} 0 g ""}] \
        [refusal {device_set $design {} [index_of $design {} CFB_P] c1 "C B"}] \
        [refusal {device_set $design {} 0 half Q}] \
        [refusal {device_set $design {} 1 name M1P_P}] \
        [refusal {dict set design devices [lmap device [dict get $design devices] {dict remove $device role}]}] \
        [refusal {dict set design bootsw devices {}}] \
        [refusal {dict unset design bootsw}] \
        [refusal {dict lappend design labels FLOATING}] \
        [refusal {dict set design bootsw ports {VDD CK IN OUT}}] \
        [refusal {device_set $design {} 0 w NaN}] \
        [refusal {device_set $design {} [index_of $design {} MRN_P] l 0.7e-6}]
} -result [list \
    {devices[0].model 'sky130_fd_pr__nfet_01v8' is not one of the block's devices} \
    {devices[0].nf '2.5' is not a positive whole number} \
    {bootsw.devices[0].nf '0' is not a positive whole number} \
    {devices[0].g '' is not a name} \
    "devices\[$feedback\].c1 'C B' is not a name" \
    {devices[0].half 'Q' is not P, N or empty} \
    {devices[1].name 'M1P_P' is listed twice} \
    {devices[0].role is missing} \
    {bootsw.devices holds no device} \
    {bootsw is missing} \
    "labels\[[llength [leerin::ringamp::labels]]\] 'FLOATING' is no net of the devices" \
    {bootsw.ports 'VDD CK IN OUT' lack VSS} \
    {devices[0].w 'NaN' is not a number} \
    {}]

test garbled-11 {a design.json that holds no object fails before magic runs} -body {
    edit_design $garbled {return {[1, 2, 3]}}
    leerin_run layout $garbled
} -result [list 2 "leerin: layout: $garbled holds an unreadable design.json; allowed: a folder written by leerin size ringamp or size bootsw"]

test garbled-12 {a failure in magic leaves no fresh folder and keeps the earlier views} -body {
    set result [planted {device_set $design {} 1 b VDD}]
    list [lindex $result 0] [string match {*M1N_P: body VDD, but this layout ties it to VSS*} [lindex $result 1]] {*}[lrange $result 2 3]
} -result {1 1 {} 1}

file delete -force $folder $broken $garbled
cleanupTests
