# ============================================================================
# window.tcl  Dead-zone window of the ringamp from a bias grid
# ============================================================================

namespace eval leerin::window {

    # Configuration rows that judge the wake bench's figures
    variable rows {
        last_step_mv  ringamp_step
        hold_error_mv next_stage_hold
    }

    # Settling error allowed at either sign of the full-scale step, mV
    # (architecture section 1.3, review finding R23)
    variable settling 2.0

    # Two biases closer than this are one grid value, V
    variable tolerance 1e-6
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# Limits of a setting from the configuration's text: each row's max, and
# the architecture's settling error for both signs.
proc leerin::window::limits {configuration} {
    variable rows
    variable settling
    set limits [dict create]
    dict for {figure row} $rows {
        set found {}
        foreach block [sections $configuration] {
            if {[regexp -line "^\\s*name\\s*=\\s*\"$row\"\\s*$" $block]} {
                lappend found $block
            }
        }
        if {[llength $found] != 1} {
            return -code error "the configuration holds [llength $found] rows named $row"
        }
        set block [lindex $found 0]
        if {![regexp -line {^\s*figure\s*=\s*"([^"]*)"\s*$} $block -> named] || $named ne "ringamp_wake.$figure"} {
            return -code error "row $row does not judge ringamp_wake.$figure"
        }
        if {![regexp -line {^\s*max\s*=\s*(\S+)\s*$} $block -> limit] || ![string is double -strict $limit]} {
            return -code error "row $row has no numeric max"
        }
        dict set limits $figure $limit
    }
    dict set limits settle_err_mv      $settling
    dict set limits settle_negative_mv $settling
    return $limits
}

# The [[spec]] tables of a configuration, one text each.
proc leerin::window::sections {configuration} {
    set sections {}
    set current ""
    set inside 0
    foreach line [split $configuration \n] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend sections $current
            }
            set inside [regexp {^\s*\[\[spec\]\]\s*$} $line]
            set current ""
            continue
        }
        append current $line \n
    }
    if {$inside} {
        lappend sections $current
    }
    return $sections
}

# ----------------------------------------------------------------------------
# One setting
# ----------------------------------------------------------------------------

# Whether a setting's figures meet every limit; a missing or unreadable
# figure is an error.
proc leerin::window::passes {figures limits} {
    set passes 1
    dict for {figure limit} $limits {
        if {![dict exists $figures $figure]} {
            return -code error "the setting has no $figure"
        }
        set value [dict get $figures $figure]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            return -code error "$figure reads '$value'"
        }
        if {abs($value) > $limit} {
            set passes 0
        }
    }
    return $passes
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Values of one axis, sorted, with their step; an uneven axis is an error.
proc leerin::window::axis {values name} {
    variable tolerance
    set distinct {}
    foreach value [lsort -real $values] {
        if {[llength $distinct] == 0 || $value - [lindex $distinct end] > $tolerance} {
            lappend distinct $value
        }
    }
    set count [llength $distinct]
    if {$count < 2} {
        return [list $distinct 0.0]
    }
    set step [expr {([lindex $distinct end] - [lindex $distinct 0]) / ($count - 1)}]
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $distinct $index] - [lindex $distinct $index-1]}]
        if {abs($gap - $step) > $tolerance} {
            return -code error "the $name values are not evenly spaced: [join $distinct {, }]"
        }
    }
    return [list $distinct $step]
}

# Index of a value on an axis.
proc leerin::window::index {value distinct step} {
    variable tolerance
    if {$step == 0} {
        return 0
    }
    return [expr {int(round(($value - [lindex $distinct 0]) / $step))}]
}

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

# The window of a corner from its settings, each {vbn vbp figures}. The
# window is the rectangle of passing grid points with the largest smaller
# span, then the most points; returns its spans, ends and centre, the sides
# on which it meets the grid's edge, or an empty dict when no point passes.
proc leerin::window::find {settings limits} {
    if {[llength $settings] == 0} {
        return -code error "no settings to judge"
    }

    # axes and the whole grid
    foreach setting $settings {
        if {[llength $setting] != 3} {
            return -code error "garbled setting: $setting"
        }
        lassign $setting vbn vbp
        foreach value [list $vbn $vbp] {
            if {![string is double -strict $value]} {
                return -code error "garbled bias '$value'"
            }
        }
    }
    lassign [axis [lmap setting $settings {lindex $setting 0}] VBN] columns column_step
    lassign [axis [lmap setting $settings {lindex $setting 1}] VBP] rows row_step
    set width  [llength $columns]
    set height [llength $rows]
    set pass [dict create]
    foreach setting $settings {
        lassign $setting vbn vbp figures
        set key [list [index $vbn $columns $column_step] [index $vbp $rows $row_step]]
        if {[dict exists $pass $key]} {
            return -code error "the point VBN $vbn V, VBP $vbp V is given twice"
        }
        dict set pass $key [passes $figures $limits]
    }
    if {[dict size $pass] != $width * $height} {
        for {set i 0} {$i < $width} {incr i} {
            for {set j 0} {$j < $height} {incr j} {
                if {![dict exists $pass [list $i $j]]} {
                    return -code error "the grid has no point at VBN [lindex $columns $i] V, VBP [lindex $rows $j] V"
                }
            }
        }
    }

    # failing points below and left of each corner, inclusive
    for {set i 0} {$i <= $width} {incr i} {
        set failing($i,0) 0
    }
    for {set j 1} {$j <= $height} {incr j} {
        set failing(0,$j) 0
        for {set i 1} {$i <= $width} {incr i} {
            set failing($i,$j) [expr {$failing([expr {$i - 1}],$j) + $failing($i,[expr {$j - 1}])
                - $failing([expr {$i - 1}],[expr {$j - 1}]) + ![dict get $pass [list [expr {$i - 1}] [expr {$j - 1}]]]}]
        }
    }

    # every rectangle of passing points
    set best {}
    for {set i0 0} {$i0 < $width} {incr i0} {
        for {set i1 $i0} {$i1 < $width} {incr i1} {
            for {set j0 0} {$j0 < $height} {incr j0} {
                for {set j1 $j0} {$j1 < $height} {incr j1} {
                    set fails [expr {$failing([expr {$i1 + 1}],[expr {$j1 + 1}]) - $failing($i0,[expr {$j1 + 1}])
                        - $failing([expr {$i1 + 1}],$j0) + $failing($i0,$j0)}]
                    if {$fails > 0} {
                        break
                    }
                    set candidate [rectangle $columns $rows $i0 $i1 $j0 $j1]
                    if {$best eq "" || [better $candidate $best]} {
                        set best $candidate
                    }
                }
            }
        }
    }
    return $best
}

# A rectangle's spans, ends, centre and the grid edges it meets.
proc leerin::window::rectangle {columns rows i0 i1 j0 j1} {
    set low_vbn  [lindex $columns $i0]
    set high_vbn [lindex $columns $i1]
    set low_vbp  [lindex $rows $j0]
    set high_vbp [lindex $rows $j1]
    set edges {}
    foreach {side at end} [list vbn_low $i0 0 vbn_high $i1 [expr {[llength $columns] - 1}] \
                                vbp_low $j0 0 vbp_high $j1 [expr {[llength $rows] - 1}]] {
        if {$at == $end} {
            lappend edges $side
        }
    }
    return [dict create \
        vbn_span   [expr {$high_vbn - $low_vbn}] \
        vbp_span   [expr {$high_vbp - $low_vbp}] \
        vbn_centre [expr {($low_vbn + $high_vbn) / 2.0}] \
        vbp_centre [expr {($low_vbp + $high_vbp) / 2.0}] \
        vbn_low    $low_vbn \
        vbn_high   $high_vbn \
        vbp_low    $low_vbp \
        vbp_high   $high_vbp \
        points     [expr {($i1 - $i0 + 1) * ($j1 - $j0 + 1)}] \
        edges      $edges]
}

# Whether one rectangle beats another: the larger smaller span, then more
# points, then the lower VBN centre and the higher VBP centre, which lie
# farther from the ends the DACs reach (architecture section 1.3), then the
# wider VBN span.
proc leerin::window::better {one other} {
    variable tolerance
    set keys [list \
        [expr {min([dict get $one vbn_span], [dict get $one vbp_span])}] \
        [expr {min([dict get $other vbn_span], [dict get $other vbp_span])}] 1 \
        [dict get $one points] [dict get $other points] 1 \
        [dict get $one vbn_centre] [dict get $other vbn_centre] -1 \
        [dict get $one vbp_centre] [dict get $other vbp_centre] 1 \
        [dict get $one vbn_span] [dict get $other vbn_span] 1]
    foreach {mine theirs sense} $keys {
        if {abs($mine - $theirs) > $tolerance} {
            return [expr {$sense * ($mine - $theirs) > 0}]
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Bench deck at a setting
# ----------------------------------------------------------------------------

# A deck with the gate biases driven at a setting during amplify, on the
# enable's timing: VBN from ground and VBP from VDD in power-down. The
# lines that drive vbn and vbp are replaced whatever they hold.
proc leerin::window::biased {deck vbn vbp} {
    set lines [split $deck \n]
    set statements [dict create]
    foreach node {en vbn vbp} {
        set found [lsearch -all -regexp $lines "^\[Vv\]\\S*\\s+$node\\s+0\\s"]
        if {[llength $found] != 1} {
            return -code error "the deck has [llength $found] sources from $node to ground"
        }
        set first [lindex $found 0]
        set last $first
        while {[string match {+*} [lindex $lines $last+1]]} {
            incr last
        }
        set text [lindex $lines $first]
        for {set line [expr {$first + 1}]} {$line <= $last} {incr line} {
            append text " " [string range [lindex $lines $line] 1 end]
        }
        dict set statements $node [list $first $last $text]
    }
    set pulse {^(\S+)\s+\S+\s+\S+\s+pulse\s*\(\s*(\S+)\s+(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+\s+\S+)\s*\)\s*$}
    if {![regexp -nocase $pulse [lindex [dict get $statements en] 2] -> - - - timing]} {
        return -code error "the enable is not one pulse: [lindex [dict get $statements en] 2]"
    }
    foreach {node rest value} [list vbn 0 $vbn vbp \{vdd\} $vbp] {
        if {![string is double -strict $value]} {
            return -code error "garbled bias '$value'"
        }
        lassign [dict get $statements $node] first last text
        regexp {^\S+} $text name
        dict set statements $node [list $first $last "$name $node 0 pulse($rest $value $timing)"]
    }

    # replace from the last line up, so that earlier indices hold
    set order [lsort -integer -decreasing -index 0 [list [dict get $statements vbn] [dict get $statements vbp]]]
    foreach statement $order {
        lassign $statement first last text
        set lines [lreplace $lines $first $last $text]
    }
    return [join $lines \n]
}
