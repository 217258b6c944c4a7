# ============================================================================
# cli.tcl  Command line of leerin
# ============================================================================

namespace eval leerin::cli {

    # ------------------------------------------------------------------------
    # Options of size ringamp
    # ------------------------------------------------------------------------
    # A number's span is where its range is searched; the range itself is
    # where the sizing succeeds with the other options held. A length or
    # width is searched within its device's limits.
    variable ringamp_options {
        -stage            {kind choice  key stage        default mdac1p5   allowed {mdac1p5}   what "stage type"}
        -cs               {kind number  key cs           default 200f      unit F   span {1f 100p}     scale log     what "sampling capacitor per side"}
        -fs               {kind number  key fs           default 25meg     unit Hz  span {100 100g}    scale log     what "sample rate"}
        -vdd              {kind number  key vdd          default 1.2       unit V   span {0.5 2.5}     scale linear  what "supply"}
        -switch           {kind choice  key switch       default lvt       allowed {lvt native} what "input switch device"}
        -out              {kind path    key out          default build/ra1 what "design folder"}
        -input_length     {kind length  key l_input      default 0.5u      model sky130_fd_pr__pfet_01v8_lvt  role {}     what "pfet_01v8_lvt L of the input inverter"}
        -output_nlength   {kind length  key l_out_n      default 0.3u      model sky130_fd_pr__nfet_01v8_lvt  role {}     what "nfet_01v8_lvt L of the output stage"}
        -output_plength   {kind length  key l_out_p      default 0.5u      model sky130_fd_pr__pfet_01v8_lvt  role {}     what "pfet_01v8_lvt L of the output stage"}
        -output_nwidth    {kind width   key w_out_n      default {}        model sky130_fd_pr__nfet_01v8_lvt  role {}     what "nfet_01v8_lvt W of the output stage"}
        -output_pwidth    {kind width   key w_out_p      default {}        model sky130_fd_pr__pfet_01v8_lvt  role {}     what "pfet_01v8_lvt W of the output stage"}
        -resistor_nlength {kind length  key l_resistor_n default 0.9u      model sky130_fd_pr__nfet_03v3_nvt  role sleep  what "nfet_03v3_nvt L of the dead-zone resistor in a sleep path"}
        -resistor_nwidth  {kind width   key w_resistor_n default 1.26u     model sky130_fd_pr__nfet_03v3_nvt  role sleep  what "nfet_03v3_nvt W of the dead-zone resistor"}
    }

    # ------------------------------------------------------------------------
    # Options of size bootsw
    # ------------------------------------------------------------------------
    variable bootsw_options {
        -cs      {kind number  key cs      default 400f          unit F   span {1f 100p}   scale log     what "sampled capacitance"}
        -fin     {kind number  key fin     default 12meg         unit Hz  span {0 100g}    scale log     what "input frequency"}
        -switch  {kind choice  key switch  default lvt           allowed {lvt native} what "switch device"}
        -fs      {kind number  key fs      default 25meg         unit Hz  span {100 100g}  scale log     what "sample rate"}
        -vdd     {kind number  key vdd     default 1.2           unit V   span {0.5 2.5}   scale linear  what "supply"}
        -out     {kind path    key out     default build/bootsw  what "design folder"}
    }
}

# One line on standard error, exit code 2.
proc leerin::cli::fail {message} {
    return -code error -errorcode {LEERIN USAGE} $message
}

# ----------------------------------------------------------------------------
# Usage
# ----------------------------------------------------------------------------

# Flags of a table in brackets, each with its default or a placeholder.
proc leerin::cli::flags {table} {
    set words {}
    dict for {option spec} $table {
        set default [dict get $spec default]
        switch -- [dict get $spec kind] {
            choice  { set shown [join [dict get $spec allowed] |] }
            path    { set shown DIR }
            length  { set shown L }
            width   { set shown W }
            default { set shown $default }
        }
        lappend words "\[$option $shown\]"
    }
    return $words
}

proc leerin::cli::usage {} {
    variable ringamp_options
    variable bootsw_options
    set ringamp [flags $ringamp_options]
    return [join [list \
        "usage: leerin size ringamp [join [lrange $ringamp 0 5] { }]" \
        "                           [join [lrange $ringamp 6 end] { }]" \
        "       leerin size bootsw [join [flags $bootsw_options] { }]" \
        "       leerin layout DIR" \
        "       leerin extract DIR" \
        "       leerin thd LOG" \
        "       leerin -h | --help" \
        "Values take SPICE suffixes and may end in their unit, as SPICE reads them: 200fF, 1.2V, 25megHz (25MHz is 25 mHz)."] \n]
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

# The span a number's range is searched in, or a device's limits.
proc leerin::cli::span {spec} {
    switch -- [dict get $spec kind] {
        number { return [lmap value [dict get $spec span] {leerin::units::parse $value}] }
        length { return [leerin::pdk::length_range [dict get $spec model] [dict get $spec role]] }
        width {
            set model [dict get $spec model]
            return [list [leerin::pdk::limit $model wmin] [leerin::pdk::limit $model wmax]]
        }
    }
}

proc leerin::cli::unit {spec} {
    if {[dict get $spec kind] in {length width}} {
        return m
    }
    return [dict get $spec unit]
}

# A value as a range shows it; lengths and widths carry their metre.
proc leerin::cli::shown {spec value} {
    if {[dict get $spec kind] in {length width}} {
        return [leerin::units::format $value m]
    }
    return [leerin::units::format $value]
}

# Read one value: a choice, a folder or a number in SI units.
proc leerin::cli::value {option spec text} {
    set what [dict get $spec what]
    switch -- [dict get $spec kind] {
        choice {
            if {$text ni [dict get $spec allowed]} {
                fail "$option '$text' is not allowed; $what is one of [join [dict get $spec allowed] {, }]"
            }
            return $text
        }
        path {
            if {$text eq "" || [string match -* $text]} {
                fail "$option '$text' is not a folder; $what is a folder path"
            }
            return $text
        }
    }
    set unit [unit $spec]
    if {[catch {leerin::units::parse $text $unit} number]} {
        fail "$option '$text' is not a number in $unit; $what takes a SPICE number such as [dict get $spec default]"
    }
    if {$number <= 0} {
        fail "$option '$text' is not above zero; $what takes a SPICE number such as [dict get $spec default]"
    }
    return $number
}

# Parse -name value pairs against a table: the options as the sizing takes
# them, and the text of each, typed or default, in the order typed.
proc leerin::cli::parse {table arguments command} {
    set values [dict create]
    set texts [dict create]
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set option [lindex $arguments $index]
        if {![dict exists $table $option]} {
            fail "unknown option '$option' for $command; options are [join [dict keys $table] { }]"
        }
        if {$index + 1 >= [llength $arguments]} {
            fail "$option needs a value; see leerin -h"
        }
        incr index
        set text [lindex $arguments $index]
        dict set values $option [value $option [dict get $table $option] $text]
        dict set texts $option $text
    }
    dict for {option spec} $table {
        set default [dict get $spec default]
        if {![dict exists $values $option] && $default ne ""} {
            dict set values $option [value $option $spec $default]
        }
    }
    return [list $values $texts]
}

# Sizing options keyed as the sizing reads them.
proc leerin::cli::sizing_options {table values} {
    set options [dict create]
    dict for {option value} $values {
        set key [dict get $table $option key]
        if {$key ne "out"} {
            dict set options $key $value
        }
    }
    return $options
}

# ----------------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------------

# Range of one option with the others held, with the reason at each end.
proc leerin::cli::range_of {block table options option} {
    set spec [dict get $table $option]
    set key [dict get $spec key]
    lassign [span $spec] low high
    set scale [expr {[dict get $spec kind] eq "number" ? [dict get $spec scale] : "log"}]
    set start {}
    set default [dict get $spec default]
    if {$default ne ""} {
        lappend start [leerin::units::parse $default [unit $spec]]
    } elseif {[dict exists $options $key]} {
        lappend start [dict get $options $key]
    }
    # A span open at zero is searched down to a millionth of a millionth of
    # the default; a value that still sizes there leaves the range open.
    set open [expr {$low == 0}]
    if {$open} {
        set low [expr {1e-12 * [lindex $start 0]}]
    }
    set found [leerin::range::find $block [dict remove $options $key] $key [list $low $high] $scale $start]
    if {[dict size $found] == 0} {
        return {}
    }
    if {$open && [dict get $found below] eq ""} {
        dict set found low 0
        dict set found below "no lower end, any value above zero sizes"
    }
    foreach {end side limit} [list low below least high above greatest] {
        if {[dict get $found $side] eq ""} {
            dict set found $side [limit_reason $spec $limit]
        }
    }
    return $found
}

# Reason of a range end that lies on its span.
proc leerin::cli::limit_reason {spec limit} {
    switch -- [dict get $spec kind] {
        length - width {
            set model [string map {sky130_fd_pr__ ""} [dict get $spec model]]
            set quantity [expr {[dict get $spec kind] eq "length" ? "L" : "W"}]
            set place [expr {[dict get $spec role] eq "sleep" ? " in a sleep path" : ""}]
            return "the $limit $quantity of $model$place"
        }
        default {
            return "the $limit value that leerin searches"
        }
    }
}

# Every numeric option's range, for the documents and the tests.
proc leerin::cli::ranges {block {typed {}}} {
    set table [table_of $block]
    lassign [parse $table $typed "size $block"] values
    set options [sizing_options $table $values]
    set result [dict create]
    dict for {option spec} $table {
        if {[dict get $spec kind] in {number length width}} {
            dict set result $option [range_of $block $table $options $option]
        }
    }
    return $result
}

proc leerin::cli::table_of {block} {
    variable ringamp_options
    variable bootsw_options
    return [set ${block}_options]
}

# The option to name when a sizing fails: the first one typed, then the
# first by default, whose range holds some values but not this one.
proc leerin::cli::refuse {block table values texts reason} {
    set options [sizing_options $table $values]
    set order [dict keys $texts]
    dict for {option spec} $table {
        if {$option ni $order && [dict exists $values $option]} {
            lappend order $option
        }
    }
    foreach option $order {
        set spec [dict get $table $option]
        if {[dict get $spec kind] ni {number length width}} {
            continue
        }
        set range [range_of $block $table $options $option]
        if {[dict size $range] == 0} {
            continue
        }
        set value [dict get $values $option]
        if {$value > [dict get $range low] * (1 - 1e-12) && $value <= [dict get $range high]} {
            continue
        }
        set text [dict get $spec default]
        if {[dict exists $texts $option]} {
            set text [dict get $texts $option]
        }
        set hint ""
        if {[dict get $spec kind] eq "number" && [dict get $spec unit] eq "Hz" && [regexp {[0-9.]M[Hh][Zz]?$} $text]} {
            set hint "; SPICE reads M as milli, so write meg"
        }
        fail "$option '$text' is outside [shown $spec [dict get $range low]] to [shown $spec [dict get $range high]] ([dict get $spec what]): $reason$hint"
    }
    fail "size $block: no option alone can be moved to size this: $reason"
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc leerin::cli::size {arguments} {
    set block [lindex $arguments 0]
    if {$block ni {ringamp bootsw}} {
        fail "size takes a block; allowed: ringamp, bootsw (got '$block')"
    }
    set table [table_of $block]
    lassign [parse $table [lrange $arguments 1 end] "size $block"] values texts
    set options [sizing_options $table $values]
    set folder [dict get $values -out]
    leerin::design::claim $folder $block -out
    lassign [leerin::range::try $block $options] sized design
    if {!$sized} {
        refuse $block $table $values $texts $design
    }
    if {$block eq "bootsw"} {
        leerin::design::write $folder $design
        leerin::design::bootsw_summary $design
        return 0
    }
    set misses [leerin::design::misses $design]
    dict set design misses $misses
    leerin::design::write $folder $design
    leerin::design::summary $design
    foreach miss $misses {
        puts stderr "leerin: predicted miss: [leerin::design::miss_text $miss]"
    }
    return [expr {[llength $misses] > 0 ? 3 : 0}]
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

proc leerin::cli::extract {arguments} {
    if {[llength $arguments] != 1} {
        fail "extract takes one design folder; allowed: a folder drawn by leerin layout"
    }
    leerin::extract::run [lindex $arguments 0]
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
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    if {$command in {"" help -h -help --help} || [lsearch -exact $arguments -h] >= 0
            || [lsearch -exact $arguments --help] >= 0} {
        puts [usage]
        return 0
    }
    set code [catch {
        switch -- $command {
            size    { size $rest }
            layout  { layout $rest }
            extract { extract $rest }
            thd     { thd $rest }
            default { fail "unknown command '$command'; commands are size, layout, extract, thd" }
        }
    } result options]
    if {$code == 1} {
        puts stderr "leerin: $result"
        if {[dict get $options -errorcode] ne {LEERIN USAGE}} {
            return 1
        }
        return 2
    }
    return $result
}
