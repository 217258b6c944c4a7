# ============================================================================
# extract.test  Reduced R/C netlists and the extract command
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases [file join $root tests cases]
set raw    [leerin::netlist::read_file [file join $cases rcx_raw.spice]]
set lumped [leerin::netlist::read_file [file join $cases rcx_lumped.spice]]

proc reduce {text {ports {VDD VSS IN OUT}}} {
    global lumped
    leerin::extract::reduce $text $lumped cell $ports
}

proc elements {netlist} {
    lsearch -all -inline -regexp [split $netlist \n] {^[RCX]}
}

# ----------------------------------------------------------------------------
# Reduction against hand calculation
# ----------------------------------------------------------------------------

# IN.n0 holds no capacitance and goes. Its star of 100, 100 and 50 ohm
# becomes a mesh: 1/(0.01 * 0.01 / 0.04) = 400 ohm from IN to IN.t0, 200 ohm
# from IN to IN.t1 and between the two terminals; IN to IN.t0 stays 200 ohm
# with IN.t1 open, 400 in parallel with 200 + 200. OUT.t0 joins OUT across
# 19.9 ohm and OUT.t1 stays across 20.1 ohm. The rails keep their 5 and 3
# ohm; the bodies join their rail, so 3 ohm meets 400 ohm in parallel,
# 2.97767 ohm. IN's 2 fF to VSS splits over its two pieces by their
# shares, 0.5 fF each in Magic's netlist; the coupling of 1 fF goes half
# over IN's pieces to OUT.t1, OUT's heaviest, and half over OUT's pieces,
# 0.25 and 0.75, to IN.t0, the first of IN's equal ones. OUT's 4 fF to VDD
# goes over OUT's pieces to VDD's own node, and its 5 aF to VSS, under the
# floor, joins the largest capacitor between OUT and VSS.
test extract-1 {the reduced netlist of a small cell meets the hand calculation} -body {
    elements [reduce $raw]
} -result [list \
    {X0 OUT IN__t0 VSS__t0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15} \
    {X1 OUT__t1 IN__t1 VDD__t0 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35} \
    {R0 IN IN__t0 400} \
    {R1 IN IN__t1 200} \
    {R2 IN__t0 IN__t1 200} \
    {R3 OUT OUT__t1 20.1} \
    {R4 VDD VDD__t0 5} \
    {R5 VSS VSS__t0 2.97767} \
    {C0 IN__t0 OUT__t1 0.625f} \
    {C1 IN__t0 OUT 0.125f} \
    {C2 IN__t0 VSS 1f} \
    {C3 OUT__t1 VDD 3f} \
    {C4 OUT__t1 VSS 0.005f} \
    {C5 OUT VDD 1f} \
    {C6 IN__t1 OUT__t1 0.25f} \
    {C7 IN__t1 VSS 1f}]

# Magic numbers pieces in an order that moves with its memory layout: the
# same cell with its pieces numbered otherwise and its lines in another
# order reduces to the same netlist.
test extract-2 {Magic's numbering of the pieces does not reach the reduced netlist} -body {
    set renamed [string map {IN.t0 IN.t9 IN.t1 IN.t0 IN.n0 IN.n5 OUT.t0 OUT.t7 OUT.t1 OUT.t3 VSS.t0 VSS.t4} $raw]
    set renamed [string map {IN.t9 IN.t1} $renamed]
    set lines [split $renamed \n]
    set first [lsearch -regexp $lines {^R0 }]
    set last  [lsearch -regexp $lines {^\.ends}]
    set shuffled [concat [lrange $lines 0 $first-1] [lreverse [lrange $lines $first $last-1]] [lrange $lines $last end]]
    expr {[reduce [join $shuffled \n]] eq [reduce $raw]}
} -result 1

test extract-3 {the subcircuit takes the schematic's ports in its order} -body {
    lsearch -inline -regexp [split [reduce $raw {OUT IN VSS VDD}] \n] {^\.subckt}
} -result {.subckt cell OUT IN VSS VDD}

# A rail keeps a resistor under the merge value that a signal net joins.
test extract-4 {a rail keeps its pieces across less than the merge value} -body {
    set text [string map {{R5 VDD VDD.t0 5} {R5 VDD VDD.t0 19.9}} $raw]
    lsearch -all -inline [elements [reduce $text]] {R* VDD *}
} -result {{R4 VDD VDD__t0 19.9}}

# ----------------------------------------------------------------------------
# Each limit, just past it
# ----------------------------------------------------------------------------

# 0.02 S to A and to A.t0: 0.0199 pF gives 0.995 ps and goes, 0.0201 pF
# gives 1.005 ps and stays.
proc quick {farads} {
    set conductances [dict create]
    leerin::extract::add conductances A A.n1 0.01
    leerin::extract::add conductances A.n1 A.t0 0.01
    set capacitances [dict create]
    leerin::extract::add capacitances A.n1 VSS $farads
    lassign [leerin::extract::eliminate $conductances $capacitances {A 1 A.t0 1 VSS 1} 1e-12 16] conductances
    dict exists $conductances A.n1
}

test extract-5 {a node just under the time constant goes, one just over stays} -body {
    list [quick 0.0199e-12] [quick 0.0201e-12]
} -result {0 1}

proc star {count} {
    set conductances [dict create]
    set kept [dict create]
    for {set index 0} {$index < $count} {incr index} {
        leerin::extract::add conductances A.n0 A.t$index 0.01
        dict set kept A.t$index 1
    }
    lassign [leerin::extract::eliminate $conductances {} $kept 1e-12 16] conductances
    dict exists $conductances A.n0
}

test extract-6 {a node of 16 resistors goes, one of 17 stays} -body {
    list [star 16] [star 17]
} -result {0 1}

# Triangle of 1 S, 1 S and x from a to c: the share is of 1 + x at a and c,
# so x = 0.0203 S lies under 2 % of 1.0203 S and x = 0.021 S does not.
proc weak {siemens} {
    set conductances [dict create]
    leerin::extract::add conductances A.a A.b 1.0
    leerin::extract::add conductances A.b A.c 1.0
    leerin::extract::add conductances A.a A.c $siemens
    dict exists [leerin::extract::prune $conductances] A.a A.c
}

test extract-7 {a mesh resistor just under the share goes, one just over stays} -body {
    list [weak 0.0203] [weak 0.021]
} -result {0 1}

# Whether the small coupling stays, and the largest one after gathering.
proc floor_case {farads} {
    set capacitances [dict create]
    leerin::extract::add capacitances A.t0 B.t0 $farads
    leerin::extract::add capacitances A.t1 B.t0 1e-15
    set gathered [leerin::extract::gather $capacitances]
    list [dict exists $gathered A.t0 B.t0] [format %.5g [dict get $gathered A.t1 B.t0]]
}

test extract-8 {a coupling just under the floor joins the largest, one just over stays} -body {
    list [floor_case 9.9e-18] [floor_case 10.1e-18]
} -result {{0 1.0099e-15} {1 1e-15}}

# ----------------------------------------------------------------------------
# Greatest in both orders
# ----------------------------------------------------------------------------

test extract-9 {the heaviest piece is found in either order} -body {
    list [leerin::extract::heaviest {A {A.t0 0.3 A.t1 0.7}} A] \
         [leerin::extract::heaviest {A {A.t0 0.7 A.t1 0.3}} A] \
         [leerin::extract::heaviest {} B]
} -result {A.t1 A.t0 B}

test extract-10 {a small coupling joins the larger of two between its nets, in either order} -body {
    set low  [dict create]
    set high [dict create]
    foreach {table first second} {low 2e-15 3e-15 high 3e-15 2e-15} {
        set capacitances [dict create]
        leerin::extract::add capacitances A.t0 B.t0 $first
        leerin::extract::add capacitances A.t1 B.t0 $second
        leerin::extract::add capacitances A.t2 B.t0 1e-18
        set $table [leerin::extract::gather $capacitances]
    }
    list [format %.4g [dict get $low A.t1 B.t0]] [format %.4g [dict get $high A.t0 B.t0]]
} -result {3.001e-15 3.001e-15}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

proc refused {text {ports {VDD VSS IN OUT}}} {
    list [catch {reduce $text $ports} message] $message
}

test extract-11 {a port without a label is refused} -body {
    refused $raw {VDD VSS IN OUT EN}
} -result {1 {Magic's netlist of cell lacks the port EN: the layout has no label for it}}

test extract-12 {a line of no known kind is refused} -body {
    refused [string map {{R8 VSS.t0 VSS.t1 400} {Q8 VSS.t0 VSS.t1 IN npn}} $raw]
} -result {1 {unexpected line in Magic's netlist of cell: Q8 VSS.t0 VSS.t1 IN npn}}

test extract-13 {a resistor value that is no number is refused} -body {
    refused [string map {{R8 VSS.t0 VSS.t1 400} {R8 VSS.t0 VSS.t1 four}} $raw]
} -result {1 {resistor value 'four' is not a number: R8 VSS.t0 VSS.t1 four}}

test extract-14 {a resistor between two nets is refused} -body {
    refused [string map {{R4 OUT OUT.t1 20.1} {R4 IN OUT.t1 20.1}} $raw]
} -result {1 {a resistor of Magic's netlist of cell joins the nets IN and OUT}}

test extract-15 {a terminal cut off from its net is refused} -body {
    refused [string map {{R4 OUT OUT.t1 20.1} {}} $raw]
} -result {1 {the reduced netlist of cell leaves OUT.t1 apart from the rest of OUT}}

test extract-16 {a netlist without a subcircuit is refused} -body {
    refused [regsub -all -line {^\.(subckt|ends).*$} $raw ""]
} -result {1 {Magic's netlist of cell has no .subckt line}}

test extract-17 {lumped capacitance on a net that the R/C netlist lacks is refused} -body {
    set lumped_saved $lumped
    set lumped [string map {{C3 OUT VSS 0.005f} {C3 EN VSS 0.005f}} $lumped]
    set result [refused $raw]
    set lumped $lumped_saved
    set result
} -result {1 {the lumped netlist of cell puts capacitance on EN, which its R/C netlist lacks}}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

set folder [file join [temporaryDirectory] extract]
file delete -force $folder
leerin_run size ringamp -stage mdac1p5 -out $folder

test extract-18 {a folder without layouts is refused in one line} -body {
    leerin_run extract $folder
} -result [list 2 "leerin: extract: no layout in [file join $folder layout]: run leerin layout first"]

leerin_run layout $folder

test extract-19 {each cell's netlist is written, and twice the same} -body {
    set first [leerin_run extract $folder]
    set texts [lmap cell {ringamp bootsw} {leerin::netlist::read_file [file join $folder netlist rcx $cell.spice]}]
    set second [leerin_run extract $folder]
    set again [lmap cell {ringamp bootsw} {leerin::netlist::read_file [file join $folder netlist rcx $cell.spice]}]
    list [lindex $first 0] [lindex $second 0] [expr {$texts eq $again}] \
        [lsearch -inline -regexp [split [lindex $texts 0] \n] {^\.subckt}] \
        [file exists [file join $folder netlist rcx work]]
} -result {0 0 1 {.subckt ringamp VDD VSS INP INN OUTP OUTN EN ENB VBN VBP VCM} 0}

test extract-20 {a layout older than its design.json is refused in one line} -body {
    set gds [file join $folder layout ringamp.gds]
    file mtime $gds [expr {[file mtime [file join $folder design.json]] - 60}]
    leerin_run extract $folder
} -cleanup {
    file mtime $gds [clock seconds]
} -result [list 2 "leerin: extract: [file join $folder layout ringamp.gds] is older than [file join $folder design.json]: run leerin layout again"]

test extract-21 {a garbled layout is refused and leaves the netlists as they were} -body {
    set before [leerin::netlist::read_file [file join $folder netlist rcx ringamp.spice]]
    set channel [open [file join $folder layout ringamp.gds] w]
    puts $channel "this is no GDS"
    close $channel
    lassign [leerin_run extract $folder] status line
    list $status [string match "leerin: extract: magic failed on rcx.tcl: *" $line] \
        [expr {[leerin::netlist::read_file [file join $folder netlist rcx ringamp.spice]] eq $before}]
} -result {2 1 1}

# ----------------------------------------------------------------------------
# Reduced against signoff's full R/C netlist
# ----------------------------------------------------------------------------

# Signoff's configuration on the test's folder, with or without the
# reduced netlist.
proc configuration {folder name reduced} {
    global root
    set text [leerin::netlist::read_file [file join $root signoff mdac1p5.toml]]
    set text [string map [list build/ra1/ $folder/ signoff/mdac1p5.limits.toml [file join $root signoff mdac1p5.limits.toml]] $text]
    if {!$reduced && ![regsub -line {^extracted\s*=.*\n} $text "" text]} {
        return -code error "the configuration names no extracted netlist"
    }
    set path [file join $folder $name.toml]
    leerin::design::put $path $text
    return $path
}

# The wake bench's figures at a corner on both netlists, side by side.
proc wake_figures {folder corner} {
    set jobs {}
    foreach {name reduced} {full 0 reduced 1} {
        set config [configuration $folder $name $reduced]
        lappend jobs $name [open "|signoff sim $config ringamp_wake --corner $corner --out [file join $folder sim_$name] 2>@1" r]
    }
    set found {}
    foreach {name job} $jobs {
        set text [read $job]
        if {[catch {close $job} message] || ![regexp -line "^ringamp_wake $corner: (.*)\$" $text -> line]} {
            return -code error "signoff sim on the $name netlist at $corner printed no figures: [lindex [split [string trim $text] \n] end]"
        }
        set figures {}
        foreach pair [split $line ,] {
            lassign [split [string trim $pair] =] key value
            dict set figures $key $value
        }
        lappend found $figures
    }
    return $found
}

# A fresh layout and netlist in place of the garbled one
leerin_run layout $folder
leerin_run extract $folder

# Figures of the reduced netlist further from the full one than the study's
# allowances: 0.05 mV of step and 0.1 mV of settling error.
proc outside {folder corner} {
    lassign [wake_figures $folder $corner] full reduced
    set misses {}
    foreach {figure allowance} {step_mv 0.05 step_negative_mv 0.05 settle_err_mv 0.1 settle_negative_mv 0.1} {
        set difference [expr {[dict get $reduced $figure] - [dict get $full $figure]}]
        if {abs($difference) > $allowance} {
            lappend misses [format "%s %+.3f mV" $figure $difference]
        }
    }
    return $misses
}

test extract-22 {the reduced netlist's wake figures lie within the allowances of the full one at ff_hot} -body {
    outside $folder ff_hot
} -result {}

test extract-23 {the reduced netlist's wake figures lie within the allowances of the full one at tt} -body {
    outside $folder tt
} -result {}

file delete -force $folder
cleanupTests
