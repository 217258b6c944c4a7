# ============================================================================
# ringamp.tcl  Fully differential ringamp layout from a device list
# ============================================================================

package require json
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

    # Allow rounding half of the 1% to which LVS matches sizes.
    variable finger_error 0.005

    # distances, 5 nm units
    variable gap         100    ;# between device cores in a row
    variable thick_gap   200    ;# between 1.8 V and 3.3 V devices
    variable rail_gap    80     ;# lowest device core to its rail
    variable rail_height 160
    variable tap_inset   30     ;# rail edge to its tap
    variable row_margin  60     ;# p-type rail beyond its row ends
    variable well_margin 60     ;# n-well beyond the p-type rail and its row
    variable well_space  254    ;# n-wells at different potentials, 1.27 um
    variable tap_width   100    ;# island tap, 0.5 um
    variable tap_length  160    ;# 0.8 um
    variable quiet_gap   180    ;# loud gate column to a quiet contact
    variable channel_gap 140    ;# between the two channels' nearest tracks
    variable strap_room  200    ;# p-type rail beyond every band, for its strap
    variable cap_gap     400    ;# between capacitors, and above the n-well
    variable riser_pitch 160    ;# metal4 risers and jumpers
    variable ring_margin 200
    variable ring_width  100
}

proc ringamp::fail {message} {
    return -code error -errorcode {LEERIN LAYOUT} $message
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

proc ringamp::require {record keys what} {
    foreach key $keys {
        if {![dict exists $record $key]} {
            fail "$what has no field '$key'"
        }
    }
}

proc ringamp::positive {record key what} {
    set value [dict get $record $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$what: $key = '$value' is not a positive number"
    }
}

proc ringamp::read_design {path} {
    variable models
    variable finger_error
    variable supply
    variable ground
    if {![file readable $path]} {
        fail "cannot read the design $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} design]} {
        fail "$path is not JSON: $design"
    }
    require $design {cell ports labels devices} $path
    foreach net [list $supply $ground] {
        if {$net ni [dict get $design ports]} {
            fail "$path: the ports do not list $net"
        }
    }

    set names {}
    foreach device [dict get $design devices] {
        require $device {name model half} "a device of $path"
        set name  [dict get $device name]
        set model [dict get $device model]
        if {$name in $names} {
            fail "device $name is listed twice"
        }
        lappend names $name
        if {![dict exists $models $model]} {
            fail "$name: no layout for model $model"
        }
        if {[dict get $device half] ni {P N ""}} {
            fail "$name: half '[dict get $device half]' is not P, N or empty"
        }
        if {[dict get $models $model band] eq "caps"} {
            require $device {w l c0 c1} $name
            set gridded {w l}
        } else {
            require $device {w l nf d g s b} $name
            set gridded {l}
        }
        positive $device w $name
        positive $device l $name
        foreach key $gridded {
            set value [dict get $device $key]
            if {abs($value * 100 - round($value * 100)) > 1e-6} {
                fail "$name: $key = $value um is off the 10 nm grid"
            }
        }
        if {[dict get $models $model band] eq "caps"} {
            continue
        }

        positive $device nf $name
        if {![string is integer -strict [dict get $device nf]]} {
            fail "$name: nf = [dict get $device nf] is not a whole number"
        }
        set body [dict get $models $model body]
        set own  [dict get $device b]
        if {$own ne $body &&
            (![dict get $models $model nwell] || $own in [list $supply $ground])} {
            fail "$name: body $own, but this layout ties it to $body"
        }
        set drawn [expr {[finger $device] * [dict get $device nf]}]
        set error [expr {abs($drawn / [dict get $device w] - 1)}]
        if {$error > $finger_error} {
            fail "$name: W = [dict get $device w] in [dict get $device nf] fingers\
                  is drawn as $drawn, [format %.2f [expr {100 * $error}]]% off"
        }
    }
    return $design
}

# Round a finger to 10 nm, which keeps the generator's half widths on
# Magic's 5 nm grid.
proc ringamp::finger {device} {
    return [format %.2f [expr {double([dict get $device w]) / [dict get $device nf]}]]
}

proc ringamp::band_of {device} {
    variable models
    return [dict get $models [dict get $device model] band]
}

proc ringamp::nets_of {device} {
    if {[band_of $device] eq "caps"} {
        return [list [dict get $device c0] [dict get $device c1]]
    }
    return [list [dict get $device d] [dict get $device g] [dict get $device s]]
}

proc ringamp::members {design band half} {
    set found {}
    foreach device [dict get $design devices] {
        if {[band_of $device] eq $band && [dict get $device half] eq $half} {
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
            fail "the halves hold [llength $right] and [llength $left] devices of band $band"
        }
        foreach one $right other $left {
            foreach key {model w l nf} {
                if {[dict exists $one $key] &&
                    [dict get $one $key] != [dict get $other $key]} {
                    fail "[dict get $one name] and [dict get $other name] differ in $key"
                }
            }
            foreach a [nets_of $one] b [nets_of $other] {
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
            dict lappend halves $half {*}[nets_of $other]
        }
    }
    set lean 0
    foreach net [nets_of $device] {
        set right [expr {$net in [dict get $halves P]}]
        set left  [expr {$net in [dict get $halves N]}]
        incr lean [expr {$right - $left}]
    }
    return $lean
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Core to core, wider between n-wells apart
proc ringamp::spacing {one other gap} {
    variable well_space
    variable well_margin
    variable thick_gap
    if {[dict get $one row] ne [dict get $other row]} {
        return [expr {max($gap, $thick_gap)}]
    }
    set a [dict get $one well]
    set b [dict get $other well]
    if {$a ne $b && $a ne "" && $b ne ""} {
        return [expr {max($gap, $well_space + 2 * $well_margin)}]
    }
    return $gap
}

# Slots left to right from x, to the last one's right edge
proc ringamp::lay {slotsVar x gap} {
    upvar $slotsVar slots
    set laid {}
    foreach slot $slots {
        if {[llength $laid] > 0} {
            incr x [spacing [lindex $laid end] $slot $gap]
        }
        lassign [dict get $slot core] x1 -> x2
        if {[dict get $slot turn] > 0} {
            dict set slot x [expr {$x - $x1}]
        } else {
            dict set slot x [expr {$x + $x2}]
        }
        set x [expr {$x - $x1 + $x2}]
        lappend laid $slot
    }
    set slots $laid
    return $x
}

proc ringamp::width_of {slots gap} {
    return [lay slots 0 $gap]
}

# Shared slots centred, halves mirrored outwards
proc ringamp::arrange {centreVar rightVar leftVar gap} {
    upvar $centreVar centre $rightVar right $leftVar left
    set width [width_of $centre $gap]
    set edge  [lay centre [expr {-$width / 2}] $gap]
    if {[llength $centre] == 0} {
        set start [expr {$gap / 2}]
    } else {
        # Open both joints to the wider one, which keeps the halves mirrored.
        set joint $gap
        foreach inner [list [lindex $centre end] [lindex $centre 0]] \
                outer [list [lindex $right 0] [lindex $left 0]] {
            if {$outer ne ""} {
                set joint [expr {max($joint, [spacing $inner $outer $gap])}]
            }
        }
        set start [expr {max($edge, $width - $edge) + $joint}]
    }
    set end [lay right $start $gap]
    lay left $start $gap
    set centre [lmap slot $centre {dict set slot side 1}]
    set right  [lmap slot $right  {dict set slot side 1}]
    set left   [lmap slot $left   {dict set slot side -1}]
    return $end
}

# Transistor on its diffusion bottom
proc ringamp::make_mos {name model parameters role row nets well {gap ""}} {
    set geometry [draw::device_make $name $model $parameters]
    set lift [expr {-[lindex [dict get $geometry diffusion] 0]}]
    set geometry [draw::shifted $geometry 0 $lift]
    if {$gap ne ""} {
        dict set geometry column_gap $gap
    }
    if {$role eq "dummy"} {
        set core [dict get $geometry bbox]
    } else {
        set core [draw::mos_core $geometry]
    }
    return [dict create name $name role $role row $row nets $nets well $well \
                lift $lift geometry $geometry core $core turn 1]
}

# N-well of a transistor, named by its body
proc ringamp::well_of {model body} {
    variable models
    if {[dict get $models $model nwell]} {
        return $body
    }
    return ""
}

# Widen the gate column's gap where a loud gate passes a quiet source.
proc ringamp::make_device {device row} {
    variable loud
    variable quiet
    variable quiet_gap
    set model [dict get $device model]
    set parameters [list w [finger $device] l [dict get $device l] \
                        nf [dict get $device nf] guard 0 topc 1 botc 0]
    set gap $draw::column_gap
    if {[matches [dict get $device g] $loud] && [matches [dict get $device s] $quiet]} {
        set gap $quiet_gap
    }
    return [make_mos [dict get $device name] $model $parameters device $row \
                [nets_of $device] [well_of $model [dict get $device b]] $gap]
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
    set parameters [list w [finger $neighbour] l [dict get $neighbour l] \
                        nf 1 guard 0 topc 1 botc 0]
    return [make_mos $name $model $parameters dummy $row {} \
                [well_of $model [dict get $models $model body]]]
}

# N-tap of an island, wired as a pin of its body net
proc ringamp::make_tap {net row} {
    variable tap_width
    variable tap_length
    set core [list 0 0 $tap_width $tap_length]
    return [dict create name TAP_$net role tap row $row nets [list $net] well $net \
                lift 0 geometry [dict create bbox $core] core $core turn 1]
}

# Devices of one island side by side, at the first one's place
proc ringamp::gather {devices} {
    variable models
    set gathered {}
    set islands {}
    foreach device $devices {
        set body [dict get $device b]
        if {$body eq [dict get $models [dict get $device model] body]} {
            lappend gathered $device
        } elseif {$body ni $islands} {
            lappend islands $body
            foreach other $devices {
                if {[dict get $other b] eq $body} {
                    lappend gathered $other
                }
            }
        }
    }
    return $gathered
}

proc ringamp::row_of {device} {
    return [expr {[band_of $device] eq "thick" ? "thick" : "thin"}]
}

# Transistor slots, each island led by its tap
proc ringamp::row_slots {devices} {
    variable supply
    set slots {}
    set well ""
    foreach device $devices {
        set slot [make_device $device [row_of $device]]
        set next [dict get $slot well]
        if {$next ne $well && $next ni [list "" $supply]} {
            lappend slots [make_tap $next [row_of $device]]
        }
        set well $next
        lappend slots $slot
    }
    return $slots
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
    variable finger_error
    set nf [expr {([dict get $device nf] + 1) / 2}]
    set parts [lmap suffix {A B} {
        dict merge $device [dict create name [dict get $device name]_$suffix \
                                w [expr {[dict get $device w] / 2.0}] nf $nf]
    }]
    set drawn [expr {2 * $nf * [finger [lindex $parts 0]]}]
    set error [expr {abs($drawn / [dict get $device w] - 1)}]
    if {$error > $finger_error} {
        fail "[dict get $device name]: W = [dict get $device w] split into two parts of\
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

# Split inputs laid A B B A
proc ringamp::centre_row {design band} {
    variable interleaved

    # Swap the inner half between the bands, which evens out the two A nets.
    set inner [expr {$band eq "pmos" ? "P" : "N"}]
    set outer [expr {$band eq "pmos" ? "N" : "P"}]
    set before {}
    set after  {}
    foreach half [list $outer $inner] {
        foreach device [lindex [in_order [band_members $design $band $half] $interleaved] 0] {
            lassign [split_device $device] a b
            lappend before $a
            set after [linsert $after 0 $b]
        }
    }
    return [row_slots [concat $before $after]]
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
    return [half_row [gather $path] DUMMY_[string toupper $band]_PATH_$half]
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
    set others [gather $others]
    set split  [expr {[llength $others] / 2}]
    return [row_slots [concat [dict get $ends -1] [lrange $others 0 $split-1] \
                           [gather [dict get $ends 0]] [lrange $others $split end] \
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
        fail "the $tier tier's $band band has no transistor"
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
            set rise [expr {$high - [lindex [dict get $slot core] 3]}]
            dict set slot geometry [draw::shifted [dict get $slot geometry] 0 $rise]
            dict set slot core [draw::shift_rect [dict get $slot core] 0 $rise]
            dict set slot lift [expr {[dict get $slot lift] + $rise}]
        }
        set slot
    }]
}

# Rail and channel edge of a band
proc ringamp::band_extent {slots} {
    variable rail_gap
    variable rail_height
    set low  0
    set high 0
    foreach slot $slots {
        lassign [dict get $slot core] -> y1 -> y2
        set low  [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    # Set the rail's vias at its edge on the band's side, clear of those of
    # the band across a shared rail.
    set rail_top [expr {$low - $rail_gap}]
    set pad      [lindex [dict get $draw::vias via1 lower] 2]
    return [dict create rail_top $rail_top \
                rail_bottom [expr {$rail_top - $rail_height}] \
                rail_y [expr {$rail_top - $pad / 2}] \
                high $high edge $high]
}

# Frame {sx ox} of a slot: global x = sx * x + ox
proc ringamp::frame_of {slot} {
    set side [dict get $slot side]
    return [list [expr {$side * [dict get $slot turn]}] [expr {$side * [dict get $slot x]}]]
}

proc ringamp::span_of {slots} {
    set edges {}
    foreach slot $slots {
        lassign [dict get $slot core] a -> b
        lassign [frame_of $slot] sx ox
        lappend edges [expr {$sx * $a + $ox}] [expr {$sx * $b + $ox}]
    }
    set edges [lsort -integer $edges]
    return [list [lindex $edges 0] [lindex $edges end]]
}

# Channel pins {net x} of a band
proc ringamp::band_pins {slots rail} {
    set pins {}
    foreach slot $slots {
        set role [dict get $slot role]
        if {$role eq "dummy"} {
            continue
        }
        lassign [frame_of $slot] sx ox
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
        lassign [frame_of $slot] sx ox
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

# Rail with taps {x1 x2} under the row
proc ringamp::draw_rail {extent origin flip kind x1 x2 taps} {
    variable tap_inset
    draw::frame 1 $flip 0 $origin
    set bottom [dict get $extent rail_bottom]
    set top    [dict get $extent rail_top]
    draw::rect metal1 $x1 $bottom $x2 $top
    foreach tap $taps {
        lassign $tap a b
        draw::tap $kind $a [expr {$bottom + $tap_inset}] $b [expr {$top - $tap_inset}]
    }
}

# Runs {value x1 x2} of neighbouring slots alike in a key
proc ringamp::runs {slots key} {
    set pieces [lmap slot $slots {
        list [dict get $slot $key] {*}[span_of [list $slot]]
    }]
    set runs {}
    foreach piece [lsort -integer -index 1 $pieces] {
        lassign $piece well a b
        if {[llength $runs] > 0 && [lindex $runs end 0] eq $well} {
            lset runs end 2 [expr {max([lindex $runs end 2], $b)}]
        } else {
            lappend runs $piece
        }
    }
    return $runs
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
                core [dict get $geometry bbox] nets [nets_of $device]]
}

proc ringamp::make_caps {design} {
    variable cap_gap
    set centre [lmap device [members $design caps ""] {make_cap $device}]
    set right  [lmap device [members $design caps P] {make_cap $device}]
    set left   [lmap device [members $design caps N] {make_cap $device}]
    arrange centre right left $cap_gap
    return [concat $centre $right $left]
}

# Plate pins {net x y}, top plate first
proc ringamp::cap_pins {slots} {
    variable riser_pitch
    set pins {}
    foreach slot $slots {
        set geometry [draw::shifted [dict get $slot geometry] [dict get $slot x] 0]
        foreach key {top bottom} net [dict get $slot nets] {
            set plate [dict get $geometry $key]
            set x [expr {[dict get $slot side] * [draw::centre $plate]}]
            lappend pins [list $net $x [expr {[lindex $plate 1] + $riser_pitch / 2}]]
        }
    }
    return $pins
}

proc ringamp::draw_caps {slots origin flip} {
    foreach slot $slots {
        draw::frame [dict get $slot side] $flip 0 $origin
        draw::device_place [dict get $slot name] [dict get $slot x] [dict get $slot lift]
    }
}

# ----------------------------------------------------------------------------
# Jumpers between the channels
# ----------------------------------------------------------------------------

proc ringamp::reach {pins net} {
    set xs [lsort -integer [lmap pin $pins {
        if {[lindex $pin 0] ne $net} continue
        lindex $pin 1
    }]]
    return [list [lindex $xs 0] [lindex $xs end]]
}

proc ringamp::free_at {x taken {room 1}} {
    variable riser_pitch
    foreach other $taken {
        if {abs($x - $other) < $room * $riser_pitch} {
            return 0
        }
    }
    return 1
}

# Free riser place nearest two spans' middle, with no riser beside it where
# the spans' overlap leaves one
proc ringamp::jumper_x {a b taken floor} {
    variable riser_pitch
    lassign $a a1 a2
    lassign $b b1 b2
    set low  [expr {max($a1, $b1)}]
    set high [expr {min($a2, $b2)}]
    set middle [expr {max(($low + $high) / 2, $floor) / $riser_pitch}]
    foreach room {2 1} {
        for {set step 0} {$step < 1000} {incr step} {
            foreach sign {1 -1} {
                set x [expr {($middle + $sign * $step) * $riser_pitch}]
                if {$room > 1 && ($x < $low || $x > $high)} {
                    continue
                }
                if {$x >= $floor && [free_at $x $taken $room] &&
                    [free_at [expr {-$x}] $taken $room]} {
                    return $x
                }
            }
        }
    }
    fail "no free place for a jumper between the channels"
}

# Jumpers {net x} for nets in both channels
proc ringamp::jumpers {upper lower groups taken lonely} {
    variable riser_pitch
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
            if {[lindex [reach $upper $net] 1] < 0} {
                lassign $members partner net
            }
            set x [jumper_x [reach $upper $net] [reach $lower $net] $taken $riser_pitch]
            lappend placed [list $net $x] [list $partner [expr {-$x}]]
            lappend taken {*}[claimed [lrange $placed end-1 end] $lonely]
        } elseif {[llength $members] == 1} {
            set net [lindex $members 0]
            lassign [reach $upper $net] a1 a2
            lassign [reach $lower $net] b1 b2
            if {$a1 < 0 && $a2 > 0 && $b1 < 0 && $b2 > 0 && [free_at 0 $taken 2]} {
                lappend placed [list $net 0]
                lappend taken {*}[claimed [lrange $placed end end] $lonely]
            } elseif {$a1 < 0 && $a2 > 0 && $b1 < 0 && $b2 > 0} {
                set x [jumper_x [list $a1 $a2] [list $b1 $b2] $taken $riser_pitch]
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

# Riser places that jumpers {net x} take, beside a lonely net's too
proc ringamp::claimed {jumpers lonely} {
    variable riser_pitch
    set xs {}
    foreach jumper $jumpers {
        lassign $jumper net x
        if {$net in $lonely} {
            lappend xs [expr {$x - $riser_pitch}] $x [expr {$x + $riser_pitch}]
        } else {
            lappend xs $x
        }
    }
    return $xs
}

proc ringamp::risers {pins layer from} {
    return [lmap pin $pins {list [lindex $pin 0] $layer [lindex $pin 1] $from}]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc ringamp::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "the environment variable $name is not set"
    }
    return $::env($name)
}

# Net label on its track
proc ringamp::label_track {net tracks spans index} {
    set half [expr {$draw::track_width / 2}]
    foreach track $tracks span $spans {
        if {![dict exists $track $net]} {
            continue
        }
        set y [dict get $track $net]
        lassign [dict get $span $net] x1 x2
        draw::frame 1 1 0 0
        if {$index > 0} {
            draw::pin $net metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $index
        } else {
            draw::mark $net metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        }
        return
    }
    fail "net $net has no wire to label"
}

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
    set nets [lsort -unique [concat {*}[lmap device [dict get $design devices] {nets_of $device}]]]
    foreach one $nets {
        foreach other $nets {
            if {[matches $one $quiet] && [matches $other $loud]} {
                lappend pairs [list $one $other]
            }
        }
    }
    return $pairs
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

# Thin runs of n-type bands, clear of their 3.3 V devices
proc ringamp::rail_taps {bands} {
    variable thick_gap
    set thin  {}
    set thick {}
    foreach slots $bands {
        foreach run [runs $slots row] {
            lassign $run row a b
            if {$row eq "thin"} {
                lappend thin [list $a $b]
            } else {
                lappend thick [list [expr {$a - $thick_gap}] [expr {$b + $thick_gap}]]
            }
        }
    }
    set least [expr {$draw::contact + 2 * $draw::tap_inset}]
    set taps {}
    foreach run [merged $thin] {
        set pieces [list $run]
        foreach cut $thick {
            lassign $cut c d
            set pieces [concat {*}[lmap piece $pieces {
                lassign $piece a b
                if {$d <= $a || $c >= $b} {
                    list $piece
                } else {
                    list [list $a $c] [list $d $b]
                }
            }]]
        }
        foreach piece $pieces {
            lassign $piece a b
            if {$b - $a >= $least} {
                lappend taps $piece
            }
        }
    }
    return $taps
}

# Overlapping spans {x1 x2} joined
proc ringamp::merged {spans} {
    set joined {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {[llength $joined] > 0 && $a <= [lindex $joined end 1]} {
            lset joined end 1 [expr {max([lindex $joined end 1], $b)}]
        } else {
            lappend joined $span
        }
    }
    return $joined
}

# P-type rail from x1 to x2 with its n-wells
proc ringamp::draw_wells {slots extent origin flip x1 x2} {
    variable supply
    variable well_margin
    set runs [runs $slots well]
    set taps [lmap run $runs {
        if {[lindex $run 0] ne $supply} continue
        lrange $run 1 2
    }]
    draw_rail $extent $origin $flip nsub $x1 $x2 $taps
    lset runs 0 1 $x1
    lset runs end 2 $x2
    draw::frame 1 $flip 0 $origin
    foreach run $runs {
        lassign $run -> a b
        draw::rect nwell [expr {$a - $well_margin}] \
            [expr {[dict get $extent rail_bottom] - $well_margin}] \
            [expr {$b + $well_margin}] [dict get $extent high]
    }
}

# Metal4 between two track heights
proc ringamp::draw_jumpers {jumpers from to} {
    set half [expr {$draw::riser / 2}]
    draw::frame 1 1 0 0
    foreach jumper $jumpers {
        lassign $jumper net x
        set a [dict get $from $net]
        set b [dict get $to $net]
        draw::rect metal4 [expr {$x - $half}] [expr {min($a, $b)}] \
            [expr {$x + $half}] [expr {max($a, $b)}]
    }
}

proc ringamp::channel_depth {lower upper} {
    variable channel_gap
    return [expr {2 * $draw::track_first + $channel_gap
                  + ([draw::level_count $lower] - 1) * $draw::track_pitch
                  + ([draw::level_count $upper] - 1) * $draw::track_pitch}]
}

proc ringamp::main {} {
    variable apart
    variable loud
    variable supply
    variable ground
    variable cap_gap
    variable row_margin
    variable well_margin
    variable strap_room
    variable ring_margin
    variable ring_width

    set design [read_design [environment LEERIN_DESIGN]]
    set folder [environment LEERIN_LAYOUT]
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
        set extent($band) [band_extent [set $band]]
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
            fail "[lindex $pin 0] reaches a channel, where no track meets its rail"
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
    set links [jumpers $core_pins $path_pins $groups {} $aloof]
    set taken [claimed $links $aloof]
    set core_jumpers [jumpers $core_upper_pins [concat $core_lower_pins $links] \
                          $groups $taken $aloof]
    lappend taken {*}[lmap pin $cap_pins {lindex $pin 1}]
    set path_jumpers [jumpers [concat $path_lower_pins $cap_pins] \
                          [concat $path_upper_pins $links] $groups $taken $aloof]

    # track levels, the core's nodes nearest their devices
    set spans(core_upper) [draw::spans [concat $core_upper_pins $core_jumpers]]
    set spans(core_lower) [draw::spans [concat $core_lower_pins $links $core_jumpers]]
    set spans(path_upper) [draw::spans [concat $path_upper_pins $links $path_jumpers]]
    set spans(path_lower) [draw::spans [concat $path_lower_pins $cap_pins $path_jumpers]]
    foreach band {core_upper core_lower path_upper path_lower} {
        set first [core_nodes $design [set ${band}_pins] [expr {$flip($band) < 0}]]
        set levels($band) [draw::levels $spans($band) $groups $first $apart $parted]
    }

    # heights, core tier up from its n-type rail, path tier down from it
    set edge(core_lower)   [dict get $extent(core_lower) edge]
    set edge(core_upper)   [expr {$edge(core_lower)
                                  + [channel_depth $levels(core_lower) $levels(core_upper)]}]
    set origin(core_lower) 0
    set origin(core_upper) [expr {$edge(core_upper) + [dict get $extent(core_upper) edge]}]
    set origin(path_upper) [expr {[dict get $extent(core_lower) rail_bottom]
                                  + [dict get $extent(path_upper) rail_top]}]
    set edge(path_upper)   [expr {$origin(path_upper) - [dict get $extent(path_upper) edge]}]
    set edge(path_lower)   [expr {$edge(path_upper)
                                  - [channel_depth $levels(path_lower) $levels(path_upper)]}]
    set origin(path_lower) [expr {$edge(path_lower) - [dict get $extent(path_lower) edge]}]
    set cap_origin [expr {$origin(path_lower) + [dict get $extent(path_lower) rail_bottom]
                          - $well_margin - $cap_gap}]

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
    draw::channel [concat [risers $core_upper_pins metal2 $edge(core_upper)] \
                       [risers $core_jumpers jumper 0]] \
        $spans(core_upper) $tracks(core_upper)
    draw::channel [concat [risers $core_lower_pins metal2 $edge(core_lower)] \
                       [risers $core_jumpers jumper 0] [risers $links jumper 0]] \
        $spans(core_lower) $tracks(core_lower)
    draw::channel [concat [risers $path_upper_pins metal2 $edge(path_upper)] \
                       [risers $path_jumpers jumper 0] [risers $links jumper 0]] \
        $spans(path_upper) $tracks(path_upper)
    draw::channel [concat [risers $path_lower_pins metal2 $edge(path_lower)] $cap_risers \
                       [risers $path_jumpers jumper 0]] \
        $spans(path_lower) $tracks(path_lower)
    draw_jumpers $core_jumpers $tracks(core_lower) $tracks(core_upper)
    draw_jumpers $path_jumpers $tracks(path_lower) $tracks(path_upper)
    draw_jumpers $links $tracks(core_lower) $tracks(path_upper)

    # p-type rails, joined by metal2 straps beyond every band
    lassign [span_of [concat $core_upper $core_lower $path_upper $path_lower]] px1 px2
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
    select top cell
    lassign [select bbox] bx1 by1 bx2 by2
    select clear
    set outset [expr {$ring_margin + $ring_width}]
    set rx1 [expr {$bx1 - $outset}]
    set ry1 [expr {$by1 - $outset}]
    set rx2 [expr {$bx2 + $outset}]
    set ry2 [expr {$by2 + $outset}]
    draw::frame 1 1 0 0
    draw::ring psub $rx1 $ry1 $rx2 $ry2 $ring_width
    # Leave the 3.3 V devices to the ring's tap: a rail tap merged with their
    # thick-oxide marker leaves notches narrower than hvi.2a, where Magic
    # widened the devices' own markers to the least width.
    draw_rail $extent(core_lower) 0 1 psub [expr {$rx1 + $ring_width / 2}] \
        [expr {$rx2 - $ring_width / 2}] [rail_taps [list $core_lower $path_upper]]

    # grounded plates down to the ring
    set ring_y [expr {$ry1 + $ring_width / 2}]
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
            draw::pin $port metal1 [expr {$rx1 + $ring_width}] \
                [dict get $extent(core_lower) rail_bottom] [expr {$rx2 - $ring_width}] \
                [dict get $extent(core_lower) rail_top] $index ground
        } else {
            label_track $port $all_tracks $all_spans $index
        }
    }
    foreach net [dict get $design labels] {
        label_track $net $all_tracks $all_spans 0
    }

    draw::finish $cell
}

if {[catch {ringamp::main} message options]} {
    draw::abandon
    if {[dict get $options -errorcode] eq {LEERIN LAYOUT}} {
        puts stderr "ringamp: $message"
    } else {
        puts stderr "ringamp: [dict get $options -errorinfo]"
    }
    exit 1
}
quit -noprompt
