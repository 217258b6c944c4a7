# ============================================================================
# netlist.test  The written ringamp netlist and its device check
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases [file join $root tests cases]

proc problems {name {ports {VDD VSS A Y}}} {
    global cases
    leerin::netlist::check_file [file join $cases $name] cell $ports
}

# ----------------------------------------------------------------------------
# The check on planted netlists
# ----------------------------------------------------------------------------

test check-1 {devices within their limits pass} -body {
    problems netlist_good.spice
} -result {}

test check-2 {each device just past one limit} -body {
    problems netlist_limits.spice
} -result {{XM1 L 140nm outside 150nm to 20um} {XM2 L 340nm outside 350nm to 20um} {XM3 L 690nm outside 700nm to 900nm} {XM4 W 410nm outside 420nm to 100um} {XC1 W 1.99um outside 2um to 30um}}

test check-3 {ideal element, foreign device, missing W, missing node} -body {
    problems netlist_foreign.spice
} -result {{R1 is an ideal element} {XM1 uses sky130_fd_pr__nfet_01v8, which is not one of the block's devices} {XM2 has no numeric W} {XM3 has 3 nodes, expected 4}}

test check-4 {ports in another order} -body {
    problems netlist_good.spice {VDD VSS Y A}
} -result {{ports are 'VDD VSS A Y', expected 'VDD VSS Y A'}}

test check-5 {a netlist cut short fails} -body {
    problems netlist_cut.spice
} -returnCodes error -result {.subckt cell has no .ends}

test check-6 {a missing netlist or cell fails} -body {
    list [catch {problems missing.spice} one] $one [catch {leerin::netlist::check_file [file join $cases netlist_good.spice] other {}} two] $two
} -match glob -result {1 {no netlist at *missing.spice} 1 {no .subckt other in the netlist}}

proc sleep_of {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set data [leerin::netlist::parse [read $channel] cell]
    close $channel
    leerin::netlist::sleep_path $data VDD VSS EN ENB
}

test sleep-1 {a footer on the wrong enable leaves a path} -body {
    sleep_of sleep_leaky.spice
} -result {XM1 XM2 XM3}

# In sleep CK and GATE are low, CKB and GATEP high. MGATE at L 0.99 um
# conducts from TOP, which MCHARGE ties to VDD, into the pull-down; the
# sized switch, with MGATE at 1 um, has no path.
test sleep-bootsw-1 {the switch's gate pfet short of the standoff length leaves a path} -body {
    set channel [open [file join $cases sleep_bootsw.spice] r]
    set data [leerin::netlist::parse [read $channel] cell]
    close $channel
    list [leerin::netlist::sleep_path $data VDD VSS {CK GATE} {CKB GATEP}] \
         [leerin::netlist::sleep_path [dict replace $data devices [lmap device [dict get $data devices] {
             if {[dict get $device name] eq "XMGATE"} { dict set device parameters l 1 }
             set device
         }]] VDD VSS {CK GATE} {CKB GATEP}]
} -result {{XMCHARGE XMGATE XMRELIEF XMOFF} {}}

test sleep-2 {footers on EN cut every path; a MIM is no path} -body {
    sleep_of sleep_footed.spice
} -result {}

test sleep-3 {a replica footed on another line conducts in power-down} -body {
    sleep_of sleep_replica.spice
} -result {XMREPIP XMREPIN XMREPF}

test sleep-4 {a driver pfet on ENB 10 nm short of the standoff length counts as on} -body {
    sleep_of sleep_standoff.spice
} -result {XMBOOSTS XMDRIVESP XMDRIVESN}

test sleep-5 {a pfet on ENB without a numeric length fails} -body {
    sleep_of sleep_garbled.spice
} -returnCodes error -result {XM1 has no numeric L}

# ----------------------------------------------------------------------------
# The netlist that size writes
# ----------------------------------------------------------------------------

set folder [file join [temporaryDirectory] written]
file delete -force $folder
set sized [lindex [leerin_run size ringamp -stage mdac1p5 -out $folder] 0]
set written [file join $folder netlist schematic ringamp.spice]
set data {}
if {[file exists $written]} {
    set channel [open $written r]
    set data [leerin::netlist::parse [read $channel] ringamp]
    close $channel
}

test written-1 {size writes the folder} -body {
    list $sized [lmap path {design.json report.md xschem/ringamp.sch xschem/ringamp.sym netlist/schematic/ringamp.spice netlist/bench/ringamp_wake.spice netlist/bench/ringamp_cycling.spice} {file exists [file join $folder $path]}]
} -result {0 {1 1 1 1 1 1 1}}

test written-2 {only the allowed devices, within their limits, in port order} -body {
    leerin::netlist::check_file $written ringamp [leerin::ringamp::ports]
} -result {}

test written-3 {every device of design.json is in the netlist with its sizes} -body {
    set design [leerin::design::load $folder ringamp test]
    set found [dict create]
    foreach device [dict get $data devices] {
        dict set found [dict get $device name] [dict get $device parameters]
    }
    set wrong {}
    foreach device [dict get $design devices] {
        set name X[dict get $device name]
        if {![dict exists $found $name]} { lappend wrong "$name missing"; continue }
        foreach key {w l} {
            set netlisted [expr {[dict get $found $name $key] * 1e-6}]
            if {abs($netlisted - [dict get $device $key]) > 1e-9 * 1e-6 + 1e-4 * [dict get $device $key]} {
                lappend wrong "$name $key"
            }
        }
    }
    list [llength [dict get $data devices]] $wrong
} -result {94 {}}

test written-4 {B1 only on gates, capacitor top plates and its switches} -body {
    set places {}
    foreach device [dict get $data devices] {
        set nodes [dict get $device nodes]
        set index [lsearch -exact $nodes B1]
        if {$index < 0} { continue }
        if {[string match *cap_mim* [dict get $device model]]} {
            lappend places [expr {$index == 0 ? "top" : "bottom"}]
        } elseif {$index == 1} {
            lappend places gate
        } else {
            lappend places "switch [dict get $device name]"
        }
    }
    lsort -unique $places
} -result {gate {switch XMSBN_N} {switch XMSBN_P} {switch XMSBP_N} {switch XMSBP_P} top}

test written-5 {every supply path in power-down passes a channel held off} -body {
    leerin::netlist::sleep_path $data VDD VSS EN ENB
} -result {}

test written-6 {every netlist names the final folder, relative to the project root} -body {
    set named [leerin::design::project_path $folder]
    set wrong {}
    foreach netlist [glob -directory [file join $folder netlist] */*.spice] {
        set text [leerin::netlist::read_file $netlist]
        set first [lindex [split $text \n] 0]
        set cell [file rootname [file tail $netlist]]
        if {$first ne "** sch_path: $named/xschem/$cell.sch" || [string match *.new* $text]} {
            lappend wrong "[file tail $netlist]: $first"
        }
    }
    list [file pathtype $named] [llength [glob -directory [file join $folder netlist] */*.spice]] $wrong
} -result {relative 6 {}}

test written-7 {a folder outside the project keeps its absolute path} -body {
    leerin::design::project_path /tmp/elsewhere/ra1
} -result /tmp/elsewhere/ra1

file delete -force $folder
# ----------------------------------------------------------------------------
# Node capacitance of an extracted netlist
# ----------------------------------------------------------------------------

# AP: 2.5 + 1.5 + 0.75 fF; BPP: 1.5 + 0.25 fF; BNP 0.75 fF
test capacitance-1 {capacitors summed per node, suffixes and Magic's comment read} -body {
    set totals [leerin::netlist::capacitance_file [file join $cases capacitance.spice]]
    lmap node {AP BPP BNP VSS} {format %.3f [expr {[dict get $totals $node] * 1e15}]}
} -result {4.750 1.750 0.750 2.500}

test capacitance-2 {a capacitor without its value fails} -body {
    leerin::netlist::capacitance_file [file join $cases capacitance_garbled.spice]
} -returnCodes error -result {capacitor line not of the form 'Cname a b value': C1 AP BPP}

# AP to VSS 2.5 fF, AP to BPP 1.5 fF, the lower-case pair read as AP to BNP 0.75 fF
test capacitance-4 {capacitors summed per pair of nodes, either order} -body {
    set pairs [leerin::netlist::couplings_file [file join $cases capacitance.spice]]
    lmap pair {{AP VSS} {AP BPP} {AP BNP} {BPP VDD}} {format %.3f [expr {[dict get $pairs $pair] * 1e15}]}
} -result {2.500 1.500 0.750 0.250}

test capacitance-3 {a missing netlist and one without capacitors fail} -body {
    list [catch {leerin::netlist::capacitance_file [file join $cases none.spice]}] \
         [catch {leerin::netlist::capacitance_file [file join $cases netlist_good.spice]} message] $message \
         [catch {leerin::netlist::couplings_file [file join $cases capacitance_garbled.spice]}]
} -result {1 1 {the netlist holds no capacitor} 1}

cleanupTests
