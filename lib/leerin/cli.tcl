# ============================================================================
# cli.tcl  Command line of leerin
# ============================================================================

namespace eval leerin::cli {

    # ------------------------------------------------------------------------
    # Options of size ringamp: kind, default, low, high, what the range is
    # ------------------------------------------------------------------------
    variable ringamp_options {
        -stage            {choice  mdac1p5  {mdac1p5}  {}     "stage type"}
        -cs               {number  200f     50f        1p     "sampling capacitor per side"}
        -fs               {number  25e6     1e6        50e6   "sample rate"}
        -vdd              {number  1.2      1.1        1.3    "supply"}
        -out              {path    build/ra1 {}        {}     "design folder"}
        -input_length     {length  0.5u     sky130_fd_pr__pfet_01v8_lvt {}        "pfet_01v8_lvt L of the input inverter"}
        -output_nlength   {length  0.3u     sky130_fd_pr__nfet_01v8_lvt {}        "nfet_01v8_lvt L of the output stage"}
        -output_plength   {length  0.5u     sky130_fd_pr__pfet_01v8_lvt {}        "pfet_01v8_lvt L of the output stage"}
        -output_nwidth    {width   {}       sky130_fd_pr__nfet_01v8_lvt {}        "nfet_01v8_lvt W of the output stage"}
        -output_pwidth    {width   {}       sky130_fd_pr__pfet_01v8_lvt {}        "pfet_01v8_lvt W of the output stage"}
        -resistor_nlength {length  0.9u     sky130_fd_pr__nfet_03v3_nvt sleep     "nfet_03v3_nvt L of the dead-zone resistor in a sleep path"}
        -resistor_nwidth  {width   0.42u    sky130_fd_pr__nfet_03v3_nvt {}        "nfet_03v3_nvt W of the dead-zone resistor"}
        -switch           {choice  lvt      {lvt native} {}   "input switch device"}
    }

    # ------------------------------------------------------------------------
    # Options of size bootsw
    # ------------------------------------------------------------------------
    variable bootsw_options {
        -cs      {number  400f       100f  2p     "sampled capacitance"}
        -fin     {number  12e6       1e6   25e6   "input frequency"}
        -switch  {choice  lvt        {lvt native} {} "switch device"}
        -fs      {number  25e6       1e6   50e6   "sample rate"}
        -vdd     {number  1.2        1.1   1.3    "supply"}
        -out     {path    build/bootsw {}  {}     "design folder"}
    }

    variable option_keys {
        -input_length l_input  -output_nlength l_out_n  -output_plength l_out_p
        -output_nwidth w_out_n  -output_pwidth w_out_p
        -resistor_nlength l_resistor_n  -resistor_nwidth w_resistor_n
    }

    variable usage {usage: leerin size ringamp -stage mdac1p5 [-cs 200f] [-fs 25e6] [-vdd 1.2] [-switch lvt|native] [-out DIR]
       leerin size bootsw [-cs 400f] [-fin 12e6] [-switch lvt|native] [-out DIR]
       leerin layout DIR
       leerin thd LOG}
}

# One line on standard error, exit code 2.
proc leerin::cli::fail {message} {
    return -code error -errorcode {LEERIN USAGE} $message
}

proc leerin::cli::range_text {spec} {
    lassign $spec kind default low high
    switch -- $kind {
        choice { return "one of [join $low {, }]" }
        number { return "$low to $high" }
        length {
            lassign [leerin::pdk::length_range $low $high] lmin lmax
            return "[leerin::units::format $lmin m] to [leerin::units::format $lmax m]"
        }
        width {
            return "[leerin::units::format [leerin::pdk::limit $low wmin] m] to [leerin::units::format [leerin::pdk::limit $low wmax] m]"
        }
        path { return "a folder path" }
    }
}

# Check one option value; returns the value in SI units or a path.
proc leerin::cli::value {option spec text} {
    lassign $spec kind default low high what
    set allowed [range_text $spec]
    switch -- $kind {
        choice {
            if {$text ni $low} {
                fail "$option '$text' is not allowed; $what is $allowed"
            }
            return $text
        }
        path {
            if {$text eq "" || [string match -* $text]} {
                fail "$option '$text' is not a folder; $what is $allowed"
            }
            return $text
        }
    }
    if {[catch {leerin::units::parse $text} number]} {
        fail "$option '$text' is not a number; $what is $allowed"
    }
    switch -- $kind {
        number {
            set low  [leerin::units::parse $low]
            set high [leerin::units::parse $high]
            set tolerance [expr {abs($high) * 1e-9}]
            if {$number < $low - $tolerance || $number > $high + $tolerance} {
                fail "$option [leerin::units::format $number] is outside $allowed ($what)"
            }
        }
        length {
            lassign [leerin::pdk::length_range $low $high] lmin lmax
            if {$number < $lmin - 1e-12 || $number > $lmax + 1e-12} {
                fail "$option [leerin::units::format $number m] is outside $allowed ($what)"
            }
        }
        width {
            set wmin [leerin::pdk::limit $low wmin]
            set wmax [leerin::pdk::limit $low wmax]
            if {$number < $wmin - 1e-12 || $number > $wmax + 1e-12} {
                fail "$option [leerin::units::format $number m] is outside $allowed ($what)"
            }
        }
    }
    return $number
}

# Parse -name value pairs against a table; every option checked first.
proc leerin::cli::parse {table arguments command} {
    set result [dict create]
    set names [dict keys $table]
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set option [lindex $arguments $index]
        if {![dict exists $table $option]} {
            fail "unknown option '$option' for $command; options are [join $names { }]"
        }
        set spec [dict get $table $option]
        if {$index + 1 >= [llength $arguments]} {
            fail "$option needs a value; [lindex $spec 4] is [range_text $spec]"
        }
        incr index
        dict set result $option [value $option $spec [lindex $arguments $index]]
    }
    dict for {option spec} $table {
        if {![dict exists $result $option]} {
            set default [lindex $spec 1]
            if {$default ne ""} {
                dict set result $option [value $option $spec $default]
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc leerin::cli::size {arguments} {
    variable ringamp_options
    variable bootsw_options
    variable option_keys
    set block [lindex $arguments 0]
    if {$block eq "bootsw"} {
        set parsed [parse $bootsw_options [lrange $arguments 1 end] "size bootsw"]
        set options [dict create]
        foreach key {cs fin switch fs vdd} {
            dict set options $key [dict get $parsed -$key]
        }
        set folder [dict get $parsed -out]
        leerin::design::claim $folder bootsw -out
        set design [leerin::design::bootsw $options]
        leerin::design::write $folder $design
        leerin::design::bootsw_summary $design
        return 0
    }
    if {$block ne "ringamp"} {
        fail "size takes a block; allowed: ringamp, bootsw (got '$block')"
    }
    set parsed [parse $ringamp_options [lrange $arguments 1 end] "size ringamp"]
    set options [dict create \
        stage  [dict get $parsed -stage] \
        cs     [dict get $parsed -cs] \
        fs     [dict get $parsed -fs] \
        vdd    [dict get $parsed -vdd] \
        switch [dict get $parsed -switch]]
    dict for {option key} $option_keys {
        if {[dict exists $parsed $option]} {
            dict set options $key [dict get $parsed $option]
        }
    }
    set folder [dict get $parsed -out]
    leerin::design::claim $folder ringamp -out
    set design [leerin::design::ringamp $options]
    leerin::design::write $folder $design
    leerin::design::summary $design
    return 0
}

proc leerin::cli::layout {arguments} {
    if {[llength $arguments] != 1} {
        fail "layout takes one design folder; allowed: a folder written by leerin size ringamp or size bootsw"
    }
    set folder [lindex $arguments 0]
    set design [leerin::design::load $folder {ringamp bootsw} layout]
    leerin::layout::draw $folder $design
    return 0
}

# THD of the samples that the bootsw_thd bench printed in its log.
proc leerin::cli::thd {arguments} {
    if {[llength $arguments] != 1} {
        fail "thd takes one ngspice log; allowed: the log of a bootsw_thd run"
    }
    set path [lindex $arguments 0]
    if {![file readable $path]} {
        fail "thd: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {
        lassign [leerin::spice::record $text] cycles samples
        leerin::fft::thd $samples $cycles
    } result]} {
        fail "thd: $path: $result"
    }
    puts [format "thd_db = %.3f" [dict get $result thd_db]]
    puts [format "largest_harmonic = %d" [dict get $result largest]]
    puts [format "largest_db = %.3f" [dict get $result largest_db]]
    puts [format "floor_db = %.3f" [dict get $result floor_db]]
    return 0
}

proc leerin::cli::main {arguments} {
    variable usage
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    set code [catch {
        switch -- $command {
            size    { size $rest }
            layout  { layout $rest }
            thd     { thd $rest }
            help - -help - "" { puts $usage; return 0 }
            default { fail "unknown command '$command'; commands are size, layout, thd" }
        }
    } result options]
    if {$code == 1} {
        puts stderr "leerin: $result"
        if {[dict get $options -errorcode] ne {LEERIN USAGE}} {
            return 1
        }
        return 2
    }
    return 0
}
