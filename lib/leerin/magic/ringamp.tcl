# ============================================================================
# ringamp.tcl  Fully differential ringamp layout from a device list
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ringamp {
    variable supply VDD
    variable ground VSS

    # Core devices by name less the half, laid from the centre outwards
    variable core {
        M1P M1N MCP MCN MDP MDN
        M2P M2N MF2 MRP MRN MZP
        M3P M3N MF3
    }
    variable interleaved {M1P M1N}              ;# split, laid A B B A at the centre
    variable hub         {MT MCM1 MCM2 MF1}     ;# shared, centred under the core
    variable apart       {B1}                   ;# no wire beside its own
    variable across      {MRP MRN}              ;# no wires side by side across them

    # Clock and booster lines, and the common-mode nodes kept from them
    variable loud  {EN ENB GATE* BOOST*}
    variable quiet {B1 VB1REF CT* CB*}

    # A device in an n-well may take another body on an n-well island.
    variable models {
        sky130_fd_pr__pfet_01v8_lvt {band pmos  body VDD  nwell 1}
        sky130_fd_pr__nfet_01v8_lvt {band nmos  body VSS  nwell 0}
        sky130_fd_pr__nfet_03v3_nvt {band thick body VSS  nwell 0}
        sky130_fd_pr__cap_mim_m3_1  {band caps}
    }

    # distances, 5 nm units
    variable gap         100    ;# between device cores in a row
    variable row_margin  60     ;# p-type rail beyond its row ends
    variable quiet_gap   180    ;# loud gate column to a quiet contact
    variable strap_room  200    ;# p-type rail beyond every band, for its strap
    variable cap_gap     400    ;# between capacitors, and above the n-well
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

proc ringamp::read_design {path} {
    variable models
    variable supply
    variable ground
    set design [draw::read_design $path $models [list $supply $ground] half]
    foreach device [dict get $design devices] {
        set half [dict get $device half]
        if {$half ni {P N ""}} {
            draw::fail "[dict get $device name]: half '$half' is not P, N or empty"
        }
    }
    return $design
}

proc ringamp::members {design band half} {
    set found {}
    foreach device [dict get $design devices] {
        if {[draw::band_of $device] eq $band && [dict get $device half] eq $half} {
            lappend found $device
        }
    }
    return $found
}

# Mirrored net pairs of twin halves
proc ringamp::twins {design} {
    set pairs {}
    foreach band {pmos nmos thick caps} {
        set right [members $design $band P]
        set left  [members $design $band N]
        if {[llength $right] != [llength $left]} {
            draw::fail "the halves hold [llength $right] and [llength $left] devices of band $band"
        }
        foreach one $right other $left {
            foreach key {model w l nf} {
                if {[dict exists $one $key] &&
                    [dict get $one $key] != [dict get $other $key]} {
                    draw::fail "[dict get $one name] and [dict get $other name] differ in $key"
                }
            }
            foreach a [draw::nets_of $one] b [draw::nets_of $other] {
                lappend pairs [list $a $b]
            }
        }
    }
    return $pairs
}

# Nets with their mirror images
proc ringamp::net_groups {pairs} {
    set partner [dict create]
    foreach pair $pairs {
        lassign $pair a b
        foreach {x y} [list $a $b $b $a] {
            if {[dict exists $partner $x] && [dict get $partner $x] ne $y} {
                dict set partner $x ""
            } else {
                dict set partner $x $y
            }
        }
    }
    set groups {}
    set done {}
    foreach net [lsort [dict keys $partner]] {
        if {$net in $done} {
            continue
        }
        set other [dict get $partner $net]
        if {$other ni [list "" $net] && [dict get $partner $other] eq $net} {
            lappend groups [list $net $other]
            lappend done $net $other
        } else {
            lappend groups [list $net]
            lappend done $net
        }
    }
    return $groups
}

# Lean of a shared device to the P half
proc ringamp::leaning {design device} {
    set halves [dict create P {} N {}]
    foreach other [dict get $design devices] {
        set half [dict get $other half]
        if {$half ne ""} {
            dict lappend halves $half {*}[draw::nets_of $other]
        }
    }
    set lean 0
    foreach net [draw::nets_of $device] {
        set right [expr {$net in [dict get $halves P]}]
        set left  [expr {$net in [dict get $halves N]}]
        incr lean [expr {$right - $left}]
    }
    return $lean
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Shared slots centred, halves mirrored outwards
proc ringamp::arrange {centreVar rightVar leftVar gap} {
    upvar $centreVar centre $rightVar right $leftVar left
    set width [draw::width_of $centre $gap]
    set edge  [draw::lay centre [expr {-$width / 2}] $gap]
    if {[llength $centre] == 0} {
        set start [expr {$gap / 2}]
    } else {
        # Open both joints to the wider one, which keeps the halves mirrored.
        set joint $gap
        foreach inner [list [lindex $centre end] [lindex $centre 0]] \
                outer [list [lindex $right 0] [lindex $left 0]] {
            if {$outer ne ""} {
                set joint [expr {max($joint, [draw::spacing $inner $outer $gap])}]
            }
        }
        set start [expr {max($edge, $width - $edge) + $joint}]
    }
    set end [draw::lay right $start $gap]
    draw::lay left $start $gap
    set centre [lmap slot $centre {dict set slot side 1}]
    set right  [lmap slot $right  {dict set slot side 1}]
    set left   [lmap slot $left   {dict set slot side -1}]
    return $end
}

# Widen the gate column's gap where a loud gate passes a quiet source.
proc ringamp::make_device {device row} {
    variable loud
    variable quiet
    variable quiet_gap
    set model [dict get $device model]
    set parameters [draw::mos_parameters $device [dict get $device nf]]
    set gap $draw::column_gap
    if {[matches [dict get $device g] $loud] && [matches [dict get $device s] $quiet]} {
        set gap $quiet_gap
    }
    return [draw::make_mos [dict get $device name] $model $parameters device $row \
                [draw::nets_of $device] [draw::well_of $model [dict get $device b]] $gap]
}

proc ringamp::matches {net patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

# Dummy finger twin of its neighbour's
proc ringamp::make_dummy {name neighbour row} {
    variable models
    set model [dict get $neighbour model]
    return [draw::make_mos $name $model [draw::mos_parameters $neighbour 1] dummy $row {} \
                [draw::well_of $model [dict get $models $model body]]]
}

proc ringamp::row_of {device} {
    return [expr {[draw::band_of $device] eq "thick" ? "thick" : "thin"}]
}

# Transistor slots, each island led by its tap
proc ringamp::row_slots {devices} {
    variable supply
    set slots [lmap device $devices {make_device $device [row_of $device]}]
    return [draw::with_taps $slots $supply]
}

# Half row with its end dummy, gate columns turned to the centre to meet
# the stage before
proc ringamp::half_row {devices name} {
    if {[llength $devices] == 0} {
        return {}
    }
    set slots [row_slots $devices]
    set last [lindex $devices end]
    lappend slots [make_dummy $name $last [row_of $last]]
    return [lmap slot $slots {dict set slot turn -1}]
}

# Name without the half's suffix
proc ringamp::stem {device} {
    set name [dict get $device name]
    set half [dict get $device half]
    if {$half ne "" && [string match *_$half $name]} {
        return [string range $name 0 end-2]
    }
    return $name
}

# Devices named in the list, in its order, and the others after them
proc ringamp::in_order {devices names} {
    set named {}
    foreach name $names {
        foreach device $devices {
            if {[stem $device] eq $name} {
                lappend named $device
            }
        }
    }
    set others [lmap device $devices {
        if {[stem $device] in $names} continue
        set device
    }]
    return [list $named $others]
}

# Two parts of half the width, which LVS merges again
proc ringamp::split_device {device} {
    set nf [expr {([dict get $device nf] + 1) / 2}]
    set parts [lmap suffix {A B} {
        dict merge $device [dict create name [dict get $device name]_$suffix \
                                w [expr {[dict get $device w] / 2.0}] nf $nf]
    }]
    set drawn [expr {2 * $nf * [draw::finger [lindex $parts 0]]}]
    set error [expr {abs($drawn / [dict get $device w] - 1)}]
    if {$error > $draw::finger_error} {
        draw::fail "[dict get $device name]: W = [dict get $device w] split into two parts of\
              $nf fingers is drawn as $drawn, [format %.2f [expr {100 * $error}]]% off"
    }
    return $parts
}

# Band's transistors of a half, 3.3 V ones in the n-type band
proc ringamp::band_members {design band half} {
    set found [members $design $band $half]
    if {$band eq "nmos"} {
        lappend found {*}[members $design thick $half]
    }
    return $found
}

# Half laid innermost in a band's centre row, swapped between the bands
proc ringamp::inner_half {band} {
    return [expr {$band eq "pmos" ? "P" : "N"}]
}

# Split inputs laid A B B A, the B parts turned so that the row is its own
# mirror image
proc ringamp::centre_row {design band} {
    variable interleaved
    set inner [inner_half $band]
    set outer [expr {$inner eq "P" ? "N" : "P"}]
    set before {}
    set after  {}
    foreach half [list $outer $inner] {
        foreach device [lindex [in_order [band_members $design $band $half] $interleaved] 0] {
            lassign [split_device $device] a b
            lappend before $a
            set after [linsert $after 0 $b]
        }
    }
    set turned [lmap slot [row_slots $after] {dict set slot turn -1}]
    return [concat [row_slots $before] $turned]
}

# Core of a half outwards from the centre
proc ringamp::core_half {design band half} {
    variable core
    variable interleaved
    lassign [in_order [band_members $design $band $half] $core] named
    set named [lindex [in_order $named $interleaved] 1]
    return [half_row $named DUMMY_[string toupper $band]_$half]
}

# Common-mode path of a half, everything but its core
proc ringamp::path_half {design band half} {
    variable core
    set path [lindex [in_order [band_members $design $band $half] $core] 1]
    return [half_row [draw::gather $path] DUMMY_[string toupper $band]_PATH_$half]
}

# Shared devices: those of the core leaning to a half at its end, the
# others of the core in the middle, the rest between them
proc ringamp::path_centre {design band} {
    variable hub
    lassign [in_order [band_members $design $band ""] $hub] middle others
    set ends [dict create -1 {} 0 {} 1 {}]
    foreach device $middle {
        dict lappend ends [expr {max(-1, min(1, [leaning $design $device]))}] $device
    }
    set others [draw::gather $others]
    set split  [expr {[llength $others] / 2}]
    return [row_slots [concat [dict get $ends -1] [lrange $others 0 $split-1] \
                           [draw::gather [dict get $ends 0]] [lrange $others $split end] \
                           [dict get $ends 1]]]
}

# Transistor band of a tier, halves mirrored about the centre
proc ringamp::make_band {design band tier} {
    variable gap
    if {$tier eq "core"} {
        set centre [centre_row $design $band]
        set right  [core_half $design $band P]
        set left   [core_half $design $band N]
    } else {
        set centre [path_centre $design $band]
        set right  [path_half $design $band P]
        set left   [path_half $design $band N]
    }
    if {[llength $centre] + [llength $right] == 0} {
        draw::fail "the $tier tier's $band band has no transistor"
    }
    arrange centre right left $gap
    return [to_channel [concat $centre $right $left]]
}

# Lift the transistors to the channel side of the band, which leaves the
# long wires to the rail and keeps the signal wires short. Leave the island
# taps low: their n-well ends at the highest core, short of a lifted tap's
# enclosure.
proc ringamp::to_channel {slots} {
    set high [tcl::mathfunc::max {*}[lmap slot $slots {lindex [dict get $slot core] 3}]]
    return [lmap slot $slots {
        if {[dict get $slot role] ne "tap"} {
            set slot [draw::raised $slot [expr {$high - [lindex [dict get $slot core] 3]}]]
        }
        set slot
    }]
}

# Channel pins {net x} of a band
proc ringamp::band_pins {slots rail} {
    set pins {}
    foreach slot $slots {
        set role [dict get $slot role]
        if {$role eq "dummy"} {
            continue
        }
        lassign [draw::frame_of $slot] sx ox
        if {$role eq "tap"} {
            set net [lindex [dict get $slot nets] 0]
            lappend pins [list $net [expr {$sx * [draw::centre [dict get $slot core]] + $ox}]]
            continue
        }
        foreach pin [draw::mos_pins [dict get $slot geometry] [dict get $slot nets] $rail] {
            lassign $pin net x
            lappend pins [list $net [expr {$sx * $x + $ox}]]
        }
    }
    return $pins
}

# Band placement and wiring
proc ringamp::draw_band {slots extent rail origin flip} {
    foreach slot $slots {
        lassign [draw::frame_of $slot] sx ox
        draw::frame $sx $flip $ox $origin
        if {[dict get $slot role] eq "tap"} {
            draw::tap_riser {*}[dict get $slot core] [dict get $extent edge]
            continue
        }
        draw::device_place [dict get $slot name] 0 [dict get $slot lift]
        set geometry [dict get $slot geometry]
        if {[dict get $slot role] eq "dummy"} {
            draw::mos_tie $geometry [dict get $extent rail_y]
        } else {
            draw::mos_wire $geometry [dict get $slot nets] $rail \
                [dict get $extent rail_y] [dict get $extent edge]
        }
    }
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

proc ringamp::make_cap {device} {
    set name [dict get $device name]
    set geometry [draw::device_make $name [dict get $device model] \
                      [list w [dict get $device w] l [dict get $device l]]]
    set lift [expr {-[lindex [dict get $geometry bbox] 1]}]
    set geometry [draw::shifted $geometry 0 $lift]
    return [dict create name $name lift $lift geometry $geometry well "" row caps turn 1 \
                core [dict get $geometry bbox] nets [draw::nets_of $device]]
}

# A grounded capacitor that shares its top plate with another of its half
# sits under that one, joined plate to plate, and keeps the row short.
proc ringamp::under_of {device design} {
    variable ground
    lassign [draw::nets_of $device] top bottom
    if {$bottom ne $ground} {
        return ""
    }
    foreach other [members $design caps [dict get $device half]] {
        if {[dict get $other name] ne [dict get $device name] && [lindex [draw::nets_of $other] 0] eq $top
                && [lindex [draw::nets_of $other] 1] ne $ground} {
            return [dict get $other name]
        }
    }
    return ""
}

proc ringamp::make_caps {design} {
    variable cap_gap
    set row [dict create "" {} P {} N {}]
    set stacked {}
    foreach half {"" P N} {
        foreach device [members $design caps $half] {
            set partner [under_of $device $design]
            if {$partner eq ""} {
                dict lappend row $half [make_cap $device]
            } else {
                set slot [make_cap $device]
                dict set slot under $partner
                dict set slot half $half
                lappend stacked $slot
            }
        }
    }

    # a partner's slot spans its stacked capacitor too
    foreach slot $stacked {
        set half [dict get $slot half]
        set slots [dict get $row $half]
        set index [lsearch -exact [lmap one $slots {dict get $one name}] [dict get $slot under]]
        set partner [lindex $slots $index]
        set offset [expr {[draw::centre [dict get $partner geometry top]] - [draw::centre [dict get $slot geometry top]]}]
        lassign [dict get $partner core] x1 y1 x2 y2
        lassign [dict get $slot core] sx1 -> sx2
        dict set partner core [list [expr {min($x1, $sx1 + $offset)}] $y1 [expr {max($x2, $sx2 + $offset)}] $y2]
        dict set row $half [lreplace $slots $index $index $partner]
    }
    set centre [dict get $row ""]
    set right  [dict get $row P]
    set left   [dict get $row N]
    arrange centre right left $cap_gap
    set placed [concat $centre $right $left]

    # top plates on one vertical, a gap below the partner
    foreach slot $stacked {
        set partner [lindex $placed [lsearch -exact [lmap one $placed {dict get $one name}] [dict get $slot under]]]
        set axis [expr {[dict get $partner x] + [draw::centre [dict get $partner geometry top]]}]
        dict set slot x [expr {$axis - [draw::centre [dict get $slot geometry top]]}]
        dict set slot side [dict get $partner side]
        lassign [dict get $partner core] -> y1 -> y2
        lappend placed [draw::raised $slot [expr {$y2 - $y1 + $cap_gap}]]
    }
    return $placed
}

# Plate pins {net x y}, top plate first; a stacked capacitor's top plate
# reaches the channel through its partner's
proc ringamp::cap_pins {slots} {
    set pins {}
    foreach slot $slots {
        set geometry [draw::shifted [dict get $slot geometry] [dict get $slot x] 0]
        foreach key {top bottom} net [dict get $slot nets] {
            if {$key eq "top" && [dict exists $slot under]} {
                continue
            }
            set plate [dict get $geometry $key]
            set x [expr {[dict get $slot side] * [draw::centre $plate]}]
            lappend pins [list $net $x [expr {[lindex $plate 1] + $draw::riser_pitch / 2}]]
        }
    }
    return $pins
}

proc ringamp::draw_caps {slots origin flip} {
    foreach slot $slots {
        draw::frame [dict get $slot side] $flip 0 $origin
        draw::device_place [dict get $slot name] [dict get $slot x] [dict get $slot lift]
    }

    # stacked top plates joined to their partners' on metal4
    set names [lmap slot $slots {dict get $slot name}]
    set half [expr {$draw::riser / 2}]
    foreach slot $slots {
        if {![dict exists $slot under]} {
            continue
        }
        set partner [lindex $slots [lsearch -exact $names [dict get $slot under]]]
        set upper [draw::shift_rect [dict get $partner geometry top] [dict get $partner x] 0]
        set lower [draw::shift_rect [dict get $slot geometry top] [dict get $slot x] 0]
        set x [draw::centre $lower]
        draw::frame [dict get $slot side] $flip 0 $origin
        draw::rect metal4 [expr {$x - $half}] [expr {([lindex $upper 1] + [lindex $upper 3]) / 2}] \
            [expr {$x + $half}] [expr {([lindex $lower 1] + [lindex $lower 3]) / 2}]
    }
}

# ----------------------------------------------------------------------------
# Jumpers between the channels
# ----------------------------------------------------------------------------

# Free riser place nearest two spans' middle, with no riser beside it where
# the spans' overlap leaves one
proc ringamp::jumper_x {a b taken floor} {
    lassign $a a1 a2
    lassign $b b1 b2
    set low  [expr {max($a1, $b1)}]
    set high [expr {min($a2, $b2)}]
    set middle [expr {max(($low + $high) / 2, $floor) / $draw::riser_pitch}]
    foreach room {2 1} {
        for {set step 0} {$step < 1000} {incr step} {
            foreach sign {1 -1} {
                set x [expr {($middle + $sign * $step) * $draw::riser_pitch}]
                if {$room > 1 && ($x < $low || $x > $high)} {
                    continue
                }
                if {$x >= $floor && [draw::free_at $x $taken $room] &&
                    [draw::free_at [expr {-$x}] $taken $room]} {
                    return $x
                }
            }
        }
    }
    draw::fail "no free place for a jumper between the channels"
}

# Jumpers {net x} for nets in both channels, none within clear of the
# centre
proc ringamp::jumpers {upper lower groups taken lonely {clear 0}} {
    set above [lmap pin $upper {lindex $pin 0}]
    set listed [concat {*}$groups]
    foreach net [lsort -unique $above] {
        if {$net ni $listed} {
            lappend groups [list $net]
        }
    }
    set placed {}
    foreach group $groups {
        set members [lmap net $group {
            if {$net ni $above || ![llength [lsearch -all -index 0 $lower $net]]} continue
            set net
        }]
        if {[llength $members] == 2} {
            lassign $members net partner
            if {[lindex [draw::reach $upper $net] 1] < 0} {
                lassign $members partner net
            }
            set x [jumper_x [draw::reach $upper $net] [draw::reach $lower $net] $taken \
                       [expr {max($draw::riser_pitch, $clear)}]]
            lappend placed [list $net $x] [list $partner [expr {-$x}]]
            lappend taken {*}[claimed [lrange $placed end-1 end] $lonely]
        } elseif {[llength $members] == 1} {
            set net [lindex $members 0]
            lassign [draw::reach $upper $net] a1 a2
            lassign [draw::reach $lower $net] b1 b2
            if {$a1 < 0 && $a2 > 0 && $b1 < 0 && $b2 > 0 && [draw::free_at 0 $taken 2]} {
                lappend placed [list $net 0]
                lappend taken {*}[claimed [lrange $placed end end] $lonely]
            } elseif {$a1 < 0 && $a2 > 0 && $b1 < 0 && $b2 > 0} {
                set x [jumper_x [list $a1 $a2] [list $b1 $b2] $taken \
                           [expr {max($draw::riser_pitch, $clear)}]]
                lappend placed [list $net $x] [list $net [expr {-$x}]]
                lappend taken {*}[claimed [lrange $placed end-1 end] $lonely]
            } else {
                set x [jumper_x [list $a1 $a2] [list $b1 $b2] $taken [expr {min($a1, $b1)}]]
                lappend placed [list $net $x]
                lappend taken {*}[claimed [lrange $placed end end] $lonely]
            }
        }
    }
    return $placed
}

# Half width of the split inputs and a riser. Keep the links between the
# tiers, which cross the n-type core band, off the inputs: a link over one
# half's inputs alone unbalances the pair.
proc ringamp::centre_clear {slots} {
    variable interleaved
    set centre [lmap slot $slots {
        if {![matches [dict get $slot name] [lmap name $interleaved {string cat $name _*}]]} continue
        set slot
    }]
    lassign [draw::span_of $centre] x1 x2
    return [expr {max(-$x1, $x2) + $draw::riser}]
}

# Groups with the input pairs' drains, then gates, first, whose jumpers
# then lie nearest the centre and keep the input tracks short
proc ringamp::inputs_first {design groups} {
    variable interleaved
    set gates  {}
    set drains {}
    foreach device [lindex [in_order [dict get $design devices] $interleaved] 0] {
        lappend gates  [dict get $device g]
        lappend drains [dict get $device d]
    }
    set first {}
    foreach nets [list $drains $gates] {
        foreach group $groups {
            if {[lsearch -exact $nets [lindex $group 0]] >= 0 && $group ni $first} {
                lappend first $group
            }
        }
    }
    return [concat $first [lmap group $groups {
        if {$group in $first} continue
        set group
    }]]
}

# Links {net x} of the core tier and the path tier matched {net core path},
# each net's in order of place
proc ringamp::link_pairs {core path} {
    set pairs {}
    foreach net [lsort -unique [lmap link $core {lindex $link 0}]] {
        set upper [lsort -integer [lmap link $core {
            if {[lindex $link 0] ne $net} continue
            lindex $link 1
        }]]
        set lower [lsort -integer [lmap link $path {
            if {[lindex $link 0] ne $net} continue
            lindex $link 1
        }]]
        if {[llength $upper] != [llength $lower]} {
            draw::fail "$net has [llength $upper] links in the core tier and [llength $lower] in the path tier"
        }
        foreach a $upper b $lower {
            lappend pairs [list $net $a $b]
        }
    }
    return $pairs
}

# Metal4 links {net core path} between two track heights, each one that
# moves jogged at the free height nearest the rail
proc ringamp::draw_links {pairs from to rail_y} {
    set drawn {}
    set jogs  {}
    foreach pair $pairs {
        lassign $pair net a b
        if {$a == $b} {
            lappend drawn [list $net [link_rects $a $b [dict get $from $net] [dict get $to $net] ""]]
        } else {
            lappend jogs $pair
        }
    }

    # Try heights a riser pitch apart, the rail's first.
    set space [expr {$draw::riser_pitch - $draw::riser}]
    foreach jog $jogs {
        lassign $jog net a b
        set found {}
        foreach step {0 1 -1 2 -2} {
            set rects [link_rects $a $b [dict get $from $net] [dict get $to $net] \
                           [expr {$rail_y + $step * $draw::riser_pitch}]]
            if {![link_clash $net $rects $drawn $space]} {
                set found $rects
                break
            }
        }
        if {$found eq ""} {
            draw::fail "no free height for the jog of a $net link from $a to $b"
        }
        lappend drawn [list $net $found]
    }

    foreach link $drawn {
        foreach rect [lindex $link 1] {
            draw::rect metal4 {*}$rect
        }
    }
}

# Metal4 of a link from x a at height top to x b at height bottom, jogged
# at height y where the two differ
proc ringamp::link_rects {a b top bottom y} {
    set half [expr {$draw::riser / 2}]
    if {$y eq ""} {
        return [list [list [expr {$a - $half}] [expr {min($top, $bottom)}] \
                          [expr {$a + $half}] [expr {max($top, $bottom)}]]]
    }
    return [list [list [expr {$a - $half}] [expr {$y - $half}] [expr {$a + $half}] $top] \
                [list [expr {$b - $half}] $bottom [expr {$b + $half}] [expr {$y + $half}]] \
                [list [expr {min($a, $b) - $half}] [expr {$y - $half}] \
                     [expr {max($a, $b) + $half}] [expr {$y + $half}]]]
}

# Whether a net's rectangles come within space of another net's
proc ringamp::link_clash {net rects drawn space} {
    foreach link $drawn {
        lassign $link other others
        if {$other eq $net} {
            continue
        }
        foreach rect $rects {
            foreach one $others {
                if {[draw::touches $rect $one [expr {$space - 1}]]} {
                    return 1
                }
            }
        }
    }
    return 0
}

# Riser places that jumpers {net x} take, beside a lonely net's too
proc ringamp::claimed {jumpers lonely} {
    set xs {}
    foreach jumper $jumpers {
        lassign $jumper net x
        if {$net in $lonely} {
            lappend xs [expr {$x - $draw::riser_pitch}] $x [expr {$x + $draw::riser_pitch}]
        } else {
            lappend xs $x
        }
    }
    return $xs
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

# Net pairs across each dead-zone resistor, and each quiet net with each
# loud one
proc ringamp::parted {design} {
    variable across
    variable quiet
    variable loud
    set pairs {}
    foreach device [lindex [in_order [dict get $design devices] $across] 0] {
        lappend pairs [list [dict get $device d] [dict get $device s]]
    }
    set nets [lsort -unique [concat {*}[lmap device [dict get $design devices] {
        draw::nets_of $device
    }]]]
    foreach one $nets {
        foreach other $nets {
            if {[matches $one $quiet] && [matches $other $loud]} {
                lappend pairs [list $one $other]
            }
        }
    }
    return $pairs
}

# Track order of a core band: the nodes both halves share, then the input
# pair stacked X and A of the inner half, A and X of the outer one. The
# inner half differs between the bands, so each A node lies beside its own X
# as long over both channels as its twin does.
proc ringamp::core_stack {design band pins} {
    variable interleaved
    set nodes [core_nodes $design $pins 0]
    set inner [inner_half $band]
    set outer [expr {$inner eq "P" ? "N" : "P"}]
    set pair {}
    foreach half [list $inner $outer] {
        foreach device [lindex [in_order [band_members $design $band $half] $interleaved] 0] {
            lappend pair [dict get $device g] [dict get $device d]
        }
    }
    if {[llength $pair] != 4} {
        draw::fail "the $band band holds no input pair to stack"
    }
    lassign $pair inner_x inner_a outer_x outer_a
    set stack [concat [shared_nodes $design $nodes] [list $inner_x $inner_a $outer_a $outer_x]]
    return [concat $stack [lmap net $nodes {
        if {$net in $stack} continue
        set net
    }]]
}

# Nets of the list that devices of both halves reach
proc ringamp::shared_nodes {design nets} {
    set halves [dict create P {} N {}]
    foreach device [dict get $design devices] {
        if {[dict get $device half] ne ""} {
            dict lappend halves [dict get $device half] {*}[draw::nets_of $device]
        }
    }
    return [lmap net $nets {
        if {$net ni [dict get $halves P] || $net ni [dict get $halves N]} continue
        set net
    }]
}

# Drain and source nets of the core, more pins first, ties in design order
# or reversed
proc ringamp::core_nodes {design pins reverse} {
    variable core
    variable hub
    variable supply
    variable ground
    set entries {}
    set seen    {}
    foreach device [lindex [in_order [dict get $design devices] [concat $core $hub]] 0] {
        foreach net [list [dict get $device d] [dict get $device s]] {
            if {$net ni [list $supply $ground] && $net ni $seen} {
                lappend seen $net
                lappend entries [list $net [llength [lsearch -all -exact -index 0 $pins $net]]]
            }
        }
    }
    if {$reverse} {
        set entries [lreverse $entries]
    }
    return [lmap entry [lsort -integer -decreasing -index 1 $entries] {lindex $entry 0}]
}

# P-type rail from x1 to x2 with its n-wells
proc ringamp::draw_wells {slots extent origin flip x1 x2} {
    variable supply
    set runs [draw::supply_rail $slots $extent $origin $flip $x1 $x2 $supply]
    lset runs 0 1 $x1
    lset runs end 2 $x2
    draw::frame 1 $flip 0 $origin
    foreach run $runs {
        lassign $run -> a b
        draw::rect nwell [expr {$a - $draw::well_margin}] \
            [expr {[dict get $extent rail_bottom] - $draw::well_margin}] \
            [expr {$b + $draw::well_margin}] [dict get $extent edge]
    }
}

proc ringamp::main {} {
    variable apart
    variable loud
    variable supply
    variable ground
    variable cap_gap
    variable row_margin
    variable strap_room

    set design [read_design [draw::environment LEERIN_DESIGN]]
    set folder [draw::environment LEERIN_LAYOUT]
    set cell   [dict get $design cell]
    set groups [net_groups [twins $design]]
    draw::begin $cell $folder

    # Stack the common-mode path's tier under the core's, the two n-type
    # bands sharing one rail, so that only the nets between them cross.
    set core_upper [make_band $design pmos core]
    set core_lower [make_band $design nmos core]
    set path_upper [make_band $design nmos path]
    set path_lower [make_band $design pmos path]
    set caps       [make_caps $design]
    foreach band {core_upper core_lower path_upper path_lower} {
        set extent($band) [draw::band_extent [set $band]]
    }
    set flip(core_lower)  1
    set flip(core_upper) -1
    set flip(path_upper) -1
    set flip(path_lower)  1
    set rail(core_lower) $ground
    set rail(core_upper) $supply
    set rail(path_upper) $ground
    set rail(path_lower) $supply

    # pins
    set core_upper_pins [band_pins $core_upper $supply]
    set core_lower_pins [band_pins $core_lower $ground]
    set path_upper_pins [band_pins $path_upper $ground]
    set path_lower_pins [band_pins $path_lower $supply]
    set cap_pins [cap_pins $caps]
    set grounded [lsearch -all -inline -exact -index 0 $cap_pins $ground]
    set cap_pins [lsearch -all -inline -exact -not -index 0 $cap_pins $ground]
    foreach pin [concat $core_upper_pins $core_lower_pins $path_upper_pins \
                     $path_lower_pins $cap_pins] {
        if {[lindex $pin 0] in [list $supply $ground]} {
            draw::fail "[lindex $pin 0] reaches a channel, where no track meets its rail"
        }
    }

    # Place the risers between the tiers, then the jumpers within each, clear
    # of the metal4 that their channels meet. Keep a free place beside those
    # of nets parted from others.
    set parted [parted $design]
    set aloof  [lmap net [lsort -unique [concat $apart {*}$parted]] {
        if {[matches $net $loud]} continue
        set net
    }]
    set core_pins [concat $core_upper_pins $core_lower_pins]
    set path_pins [concat $path_upper_pins $path_lower_pins $cap_pins]

    # Keep each link off the inputs where it crosses the n-type core band,
    # and where the path tier would have it, joined by a jog over the rail.
    set links [jumpers $core_pins $path_pins $groups {} $aloof]
    set core_links [jumpers $core_pins $path_pins $groups {} $aloof [centre_clear $core_lower]]
    set taken [claimed $core_links $aloof]
    set core_jumpers [jumpers $core_upper_pins [concat $core_lower_pins $core_links] \
                          [inputs_first $design $groups] $taken $aloof]
    set taken [claimed $links $aloof]
    lappend taken {*}[lmap pin $cap_pins {lindex $pin 1}]
    set path_jumpers [jumpers [concat $path_lower_pins $cap_pins] \
                          [concat $path_upper_pins $links] $groups $taken $aloof]

    # track spans
    set spans(core_upper) [draw::spans [concat $core_upper_pins $core_jumpers]]
    set spans(core_lower) [draw::spans [concat $core_lower_pins $core_links $core_jumpers]]
    set spans(path_upper) [draw::spans [concat $path_upper_pins $links $path_jumpers]]
    set spans(path_lower) [draw::spans [concat $path_lower_pins $cap_pins $path_jumpers]]

    # track levels, the core's nodes nearest their devices
    set first(core_upper) [core_stack $design pmos $core_upper_pins]
    set first(core_lower) [core_stack $design nmos $core_lower_pins]
    foreach band {path_upper path_lower} {
        set first($band) [core_nodes $design [set ${band}_pins] [expr {$flip($band) < 0}]]
    }
    # Leave the level beside the core's shared source clear: an inner X
    # track there would take more of its swing than the outer one.
    foreach band {core_upper core_lower} {
        set lonely($band) [concat $apart [shared_nodes $design [core_nodes $design \
                                                                [set ${band}_pins] 0]]]
    }
    foreach band {path_upper path_lower} {
        set lonely($band) $apart
    }
    foreach band {core_upper core_lower path_upper path_lower} {
        set levels($band) [draw::levels $spans($band) $groups $first($band) $lonely($band) \
                               $parted]
    }

    # heights, core tier up from its n-type rail, path tier down from it
    set edge(core_lower)   [dict get $extent(core_lower) edge]
    set edge(core_upper)   [expr {$edge(core_lower)
                                  + [draw::channel_depth $levels(core_lower) $levels(core_upper)]}]
    set origin(core_lower) 0
    set origin(core_upper) [expr {$edge(core_upper) + [dict get $extent(core_upper) edge]}]
    set origin(path_upper) [expr {[dict get $extent(core_lower) rail_bottom]
                                  + [dict get $extent(path_upper) rail_top]}]
    set edge(path_upper)   [expr {$origin(path_upper) - [dict get $extent(path_upper) edge]}]
    set edge(path_lower)   [expr {$edge(path_upper)
                                  - [draw::channel_depth $levels(path_lower) $levels(path_upper)]}]
    set origin(path_lower) [expr {$edge(path_lower) - [dict get $extent(path_lower) edge]}]
    set cap_origin [expr {$origin(path_lower) + [dict get $extent(path_lower) rail_bottom]
                          - $draw::well_margin - $cap_gap}]

    # bands and capacitors
    foreach band {core_upper core_lower path_upper path_lower} {
        draw_band [set $band] $extent($band) $rail($band) $origin($band) $flip($band)
    }
    draw_caps $caps $cap_origin -1

    # channels, jumpers and links
    foreach band {core_upper core_lower path_upper path_lower} {
        set tracks($band) [draw::track_ys $levels($band) $edge($band) $flip($band)]
    }
    set cap_risers [lmap pin $cap_pins {
        lassign $pin net x y
        list $net metal4 $x [expr {$cap_origin - $y}]
    }]
    draw::channel [concat [draw::risers $core_upper_pins metal2 $edge(core_upper)] \
                       [draw::risers $core_jumpers jumper 0]] \
        $spans(core_upper) $tracks(core_upper)
    draw::channel [concat [draw::risers $core_lower_pins metal2 $edge(core_lower)] \
                       [draw::risers $core_jumpers jumper 0] [draw::risers $core_links jumper 0]] \
        $spans(core_lower) $tracks(core_lower)
    draw::channel [concat [draw::risers $path_upper_pins metal2 $edge(path_upper)] \
                       [draw::risers $path_jumpers jumper 0] [draw::risers $links jumper 0]] \
        $spans(path_upper) $tracks(path_upper)
    draw::channel [concat [draw::risers $path_lower_pins metal2 $edge(path_lower)] $cap_risers \
                       [draw::risers $path_jumpers jumper 0]] \
        $spans(path_lower) $tracks(path_lower)
    draw::jumpers $core_jumpers $tracks(core_lower) $tracks(core_upper)
    draw::jumpers $path_jumpers $tracks(path_lower) $tracks(path_upper)
    draw::frame 1 1 0 0
    set rail_y [expr {([dict get $extent(core_lower) rail_top]
                       + [dict get $extent(core_lower) rail_bottom]) / 2}]
    draw_links [link_pairs $core_links $links] $tracks(core_lower) $tracks(path_upper) $rail_y

    # p-type rails, joined by metal2 straps beyond every band
    lassign [draw::span_of [concat $core_upper $core_lower $path_upper $path_lower]] px1 px2
    set px1 [expr {$px1 - $row_margin - $strap_room}]
    set px2 [expr {$px2 + $row_margin + $strap_room}]
    foreach band {core_upper path_lower} {
        draw_wells [set $band] $extent($band) $origin($band) $flip($band) $px1 $px2
    }
    set top    [expr {$origin(core_upper) - [dict get $extent(core_upper) rail_y]}]
    set bottom [expr {$origin(path_lower) + [dict get $extent(path_lower) rail_y]}]
    draw::frame 1 1 0 0
    foreach x [list [expr {$px1 + $strap_room / 2}] [expr {$px2 - $strap_room / 2}]] {
        draw::rect metal2 [expr {$x - $draw::wire / 2}] $bottom \
            [expr {$x + $draw::wire / 2}] $top
        draw::via via1 $x $bottom
        draw::via via1 $x $top
    }

    # guard ring and the shared n-type rail
    lassign [draw::guard_ring] rx1 ry1 rx2
    # Leave the 3.3 V devices to the ring's tap: a rail tap merged with their
    # thick-oxide marker leaves notches narrower than hvi.2a, where Magic
    # widened the devices' own markers to the least width.
    draw::rail $extent(core_lower) 0 1 psub [expr {$rx1 + $draw::ring_width / 2}] \
        [expr {$rx2 - $draw::ring_width / 2}] [draw::rail_taps [list $core_lower $path_upper]]

    # grounded plates down to the ring
    set ring_y [expr {$ry1 + $draw::ring_width / 2}]
    set half [expr {$draw::riser / 2}]
    foreach pin $grounded {
        lassign $pin -> x y
        draw::rect metal4 [expr {$x - $half}] $ring_y \
            [expr {$x + $half}] [expr {$cap_origin - $y}]
        draw::stack $x $ring_y
    }

    # labels and ports
    set all_tracks [lmap band {core_upper core_lower path_upper path_lower} {set tracks($band)}]
    set all_spans  [lmap band {core_upper core_lower path_upper path_lower} {set spans($band)}]
    set index 0
    foreach port [dict get $design ports] {
        incr index
        if {$port eq $supply} {
            draw::frame 1 -1 0 $origin(core_upper)
            draw::pin $port metal1 $px1 [dict get $extent(core_upper) rail_bottom] \
                $px2 [dict get $extent(core_upper) rail_top] $index power
        } elseif {$port eq $ground} {
            draw::frame 1 1 0 0
            draw::pin $port metal1 [expr {$rx1 + $draw::ring_width}] \
                [dict get $extent(core_lower) rail_bottom] [expr {$rx2 - $draw::ring_width}] \
                [dict get $extent(core_lower) rail_top] $index ground
        } else {
            draw::label_net $port [draw::track_rect $port $all_tracks $all_spans] $index
        }
    }
    foreach net [dict get $design labels] {
        draw::label_net $net [draw::track_rect $net $all_tracks $all_spans] 0
    }

    draw::finish $cell
}

draw::run ringamp ringamp::main
quit -noprompt
