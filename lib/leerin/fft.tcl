# ============================================================================
# fft.tcl  FFT and harmonic distortion of a coherent record
# ============================================================================

namespace eval leerin::fft {

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------
    # Above -60 dBc the tone is near 1e-3 cycle off whole: a record cut wrong.
    variable coherence_limit -60.0

    # Take a fundamental under this share of the peak as none; rounding gives 1e-16.
    variable silence         1e-12

    variable largest_double  1.7976931348623157e308
}

# ----------------------------------------------------------------------------
# Transform
# ----------------------------------------------------------------------------

proc leerin::fft::check_record {samples} {
    variable largest_double
    if {![string is list $samples]} {
        return -code error "the record is not a list of numbers"
    }
    set position 0
    foreach value $samples {
        # Check NaN through catch: expr raises on it instead of comparing false.
        if {![string is double -strict $value]
                || [catch {expr {abs($value) <= $largest_double}} finite] || !$finite} {
            return -code error "record entry $position is not a finite number: '$value'"
        }
        incr position
    }
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        return -code error "record length $count is not a power of two of at least 16"
    }
}

proc leerin::fft::transform {samples} {
    check_record $samples
    set count [llength $samples]

    # Twiddle factors
    set step [expr {-2.0 * acos(-1.0) / $count}]
    set twiddle_re {}
    set twiddle_im {}
    for {set index 0} {$index < $count / 2} {incr index} {
        lappend twiddle_re [expr {cos($step * $index)}]
        lappend twiddle_im [expr {sin($step * $index)}]
    }

    # Bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    set index 0
    foreach value $samples {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset re $reversed [expr {double($value)}]
        incr index
    }

    # Butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set half   [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set offset 0} {$offset < $half} {incr offset} {
                set top    [expr {$start + $offset}]
                set bottom [expr {$top + $half}]
                set wr [lindex $twiddle_re [expr {$offset * $stride}]]
                set wi [lindex $twiddle_im [expr {$offset * $stride}]]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top    [expr {$ar + $tr}]
                lset im $top    [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }

    set spectrum {}
    foreach real $re imaginary $im {
        lappend spectrum [list $real $imaginary]
    }
    return $spectrum
}

# ----------------------------------------------------------------------------
# Harmonic distortion
# ----------------------------------------------------------------------------

proc leerin::fft::bin_of {harmonic cycles count} {
    if {![string is entier -strict $harmonic] || ![string is entier -strict $cycles]
            || ![string is entier -strict $count] || $count < 1} {
        return -code error "bin_of needs whole numbers and a positive count: $harmonic $cycles $count"
    }
    set position [expr {($harmonic * $cycles) % $count}]
    if {$position > $count / 2} {
        set position [expr {$count - $position}]
    }
    return $position
}

proc leerin::fft::greatest_divisor {first second} {
    set first  [expr {abs($first)}]
    set second [expr {abs($second)}]
    while {$second != 0} {
        lassign [list $second [expr {$first % $second}]] first second
    }
    return $first
}

# Zero power gives -Inf, as log10(0) does in Tcl; a clean synthetic record
# can hold exact zeros.
proc leerin::fft::decibels {power reference} {
    expr {10.0 * log10($power / $reference)}
}

proc leerin::fft::thd {samples cycles {harmonics 9}} {
    variable coherence_limit
    variable silence
    set spectrum [transform $samples]
    set count [llength $spectrum]
    set last  [expr {$count / 2}]

    # Stimulus and harmonic count
    if {![string is entier -strict $cycles]} {
        return -code error "cycles '$cycles' is not a whole number"
    }
    if {$cycles < 1 || $cycles > $last - 1} {
        return -code error "cycles $cycles is not between 1 and [expr {$last - 1}] for a record of $count"
    }
    set divisor [greatest_divisor $cycles $count]
    if {$divisor != 1} {
        return -code error "cycles $cycles shares the factor $divisor with the record length $count"
    }
    if {![string is entier -strict $harmonics] || $harmonics < 2} {
        return -code error "harmonics '$harmonics' is not a whole number of at least 2"
    }

    # Harmonic bins
    set owner [dict create $cycles 1]
    for {set harmonic 2} {$harmonic <= $harmonics} {incr harmonic} {
        set bin [bin_of $harmonic $cycles $count]
        if {$bin == 0} {
            return -code error "harmonic $harmonic lands on DC in a record of $count"
        }
        if {$bin == $cycles} {
            return -code error "harmonic $harmonic lands on the fundamental's bin $cycles"
        }
        if {[dict exists $owner $bin]} {
            return -code error "harmonic $harmonic lands on bin $bin with harmonic [dict get $owner $bin]"
        }
        dict set owner $bin $harmonic
    }

    # Power per folded bin
    set powers {}
    for {set bin 0} {$bin <= $last} {incr bin} {
        lassign [lindex $spectrum $bin] real imaginary
        set sides [expr {$bin == 0 || $bin == $last ? 1.0 : 2.0}]
        lappend powers [expr {$sides * ($real * $real + $imaginary * $imaginary) / double($count * $count)}]
    }

    # Fundamental
    set reference [lindex $powers $cycles]
    set fundamental [expr {sqrt(2.0 * $reference)}]
    set peak 0.0
    foreach value $samples {
        set peak [expr {max($peak, abs(double($value)))}]
    }
    if {$fundamental <= $silence * $peak} {
        return -code error "the record has no fundamental at bin $cycles"
    }

    # Coherence
    set leakage 0.0
    set neighbours 0
    foreach bin [list [expr {$cycles - 1}] [expr {$cycles + 1}]] {
        if {$bin > 0 && ![dict exists $owner $bin]} {
            set leakage [expr {$leakage + [lindex $powers $bin]}]
            incr neighbours
        }
    }
    if {$neighbours == 0} {
        return -code error "no bin next to the fundamental at bin $cycles is free of harmonics to check coherence"
    }
    set leakage_db [decibels $leakage $reference]
    if {$leakage_db > $coherence_limit} {
        return -code error [format "the record is not coherent: %.2f dBc next to the fundamental, above %.0f dBc" \
                                $leakage_db $coherence_limit]
    }

    # Harmonics
    set distortion 0.0
    set levels {}
    set largest 2
    set largest_db -Inf
    for {set harmonic 2} {$harmonic <= $harmonics} {incr harmonic} {
        set bin [bin_of $harmonic $cycles $count]
        set power [lindex $powers $bin]
        set level [decibels $power $reference]
        set distortion [expr {$distortion + $power}]
        lappend levels [list $harmonic $bin $level]
        if {$level > $largest_db} {
            set largest $harmonic
            set largest_db $level
        }
    }

    # Floor
    set floor 0.0
    set floor_bins 0
    for {set bin 1} {$bin <= $last} {incr bin} {
        if {![dict exists $owner $bin]} {
            set floor [expr {$floor + [lindex $powers $bin]}]
            incr floor_bins
        }
    }
    if {$floor_bins == 0} {
        return -code error "no bin of a record of $count is left for the floor beside $harmonics harmonics"
    }

    dict create \
        thd_db      [decibels $distortion $reference] \
        fundamental $fundamental \
        harmonics   $levels \
        largest     $largest \
        largest_db  $largest_db \
        floor_db    [decibels $floor $reference] \
        leakage_db  $leakage_db
}
