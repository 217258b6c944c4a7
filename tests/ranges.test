# ============================================================================
# ranges.test  Option ranges of size, and the predicted misses
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set scratch [makeDirectory ranges]

# ----------------------------------------------------------------------------
# The range search on a made-up block
# ----------------------------------------------------------------------------

# Sizes from 2 to 5, says why not below and above, and crashes at 7.
proc leerin::design::made_up {options} {
    set value [dict get $options x]
    if {$value == 7} {
        error "a crash, not a sizing"
    }
    if {$value < 2} {
        return -code error -errorcode {LEERIN SIZING} "too small"
    }
    if {$value > 5} {
        return -code error -errorcode {LEERIN SIZING} "too large"
    }
    return sized
}

test search-1 {the ends, rounded inwards, and the reason beyond each} -body {
    set found [leerin::range::find made_up {} x {0.1 6} log {3}]
    list [dict get $found low] [dict get $found high] [dict get $found below] [dict get $found above]
} -result {2.0 5.0 {too small} {too large}}

test search-2 {a span end that sizes is an end without a reason} -body {
    set found [leerin::range::find made_up {} x {2.5 6} linear {3}]
    list [dict get $found low] [dict get $found below] [dict get $found high]
} -result {2.5 {} 5.0}

test search-3 {a start that does not size is passed over for the span} -body {
    dict get [leerin::range::find made_up {} x {0.1 6} log {1}] low
} -result 2.0

test search-4 {a span where nothing sizes gives no range} -body {
    leerin::range::find made_up {} x {5.5 6.5} log {6}
} -result {}

test search-5 {a crash is passed on, never taken for a range end} -body {
    leerin::range::find made_up {} x {3 7} linear {3}
} -returnCodes error -result {a crash, not a sizing}

test search-6 {rounding to four digits stays on the side that sizes} -body {
    list [leerin::range::round_towards 1.23456e-13 1] [leerin::range::round_towards 1.23456e-13 0] \
         [leerin::range::round_towards 118.04e6 1] [leerin::range::round_towards 118.04e6 1e9]
} -result {1.235e-13 1.234e-13 118000000.0 118100000.0}

rename leerin::design::made_up {}

# ----------------------------------------------------------------------------
# Every numeric option at the defaults of the others
# ----------------------------------------------------------------------------

set ranges [dict create ringamp [leerin::cli::ranges ringamp] bootsw [leerin::cli::ranges bootsw]]

# Sizing options of a block at its defaults, one option replaced.
proc options_with {block option value} {
    set table [leerin::cli::table_of $block]
    lassign [leerin::cli::parse $table {} "size $block"] values
    dict set values $option $value
    leerin::cli::sizing_options $table $values
}

# A value as the command line would take it, to six digits.
proc typed {value} {
    format %.6g $value
}

# The two ends and the middle size; the open end at zero is tried at a
# millionth of a millionth of its default.
test range-1 {both ends and the middle of every range size} -body {
    set failed {}
    dict for {block table} $ranges {
        dict for {option range} $table {
            set low [dict get $range low]
            set high [dict get $range high]
            if {$low == 0} {
                set low [expr {1e-12 * [leerin::units::parse [dict get [leerin::cli::table_of $block] $option default] Hz]}]
            }
            foreach value [list $low [expr {sqrt($low * $high)}] $high] {
                lassign [leerin::range::try $block [options_with $block $option $value]] sized reason
                if {!$sized} {
                    lappend failed "$block $option [typed $value]: $reason"
                }
            }
        }
    }
    set failed
} -result {}

# 0.2 % past an end that is rounded at the fourth digit lies past the
# boundary that the search found.
test range-2 {a value just past each end is refused, naming option, value, range and reason} -body {
    set wrong {}
    dict for {block table} $ranges {
        set spec_of [leerin::cli::table_of $block]
        dict for {option range} $table {
            set spec [dict get $spec_of $option]
            set shown "[leerin::cli::shown $spec [dict get $range low]] to [leerin::cli::shown $spec [dict get $range high]]"
            foreach value [list [expr {[dict get $range low] * 0.998}] [expr {[dict get $range high] * 1.002}]] {
                if {$value == 0} {
                    continue
                }
                set text [typed $value]
                set result [leerin_run size $block $option $text -out [file join $scratch never]]
                set pattern "leerin: $option '$text' is outside $shown ([dict get $spec what]): ?*"
                if {[lindex $result 0] != 2 || ![string match $pattern [lindex $result 1]]} {
                    lappend wrong $result
                }
            }
        }
    }
    set wrong
} -result {}

# Writing runs what sizing alone does not: the benches, xschem and the
# device and sleep checks of the netlists. The THD bench takes 31 cycles in
# 64 conversions at every rate.
test range-3 {size writes the folder at both ends of the rate, capacitor and supply} -body {
    set wrong {}
    foreach option {-fs -cs -vdd} {
        set range [dict get $ranges ringamp $option]
        foreach value [list [dict get $range low] [dict get $range high]] {
            set folder [file join $scratch written]
            set result [leerin_run size ringamp $option [typed $value] -out $folder]
            set deck [file join $folder netlist bench bootsw_thd.spice]
            set rate [dict get [leerin::design::load $folder ringamp test] options fs]
            if {[lindex $result 0] ni {0 3} || ![file exists $deck]
                    || ![regexp -line {^let fin_mhz = ([0-9.e+-]+)$} [leerin::netlist::read_file $deck] -> fin]
                    || ![near $fin [expr {31.0 / 64 * $rate * 1e-6}] 1e-6]} {
                lappend wrong "$option [typed $value]: $result"
            }
        }
    }
    set wrong
} -result {}

test range-4 {no end of a number's range is the edge of its search span} -body {
    set edges {}
    dict for {block table} $ranges {
        dict for {option range} $table {
            foreach side {below above} {
                if {[string match "*that leerin searches*" [dict get $range $side]]
                        || [string match "*leave their domain*" [dict get $range $side]]} {
                    lappend edges "$block $option $side"
                }
            }
        }
    }
    set edges
} -result {}

# The ends that the design equations set, with their reasons.
test range-5 {each end comes from the equation that sets it} -body {
    set r [dict get $ranges ringamp]
    set b [dict get $ranges bootsw]
    list [string match "no input pair meets*" [dict get $r -cs below]] \
         [string match "the input switch on 2 Cs: no lvt switch*" [dict get $r -cs above]] \
         [string match "a boosted gate line loses*" [dict get $r -fs below]] \
         [string match "MF3_P (footer) would take W*" [dict get $r -fs above]] \
         [string match "*lies outside * table*" [dict get $r -vdd above]] \
         [string match "M2P_P (second stage) would take W*" [dict get $r -output_pwidth above]] \
         [string match "the least lvt switch*" [dict get $b -cs below]] \
         [dict get $b -fin low] \
         [string match "the off lvt switch moves a floating plate*" [dict get $b -fs below]] \
         [string match "no lvt switch up to 60um settles*" [dict get $b -fs above]]
} -result {1 1 1 1 1 1 1 0 1 1}

# Stage 2 is stage2_fanout times the output device in W/L, so the output
# nfet at L 0.3 um reaches M2N's 100 um at 100 * 0.3 / (6 * 0.15) = 33.33 um.
test range-6 {the output width's end against a hand calculation} -body {
    format %.2f [expr {[dict get $ranges ringamp -output_nwidth high] * 1e6}]
} -result 33.33

# ----------------------------------------------------------------------------
# Predicted misses
# ----------------------------------------------------------------------------

# A design of made-up predictions, each just inside or just past its limit.
proc predicted {settle cold current} {
    dict create derived [dict create amplify 18e-9] \
        predictions [dict create settle $settle settle_cold $cold iavg $current]
}

test miss-1 {each bound figure just past its limit misses, just inside does not} -body {
    list [llength [leerin::design::misses [predicted 17.99e-9 17.99e-9 199.9e-6]]] \
         [lmap miss [leerin::design::misses [predicted 18.01e-9 17.99e-9 199.9e-6]] {dict get $miss figure}] \
         [lmap miss [leerin::design::misses [predicted 17.99e-9 18.01e-9 199.9e-6]] {dict get $miss figure}] \
         [lmap miss [leerin::design::misses [predicted 17.99e-9 17.99e-9 200.1e-6]] {dict get $miss figure}]
} -result {0 {{settling to 1 mV at tt}} {{settling to 1 mV at ss -40 C}} {{average supply current at tt}}}

test miss-2 {a prediction that is missing or not a number misses} -body {
    list [lmap miss [leerin::design::misses [predicted Inf 1e-9 1e-6]] {leerin::design::miss_text $miss}] \
         [catch {leerin::design::misses [dict create derived {amplify 18e-9} predictions {settle 1e-9}]}]
} -result {{{settling to 1 mV at tt none, the output devices carry no current against 18ns, the amplify phase}} 1}

test miss-3 {the current limit is the specification's current row} -body {
    set channel [open [file join $root signoff mdac1p5.limits.toml] r]
    set rows [split [read $channel] "\["]
    close $channel
    set row [lsearch -inline -regexp $rows {name\s*=\s*"current"}]
    regexp -line {^max\s*=\s*([0-9.]+)$} $row -> limit
    regexp -line {^unit\s*=\s*"(\S+)"$} $row -> unit
    list $unit [expr {abs($limit * 1e-6 - [dict get $leerin::ringamp::choices current_limit]) < 1e-12}]
} -result {uA 1}

# The sample rate at which the predicted settling at ss -40 C meets the
# amplify phase, by bisection on the sizing. The resized ringamp misses at
# every supply that sizes, so the edge is sought in the rate.
proc cold_edge {} {
    global defaults
    set low  10e6
    set high 25e6
    while {$high - $low > 1e3} {
        set fs [expr {($low + $high) / 2.0}]
        set result [leerin::ringamp::size [dict replace $defaults fs $fs]]
        if {[dict get $result predictions settle_cold] > [dict get $result derived amplify]} {
            set high $fs
        } else {
            set low $fs
        }
    }
    return $low
}
set edge [cold_edge]

test miss-4 {-vdd 1.1 writes the folder, names the miss and exits 3} -body {
    set folder [file join $scratch low_supply]
    set result [leerin_run size ringamp -vdd 1.1 -out $folder]
    set cold [leerin::units::format [dict get [leerin::ringamp::size [dict replace $defaults vdd 1.1]] predictions settle_cold] s]
    set channel [open [file join $folder report.md] r]
    set report [read $channel]
    close $channel
    list [lindex $result 0] \
         [expr {[lindex $result 1] eq "leerin: predicted miss: settling to 1 mV at ss -40 C $cold against 18ns, the amplify phase"}] \
         [regexp -line {^## 5\. Predicted misses$} $report] \
         [regexp -line "^\\| settling to 1 mV at ss -40 C \\| $cold \\| 18ns, the amplify phase \\|\$" $report] \
         [file exists [file join $folder netlist bench ringamp_wake.spice]]
} -result {3 1 1 1 1}

test miss-5 {a rate just inside the settling edge sizes with no miss} -body {
    set folder [file join $scratch inside]
    set inside [format %.0f [expr {$edge * 0.998}]]
    set outside [format %.0f [expr {$edge * 1.002}]]
    set result [leerin_run size ringamp -fs $inside -out $folder]
    set channel [open [file join $folder report.md] r]
    set report [read $channel]
    close $channel
    list [lindex $result 0] [regexp {Predicted misses} $report] \
         [lindex [leerin_run size ringamp -fs $outside -out [file join $scratch outside]] 0]
} -result {0 0 3}

puts "ranges: [join [lmap block {ringamp bootsw} {
    join [lmap {option range} [dict get $ranges $block] {
        format "%s %s %.4g to %.4g" $block $option [dict get $range low] [dict get $range high]
    }] {; }
}] {; }]; settling edge at ss -40 C: vdd [format %.4f $edge]"
cleanupTests
