# ============================================================================
# units.tcl  SPICE number suffixes
# ============================================================================

namespace eval leerin::units {
    variable scale {
        t 1e12  g 1e9  meg 1e6  k 1e3  mil 25.4e-6  m 1e-3  u 1e-6  n 1e-9  p 1e-12  f 1e-15  a 1e-18
    }
}

# Read a number as SPICE does: a scale suffix, then the unit if one is
# given, in any case. SPICE takes M for milli, so 25MHz is 25 mHz, and a
# bare F for femto, so 1F is 1 fF.
proc leerin::units::parse {text {unit ""}} {
    variable scale
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|mil|t|g|k|m|u|n|p|f|a)?([A-Za-z]*)$}
    if {![regexp -nocase -- $pattern [string trim $text] -> mantissa suffix tail]} {
        return -code error "not a number with a SPICE suffix: '$text'"
    }
    if {$tail ne "" && ($unit eq "" || ![string equal -nocase $tail $unit])} {
        return -code error "'$text' ends in '$tail', not a unit of [expr {$unit eq {} ? {a bare number} : $unit}]"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

proc leerin::units::format {value {unit ""} {digits 4}} {
    set magnitude [expr {abs($value)}]
    foreach {suffix factor} {T 1e12 G 1e9 meg 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {$magnitude >= $factor * 0.999999} {
            # With a unit, mega reads as M (25MHz); bare numbers keep SPICE's meg.
            if {$suffix eq "meg" && $unit ne ""} {
                set suffix M
            }
            return "[::format %.${digits}g [expr {$value / $factor}]]$suffix$unit"
        }
    }
    return "[::format %.${digits}g $value]$unit"
}
