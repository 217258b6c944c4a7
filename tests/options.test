# ============================================================================
# options.test  Options, units and error messages of leerin
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set scratch [makeDirectory options]

proc size_with {args} {
    global scratch
    return [leerin_run size ringamp -stage mdac1p5 -out [file join $scratch never] {*}$args]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

test units-1 {SPICE suffixes} -body {
    lmap text {200f 25e6 18n 1.2 10meg 1m 0.34u 2.5K} {format %.4g [leerin::units::parse $text]}
} -result {2e-13 2.5e+07 1.8e-08 1.2 1e+07 0.001 3.4e-07 2500}

test units-2 {M reads as milli, and a unit tail is refused} -body {
    list [leerin::units::parse 25M] [catch {leerin::units::parse 25MHz}] [catch {leerin::units::parse 200fF}]
} -result {0.025 1 1}

test units-3 {garbled numbers are refused} -body {
    lmap text {abc "" 1..2 1e 0x10 f200 {1 2}} {catch {leerin::units::parse $text}}
} -result {1 1 1 1 1 1 1}

test units-4 {format puts the suffix back} -body {
    list [leerin::units::format 2e-13 F] [leerin::units::format 2.5e7 Hz] [leerin::units::format 3.5e-7 m] [leerin::units::format 5.1e7]
} -result {200fF 25MHz 350nm 51meg}

# ----------------------------------------------------------------------------
# Error messages: one line naming the option and the range, exit 2
# ----------------------------------------------------------------------------

test options-1 {unknown option} -body {
    size_with -gain 2
} -result {2 {leerin: unknown option '-gain' for size ringamp; options are -stage -cs -fs -vdd -out -input_length -output_nlength -output_plength -output_nwidth -output_pwidth -resistor_nlength -resistor_nwidth -switch}}

test options-2 {missing value} -body {
    size_with -cs
} -result {2 {leerin: -cs needs a value; sampling capacitor per side is 50f to 1p}}

test options-3 {garbled value} -body {
    size_with -cs 2oof
} -result {2 {leerin: -cs '2oof' is not a number; sampling capacitor per side is 50f to 1p}}

test options-4 {stage other than mdac1p5} -body {
    leerin_run size ringamp -stage mdac2p5
} -result {2 {leerin: -stage 'mdac2p5' is not allowed; stage type is one of mdac1p5}}

test options-5 {block other than ringamp} -body {
    leerin_run size opamp -stage mdac1p5
} -result {2 {leerin: size takes a block; allowed: ringamp, bootsw (got 'opamp')}}

test options-6 {unknown command} -body {
    leerin_run grow build/ra1
} -result {2 {leerin: unknown command 'grow'; commands are size, layout, thd}}

test options-7 {sampling capacitor just past both ends} -body {
    list [size_with -cs 49f] [size_with -cs 1.01p]
} -result {{2 {leerin: -cs 49f is outside 50f to 1p (sampling capacitor per side)}} {2 {leerin: -cs 1.01p is outside 50f to 1p (sampling capacitor per side)}}}

test options-8 {sample rate and supply just past their ranges} -body {
    list [size_with -fs 0.99e6] [size_with -fs 51e6] [size_with -vdd 1.09] [size_with -vdd 1.31]
} -match glob -result {{2 {leerin: -fs 990k* is outside 1e6 to 50e6 (sample rate)}} {2 {leerin: -fs 51meg* is outside 1e6 to 50e6 (sample rate)}} {2 {leerin: -vdd 1.09* is outside 1.1 to 1.3 (supply)}} {2 {leerin: -vdd 1.31* is outside 1.1 to 1.3 (supply)}}}

# ----------------------------------------------------------------------------
# Device limits of architecture section 1.4
# ----------------------------------------------------------------------------

test limits-1 {pfet L of 0.34 um} -body {
    size_with -output_plength 0.34u
} -result {2 {leerin: -output_plength 340nm is outside 350nm to 20um (pfet_01v8_lvt L of the output stage)}}

test limits-2 {input inverter L of 0.34 um, held by its pfet} -body {
    size_with -input_length 0.34u
} -result {2 {leerin: -input_length 340nm is outside 350nm to 20um (pfet_01v8_lvt L of the input inverter)}}

test limits-3 {nfet L of 0.14 um} -body {
    size_with -output_nlength 0.14u
} -result {2 {leerin: -output_nlength 140nm is outside 150nm to 20um (nfet_01v8_lvt L of the output stage)}}

test limits-4 {nfet and pfet W of 0.41 um} -body {
    list [size_with -output_nwidth 0.41u] [size_with -output_pwidth 0.41u]
} -result {{2 {leerin: -output_nwidth 410nm is outside 420nm to 100um (nfet_01v8_lvt W of the output stage)}} {2 {leerin: -output_pwidth 410nm is outside 420nm to 100um (pfet_01v8_lvt W of the output stage)}}}

test limits-5 {native L just past 0.7 um and 0.9 um in a sleep path} -body {
    list [size_with -resistor_nlength 0.69u] [size_with -resistor_nlength 0.91u]
} -result {{2 {leerin: -resistor_nlength 690nm is outside 700nm to 900nm (nfet_03v3_nvt L of the dead-zone resistor in a sleep path)}} {2 {leerin: -resistor_nlength 910nm is outside 700nm to 900nm (nfet_03v3_nvt L of the dead-zone resistor in a sleep path)}}}

test limits-6 {native W of 0.41 um} -body {
    size_with -resistor_nwidth 0.41u
} -result {2 {leerin: -resistor_nwidth 410nm is outside 420nm to 100um (nfet_03v3_nvt W of the dead-zone resistor)}}

test limits-7 {values at the limits are taken} -body {
    list [leerin::cli::value -output_plength [dict get $leerin::cli::ringamp_options -output_plength] 0.35u] \
         [leerin::cli::value -resistor_nlength [dict get $leerin::cli::ringamp_options -resistor_nlength] 0.7u] \
         [leerin::cli::value -output_nlength [dict get $leerin::cli::ringamp_options -output_nlength] 0.15u]
} -result {3.5e-7 7e-7 1.5e-7}

test limits-8 {pdk check names the broken limit} -body {
    list [leerin::pdk::check sky130_fd_pr__pfet_01v8_lvt 1e-6 0.34e-6] \
         [leerin::pdk::check sky130_fd_pr__pfet_01v8_lvt 1e-6 0.99e-6 standoff] \
         [leerin::pdk::check sky130_fd_pr__nfet_03v3_nvt 1e-6 0.69e-6 sleep] \
         [leerin::pdk::check sky130_fd_pr__nfet_03v3_nvt 1e-6 0.69e-6] \
         [leerin::pdk::check sky130_fd_pr__nfet_01v8 1e-6 0.15e-6]
} -result {{L 340nm outside 350nm to 20um} {L 990nm outside 1um to 20um} {L 690nm outside 700nm to 900nm} {} {sky130_fd_pr__nfet_01v8 is not one of the block's four devices}}

# ----------------------------------------------------------------------------
# Design folders
# ----------------------------------------------------------------------------

test folder-1 {size refuses a folder of another kind} -setup {
    set other [file join $scratch other]
    file mkdir $other
    makeFile {{"kind": "mdac1p5"}} design.json $other
} -body {
    list [leerin_run size ringamp -stage mdac1p5 -out $other] [leerin_run size bootsw -out $other]
} -result [list \
    [list 2 "leerin: -out [file join $scratch other] holds a mdac1p5 design; allowed: a new folder or a ringamp design folder"] \
    [list 2 "leerin: -out [file join $scratch other] holds a mdac1p5 design; allowed: a new folder or a bootsw design folder"]]

test folder-2 {layout refuses a folder of another kind} -body {
    leerin_run layout [file join $scratch other]
} -result [list 2 "leerin: layout: [file join $scratch other] holds a mdac1p5 design; allowed: a folder written by leerin size ringamp or size bootsw"]

test folder-3 {size refuses a folder of foreign files} -setup {
    set foreign [file join $scratch foreign]
    file mkdir $foreign
    makeFile {} notes.txt $foreign
} -body {
    leerin_run size ringamp -stage mdac1p5 -out $foreign
} -result [list 2 "leerin: -out [file join $scratch foreign] holds files of no leerin design; allowed: a new folder or a ringamp design folder"]

test folder-4 {layout refuses a folder with no design} -body {
    leerin_run layout [file join $scratch foreign]
} -result [list 2 "leerin: layout: [file join $scratch foreign] holds no design.json; allowed: a folder written by leerin size ringamp or size bootsw"]

test folder-5 {a failed run leaves earlier results untouched} -setup {
    set kept [file join $scratch kept]
    leerin_run size ringamp -stage mdac1p5 -out $kept
    set before [file mtime [file join $kept design.json]]
    set text [exec cat [file join $kept design.json]]
    after 1100
} -body {
    set failed [leerin_run size ringamp -stage mdac1p5 -cs 10p -out $kept]
    list [lindex $failed 0] [expr {[file mtime [file join $kept design.json]] == $before}] \
        [expr {[exec cat [file join $kept design.json]] eq $text}]
} -result {2 1 1}

# ----------------------------------------------------------------------------
# Bootstrapped switch options
# ----------------------------------------------------------------------------

test switch-1 {size bootsw names the option and its range} -body {
    list [leerin_run size bootsw -switch thick -out [file join $scratch switch]] \
         [leerin_run size bootsw -cs 2.01p -out [file join $scratch switch]] \
         [leerin_run size bootsw -fin 0.99e6 -out [file join $scratch switch]] \
         [leerin_run size bootsw -stage mdac1p5]
} -result [list \
    {2 {leerin: -switch 'thick' is not allowed; switch device is one of lvt, native}} \
    {2 {leerin: -cs 2.01p is outside 100f to 2p (sampled capacitance)}} \
    {2 {leerin: -fin 990k is outside 1e6 to 25e6 (input frequency)}} \
    {2 {leerin: unknown option '-stage' for size bootsw; options are -cs -fin -switch -fs -vdd -out}}]

test switch-2 {size ringamp records the switch variant for layout and signoff} -body {
    set folder [file join $scratch variant]
    set result [leerin_run size ringamp -stage mdac1p5 -switch native -out $folder]
    set design [leerin::design::load $folder ringamp test]
    list [lindex $result 0] [dict get $design options switch] [dict get $design bootsw options switch] \
         [dict get $design bootsw sizes model_switch] \
         [format %.0f [expr {[dict get $design bootsw options cs] * 1e15}]]
} -result {0 native native sky130_fd_pr__nfet_03v3_nvt 400}

test switch-3 {size ringamp takes lvt by default} -body {
    set folder [file join $scratch plain]
    leerin_run size ringamp -stage mdac1p5 -out $folder
    dict get [leerin::design::load $folder ringamp test] bootsw sizes model_switch
} -result sky130_fd_pr__nfet_01v8_lvt

cleanupTests
