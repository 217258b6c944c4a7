# ============================================================================
# fft.test  FFT and THD of coherent records against hand values
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A sine of 0.2 about 0.6 over count samples, with harmonics given as
# {harmonic level_dBc ...}.
proc tone {count cycles {levels {}}} {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set phase [expr {2.0 * $pi * $cycles * $sample / $count}]
        set value [expr {0.6 + 0.2 * sin($phase)}]
        foreach {harmonic level} $levels {
            set value [expr {$value + 0.2 * 10.0 ** ($level / 20.0) * sin($harmonic * $phase)}]
        }
        lappend record $value
    }
    return $record
}

proc direct_dft {samples} {
    set pi [expr {acos(-1.0)}]
    set count [llength $samples]
    set spectrum {}
    for {set bin 0} {$bin < $count} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set sample 0
        foreach value $samples {
            set angle [expr {-2.0 * $pi * $bin * $sample / $count}]
            set real      [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary + $value * sin($angle)}]
            incr sample
        }
        lappend spectrum [list $real $imaginary]
    }
    return $spectrum
}

# ----------------------------------------------------------------------------
# Transform and bins
# ----------------------------------------------------------------------------

test transform-1 {the FFT of 16 samples meets a direct DFT within 1e-12} -body {
    set record {0.3 -1.2 2.5 0.7 -0.4 1.9 0.0 -2.2 1.1 0.6 -0.8 3.0 -1.5 0.2 0.9 -0.1}
    set worst 0.0
    foreach fast [leerin::fft::transform $record] direct [direct_dft $record] {
        lassign $fast fast_re fast_im
        lassign $direct direct_re direct_im
        set worst [expr {max($worst, hypot($fast_re - $direct_re, $fast_im - $direct_im))}]
    }
    expr {$worst <= 1e-12}
} -result 1

# 31 h mod 64 for h = 2..9: 62 93 124 155 186 217 248 279 mod 64 gives
# 62 29 60 27 58 25 56 23; those above 32 fold to 64 - k: 2 29 4 27 6 25 8 23.
test bin-1 {harmonics 2 to 9 of 31 cycles in 64 land on the folded hand bins} -body {
    lmap harmonic {2 3 4 5 6 7 8 9} {leerin::fft::bin_of $harmonic 31 64}
} -result {2 29 4 27 6 25 8 23}

# ----------------------------------------------------------------------------
# Harmonic distortion
# ----------------------------------------------------------------------------

# Fundamental power 0.2^2 / 2 = 0.02. The 2nd at -70 dBc holds 1e-7 of it,
# the 3rd at -80 dBc 1e-8: THD = 10 log10(1e-7 + 1e-8) = 10 log10(1.1e-7)
# = -69.586 dB.
test thd-1 {THD of a coherent record with a 2nd and 3rd meets the hand value} -body {
    set result [leerin::fft::thd [tone 64 31 {2 -70 3 -80}] 31]
    list [expr {abs([dict get $result thd_db] + 69.59) <= 0.01}] \
         [expr {abs([dict get $result fundamental] - 0.2) <= 1e-9}] \
         [expr {[dict get $result leakage_db] < -200}]
} -result {1 1 1}

test thd-2 {the largest harmonic is found with either of two unequal ones above} -body {
    lmap levels {{2 -70 3 -80} {2 -80 3 -70}} {
        set result [leerin::fft::thd [tone 64 31 $levels] 31]
        list [dict get $result largest] [format %.2f [dict get $result largest_db]]
    }
} -result {{2 -70.00} {3 -70.00}}

# ----------------------------------------------------------------------------
# Coherence limit
# ----------------------------------------------------------------------------

# Bisecting the offset from 31 cycles in 64 samples for -60 dBc in bins 30
# and 32 gave 7.494e-4 cycle. 7.6e-4 leaks -59.88 dBc, 7.4e-4 leaks -60.11.
test coherence-1 {a tone 7.6e-4 cycle off whole is just past the limit and fails} -body {
    leerin::fft::thd [tone 64 [expr {31 + 7.6e-4}]] 31
} -returnCodes error -match glob -result {the record is not coherent: -59.88 dBc*}

test coherence-2 {a tone 7.4e-4 cycle off whole is just inside the limit and passes} -body {
    format %.2f [dict get [leerin::fft::thd [tone 64 [expr {31 + 7.4e-4}]] 31] leakage_db]
} -result -60.11

# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

test garbled-1 {a word in the record fails} -body {
    leerin::fft::thd [lreplace [tone 64 31] 5 5 volts] 31
} -returnCodes error -match glob -result {record entry 5 is not a finite number: 'volts'}

test garbled-2 {an empty entry, nan or inf in the record fails} -body {
    lmap bad {{} nan inf} {
        catch {leerin::fft::thd [lreplace [tone 64 31] 9 9 $bad] 31} message
        set message
    }
} -result {{record entry 9 is not a finite number: ''} {record entry 9 is not a finite number: 'nan'} {record entry 9 is not a finite number: 'inf'}}

test garbled-3 {an empty record fails} -body {
    leerin::fft::thd {} 31
} -returnCodes error -match glob -result {record length 0 is not a power of two*}

test garbled-4 {a record of 48 fails} -body {
    leerin::fft::thd [tone 48 23] 23
} -returnCodes error -match glob -result {record length 48 is not a power of two*}

test garbled-5 {a record of 8 fails} -body {
    leerin::fft::transform [tone 8 3]
} -returnCodes error -match glob -result {record length 8 is not a power of two of at least 16}

# 32 of 128 sits inside 1..63, so only the common factor refuses it.
test garbled-6 {cycles 32 in 128 samples fails as not coprime} -body {
    leerin::fft::thd [tone 128 31] 32
} -returnCodes error -match glob -result {cycles 32 shares the factor 32 *}

test garbled-7 {cycles 0 fails} -body {
    leerin::fft::thd [tone 64 31] 0
} -returnCodes error -match glob -result {cycles 0 is not between 1 and 31*}

test garbled-8 {cycles of 31.5 fails} -body {
    leerin::fft::thd [tone 64 31] 31.5
} -returnCodes error -match glob -result {cycles '31.5' is not a whole number}

test garbled-9 {a constant record fails for want of a fundamental} -body {
    leerin::fft::thd [lrepeat 64 0.6] 31
} -returnCodes error -match glob -result {the record has no fundamental at bin 31}

test garbled-10 {fewer than two harmonics fails} -body {
    leerin::fft::thd [tone 64 31] 31 1
} -returnCodes error -match glob -result {harmonics '1' is not a whole number of at least 2}

# One cycle in 16 samples: harmonic 7 lands on bin 7, harmonic 9 on 9,
# which folds to 16 - 9 = 7.
test garbled-11 {two harmonics on one bin fail} -body {
    leerin::fft::thd [tone 16 1] 1
} -returnCodes error -match glob -result {harmonic 9 lands on bin 7 with harmonic 7}

cleanupTests
