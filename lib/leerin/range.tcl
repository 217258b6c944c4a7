# ============================================================================
# range.tcl  Range of each sizing option, found by the sizing itself
# ============================================================================

namespace eval leerin::range {

    # Bracket width, relative, at which an end is taken
    variable precision 2e-4

    # Values tried across a span for one that sizes
    variable grid 12
}

# Size with some options. Returns {1 design} or {0 reason}: a sizing that
# fails is a reason, and any other error is passed on as the crash it is.
proc leerin::range::try {block options} {
    set code [catch {leerin::design::$block $options} result info]
    if {$code == 0} {
        return [list 1 $result]
    }
    set errorcode [dict get $info -errorcode]
    if {$errorcode eq {LEERIN SIZING}} {
        return [list 0 $result]
    }
    if {[lindex $errorcode 0] eq "ARITH"} {
        return [list 0 "the design equations leave their domain ($result)"]
    }
    return -options $info $result
}

# Value between two, halfway on the span's scale.
proc leerin::range::middle {one other scale} {
    if {$scale eq "log"} {
        return [expr {sqrt($one * $other)}]
    }
    return [expr {($one + $other) / 2.0}]
}

# Values across a span, from its middle outwards.
proc leerin::range::points {low high scale} {
    variable grid
    set centre [expr {($grid - 1) / 2.0}]
    set values {}
    for {set index 0} {$index < $grid} {incr index} {
        set share [expr {($index + 0.5) / $grid}]
        if {$scale eq "log"} {
            set value [expr {$low * ($high / $low) ** $share}]
        } else {
            set value [expr {$low + ($high - $low) * $share}]
        }
        lappend values [list [expr {abs($index - $centre)}] $value]
    }
    return [lmap pair [lsort -real -index 0 $values] {lindex $pair 1}]
}

# A value rounded to four significant digits towards another.
proc leerin::range::round_towards {value target} {
    if {$value == 0} {
        return $value
    }
    set unit [expr {10.0 ** (floor(log10(abs($value))) - 3)}]
    if {$target > $value} {
        return [expr {ceil($value / $unit - 1e-9) * $unit}]
    }
    return [expr {floor($value / $unit + 1e-9) * $unit}]
}

# From a value that sizes towards a limit: the last value that sizes, at
# four digits rounded outwards where that still sizes, else inwards, and
# the reason that the sizing gives just beyond it.
# A limit that sizes is the end itself, with no reason.
proc leerin::range::edge {block options key good limit scale} {
    variable precision
    lassign [try $block [dict replace $options $key $limit]] sized reason
    if {$sized} {
        return [list $limit ""]
    }
    set anchor $good
    set bad $limit
    while {abs($bad - $good) > $precision * abs($good)} {
        set value [middle $good $bad $scale]
        lassign [try $block [dict replace $options $key $value]] sized text
        if {$sized} {
            set good $value
        } else {
            set bad $value
            set reason $text
        }
    }
    foreach towards [list $bad $anchor] {
        set rounded [round_towards $good $towards]
        if {($rounded - $bad) * ($anchor - $rounded) >= 0
                && [lindex [try $block [dict replace $options $key $rounded]] 0]} {
            return [list $rounded $reason]
        }
    }
    return [list $good $reason]
}

# Range of one option with every other option held: low and high ends and
# the reasons just below and just above them (empty where an end is the
# span's own), or an empty dict where no value of the span sizes.
proc leerin::range::find {block options key span scale {start {}}} {
    lassign $span low high
    set anchor ""
    foreach value [concat $start [points $low $high $scale]] {
        if {$value >= $low && $value <= $high
                && [lindex [try $block [dict replace $options $key $value]] 0]} {
            set anchor $value
            break
        }
    }
    if {$anchor eq ""} {
        return {}
    }
    lassign [edge $block $options $key $anchor $low $scale] lower below
    lassign [edge $block $options $key $anchor $high $scale] upper above
    return [dict create low $lower high $upper below $below above $above]
}
