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
    lmap text {200f 25e6 18n 1.2 10meg 1m 0.34u 2.5K 2mil} {format %.4g [leerin::units::parse $text]}
} -result {2e-13 2.5e+07 1.8e-08 1.2 1e+07 0.001 3.4e-07 2500 5.08e-05}

# SPICE reads M as milli and a bare F as femto, then skips the unit.
test units-2 {a unit after the suffix, read as SPICE reads it} -body {
    lmap {text unit} {200fF F 1.2V V 1.2v V 25MHz Hz 25megHz Hz 1F F 500nm m 1200mV V} {
        format %.4g [leerin::units::parse $text $unit]
    }
} -result {2e-13 1.2 1.2 0.025 2.5e+07 1e-15 5e-07 1.2}

test units-3 {a unit of another quantity, or none asked for, is refused} -body {
    lmap {text unit} {200fV F 1.2 Hz 25MHz {} 200fF {} 2oof F} {
        if {[catch {leerin::units::parse $text $unit} message]} {
            set message
        } else {
            format "read %s" $message
        }
    }
} -result {{'200fV' ends in 'V', not a unit of F} {read 1.2} {'25MHz' ends in 'Hz', not a unit of a bare number} {'200fF' ends in 'F', not a unit of a bare number} {'2oof' ends in 'oof', not a unit of F}}

test units-4 {garbled numbers are refused} -body {
    lmap text {abc "" 1..2 1e 0x10 f200 {1 2} 1.2V2} {catch {leerin::units::parse $text V}}
} -result {1 1 1 1 1 1 1 1}

test units-5 {format puts the suffix back} -body {
    list [leerin::units::format 2e-13 F] [leerin::units::format 2.5e7 Hz] [leerin::units::format 3.5e-7 m] [leerin::units::format 5.1e7]
} -result {200fF 25MHz 350nm 51meg}

# ----------------------------------------------------------------------------
# Error messages: one line naming the option and the range, exit 2
# ----------------------------------------------------------------------------

test options-1 {unknown option} -body {
    size_with -gain 2
} -result {2 {leerin: unknown option '-gain' for size ringamp; options are -stage -cs -fs -vdd -switch -out -input_length -output_nlength -output_plength -output_nwidth -output_pwidth -resistor_nlength -resistor_nwidth}}

test options-2 {missing value} -body {
    size_with -cs
} -result {2 {leerin: -cs needs a value; see leerin -h}}

test options-3 {garbled value} -body {
    size_with -cs 2oof
} -result {2 {leerin: -cs '2oof' is not a number in F; sampling capacitor per side takes a SPICE number such as 200f}}

test options-4 {stage other than mdac1p5} -body {
    leerin_run size ringamp -stage mdac2p5
} -result {2 {leerin: -stage 'mdac2p5' is not allowed; stage type is one of mdac1p5}}

test options-5 {block other than ringamp} -body {
    leerin_run size opamp -stage mdac1p5
} -result {2 {leerin: size takes a block; allowed: ringamp, bootsw (got 'opamp')}}

test options-6 {unknown command} -body {
    leerin_run grow build/ra1
} -result {2 {leerin: unknown command 'grow'; commands are size, layout, extract, thd}}

test options-7 {a refusal quotes the value as typed} -body {
    size_with -cs 1.0001p
} -match glob -result {2 {leerin: -cs '1.0001p' is outside *f to *f (sampling capacitor per side): ?*}}

test options-8 {units after the suffix size as SPICE reads them} -body {
    set folder [file join $scratch units]
    set sized [leerin_run size ringamp -cs 200fF -vdd 1.2V -fs 25megHz -output_nlength 300nm -out $folder]
    set options [dict get [leerin::design::load $folder ringamp test] options]
    list [lindex $sized 0] [dict get $options cs] [dict get $options vdd] [dict get $options fs] [dict get $options l_out_n]
} -result {0 2e-13 1.2 2.5e+07 3e-07}

test options-9 {25MHz is 25 mHz, refused with a hint} -body {
    size_with -fs 25MHz
} -match glob -result {2 {leerin: -fs '25MHz' is outside *k to *meg (sample rate): a boosted gate line loses * at ff and 85 C over the 22s that it is lifted, more than 50mV; SPICE reads M as milli, so write meg}}

test options-10 {zero and negative values are refused} -body {
    list [size_with -cs 0] [size_with -vdd -1.2]
} -result {{2 {leerin: -cs '0' is not above zero; sampling capacitor per side takes a SPICE number such as 200f}} {2 {leerin: -vdd '-1.2' is not above zero; supply takes a SPICE number such as 1.2}}}

# exec fails on a non-zero status, so a usage that exits 2 fails here
test options-11 {-h and --help print the usage, exit 0} -body {
    lmap arguments {-h --help {size ringamp -h} {}} {
        set output [exec tclsh [file join $root bin leerin] {*}$arguments]
        list [string match "usage: leerin size ringamp \\\[-stage mdac1p5\\\] *" [lindex [split $output \n] 0]] \
             [regexp -line {^       leerin size bootsw \[-cs 400f\] \[-fin 12meg\] } $output]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

# ----------------------------------------------------------------------------
# Device limits of architecture section 1.4
# ----------------------------------------------------------------------------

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
         [leerin_run size bootsw -fin 40meg -out [file join $scratch switch]] \
         [leerin_run size bootsw -stage mdac1p5]
} -match glob -result [list \
    {2 {leerin: -switch 'thick' is not allowed; switch device is one of lvt, native}} \
    {2 {leerin: -cs '2.01p' is outside *f to *[fp] (sampled capacitance): no lvt switch up to 60um meets the second-harmonic goal of -76.0 dB}} \
    {2 {leerin: -fin '40meg' is outside 0 to *meg (input frequency): no lvt switch up to 60um meets the second-harmonic goal of -76.0 dB}} \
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
