# ============================================================================
# ringamp.tcl  Fully differential ringamp layout from a device list
# ============================================================================

package require json
source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ringamp {
    variable supply VDD
    variable ground VSS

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
    variable thick_gap   400    ;# from the 1.8 V row to a 3.3 V row
    variable rail_gap    80     ;# lowest device core to its rail
    variable rail_height 160
    variable tap_inset   30     ;# rail edge to its tap
    variable row_margin  60     ;# p-type rail beyond its row ends
    variable well_margin 60     ;# n-well beyond the p-type rail and its row
    variable well_space  254    ;# n-wells at different potentials, 1.27 um
    variable tap_width   100    ;# island tap, 0.5 um
    variable tap_length  160    ;# 0.8 um
    variable edge_gap    80     ;# highest device core to the channel edge
    variable channel_gap 200    ;# between the two channels' nearest tracks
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
        dict set slot x [expr {$x - $x1}]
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
proc ringamp::make_mos {name model parameters role row nets well} {
    set geometry [draw::device_make $name $model $parameters]
    set lift [expr {-[lindex [dict get $geometry diffusion] 0]}]
    set geometry [draw::shifted $geometry 0 $lift]
    if {$role eq "dummy"} {
        set core [dict get $geometry bbox]
    } else {
        set core [draw::mos_core $geometry]
    }
    return [dict create name $name role $role row $row nets $nets well $well \
                lift $lift geometry $geometry core $core]
}

# N-well of a transistor, named by its body
proc ringamp::well_of {model body} {
    variable models
    if {[dict get $models $model nwell]} {
        return $body
    }
    return ""
}

proc ringamp::make_device {device row} {
    set model [dict get $device model]
    set parameters [list w [finger $device] l [dict get $device l] \
                        nf [dict get $device nf] guard 0 topc 1 botc 0]
    return [make_mos [dict get $device name] $model $parameters device $row \
                [nets_of $device] [well_of $model [dict get $device b]]]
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
                lift 0 geometry [dict create bbox $core] core $core]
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

# Transistor slots, each island led by its tap
proc ringamp::row_slots {devices row} {
    variable supply
    set slots {}
    set well ""
    foreach device $devices {
        set slot [make_device $device $row]
        set next [dict get $slot well]
        if {$next ne $well && $next ni [list "" $supply]} {
            lappend slots [make_tap $next $row]
        }
        set well $next
        lappend slots $slot
    }
    return $slots
}

# Half row with its end dummy
proc ringamp::half_row {design band half beside} {
    set list [gather [members $design $band $half]]
    set slots [row_slots $list thin]
    if {[llength $list] > 0} {
        set beside [lindex $list end]
    }
    lappend slots [make_dummy DUMMY_[string toupper $band]_$half $beside thin]
    return $slots
}

# Transistor band, 3.3 V rows at the n-type band's ends
proc ringamp::make_band {design band} {
    variable gap
    variable thick_gap
    set shared {}
    foreach device [members $design $band ""] {
        lappend shared [list [leaning $design $device] $device]
    }
    set shared [gather [lmap entry [lsort -integer -index 0 $shared] {lindex $entry 1}]]
    if {[llength $shared] + [llength [members $design $band P]] == 0} {
        fail "band $band has no transistor"
    }

    set centre [row_slots $shared thin]
    set right  [half_row $design $band P [lindex $shared end]]
    set left   [half_row $design $band N [lindex $shared 0]]
    set end [arrange centre right left $gap]
    set slots [concat $centre $right $left]

    if {$band ne "nmos"} {
        return $slots
    }
    if {[llength [members $design thick ""]] > 0} {
        fail "a shared 3.3 V device has no place beside the shared 1.8 V devices"
    }
    set start [expr {$end + $thick_gap}]
    foreach side {P N} mirror {1 -1} {
        set list [members $design thick $side]
        if {[llength $list] == 0} {
            continue
        }
        set thick [list [make_dummy DUMMY_THICK_${side}_INNER [lindex $list 0] thick]]
        foreach device $list {
            lappend thick [make_device $device thick]
        }
        lappend thick [make_dummy DUMMY_THICK_${side}_OUTER [lindex $list end] thick]
        lay thick $start $gap
        lappend slots {*}[lmap slot $thick {dict set slot side $mirror}]
    }
    return $slots
}

# Rail and channel edge of a band
proc ringamp::band_extent {slots} {
    variable rail_gap
    variable rail_height
    variable edge_gap
    set low  0
    set high 0
    foreach slot $slots {
        lassign [dict get $slot core] -> y1 -> y2
        set low  [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    set rail_top [expr {$low - $rail_gap}]
    return [dict create rail_top $rail_top \
                rail_bottom [expr {$rail_top - $rail_height}] \
                rail_y [expr {$rail_top - $rail_height / 2}] \
                high $high edge [expr {$high + $edge_gap}]]
}

proc ringamp::span_of {slots} {
    set edges {}
    foreach slot $slots {
        lassign [dict get $slot core] a -> b
        set mirror [dict get $slot side]
        set x [dict get $slot x]
        lappend edges [expr {$mirror * ($x + $a)}] [expr {$mirror * ($x + $b)}]
    }
    set edges [lsort -integer $edges]
    return [list [lindex $edges 0] [lindex $edges end]]
}

proc ringamp::in_row {slots row} {
    return [lmap slot $slots {
        if {[dict get $slot row] ne $row} continue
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
        if {$role eq "tap"} {
            set net [lindex [dict get $slot nets] 0]
            set x [expr {[dict get $slot x] + [draw::centre [dict get $slot core]]}]
            lappend pins [list $net [expr {[dict get $slot side] * $x}]]
            continue
        }
        set geometry [draw::shifted [dict get $slot geometry] [dict get $slot x] 0]
        foreach pin [draw::mos_pins $geometry [dict get $slot nets] $rail] {
            lassign $pin net x
            lappend pins [list $net [expr {[dict get $slot side] * $x}]]
        }
    }
    return $pins
}

# Band placement and wiring
proc ringamp::draw_band {slots extent rail origin flip} {
    foreach slot $slots {
        draw::frame [dict get $slot side] $flip 0 $origin
        set x [dict get $slot x]
        if {[dict get $slot role] eq "tap"} {
            lassign [dict get $slot core] x1 y1 x2 y2
            draw::tap_riser [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2 [dict get $extent edge]
            continue
        }
        draw::device_place [dict get $slot name] $x [dict get $slot lift]
        set geometry [draw::shifted [dict get $slot geometry] $x 0]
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

# Runs {well x1 x2} of neighbouring slots in one n-well
proc ringamp::runs {slots} {
    set pieces [lmap slot $slots {
        list [dict get $slot well] {*}[span_of [list $slot]]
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
    return [dict create name $name lift $lift geometry $geometry well "" \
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

proc ringamp::draw_caps {slots origin} {
    foreach slot $slots {
        draw::frame [dict get $slot side] 1 0 $origin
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

proc ringamp::free_at {x taken} {
    variable riser_pitch
    foreach other $taken {
        if {abs($x - $other) < $riser_pitch} {
            return 0
        }
    }
    return 1
}

# Free riser place nearest two spans' middle
proc ringamp::jumper_x {a b taken floor} {
    variable riser_pitch
    lassign $a a1 a2
    lassign $b b1 b2
    set low  [expr {max($a1, $b1)}]
    set high [expr {min($a2, $b2)}]
    set middle [expr {max(($low + $high) / 2, $floor) / $riser_pitch}]
    for {set step 0} {$step < 1000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {($middle + $sign * $step) * $riser_pitch}]
            if {$x >= $floor && [free_at $x $taken] && [free_at [expr {-$x}] $taken]} {
                return $x
            }
        }
    }
    fail "no free place for a jumper between the channels"
}

# Jumpers {net x} for nets in both channels
proc ringamp::jumpers {upper lower groups taken} {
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
            lappend taken $x [expr {-$x}]
        } elseif {[llength $members] == 1} {
            set net [lindex $members 0]
            lassign [reach $upper $net] a1 a2
            lassign [reach $lower $net] b1 b2
            if {$a1 < 0 && $a2 > 0 && $b1 < 0 && $b2 > 0} {
                set x [jumper_x [list $a1 $a2] [list $b1 $b2] $taken $riser_pitch]
                lappend placed [list $net $x] [list $net [expr {-$x}]]
                lappend taken $x [expr {-$x}]
            } else {
                set x [jumper_x [list $a1 $a2] [list $b1 $b2] $taken [expr {min($a1, $b1)}]]
                lappend placed [list $net $x]
                lappend taken $x
            }
        }
    }
    return $placed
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

proc ringamp::main {} {
    variable supply
    variable ground
    variable channel_gap
    variable cap_gap
    variable row_margin
    variable well_margin
    variable ring_margin
    variable ring_width

    set design [read_design [environment LEERIN_DESIGN]]
    set folder [environment LEERIN_LAYOUT]
    set cell   [dict get $design cell]
    set groups [net_groups [twins $design]]
    draw::begin $cell $folder

    # devices
    set upper [make_band $design pmos]
    set lower [make_band $design nmos]
    set caps  [make_caps $design]
    set upper_extent [band_extent $upper]
    set lower_extent [band_extent $lower]

    # jumpers and track levels
    set upper_pins [band_pins $upper $supply]
    set lower_pins [band_pins $lower $ground]
    set cap_pins   [cap_pins $caps]
    set grounded   [lsearch -all -inline -exact -index 0 $cap_pins $ground]
    set cap_pins   [lsearch -all -inline -exact -not -index 0 $cap_pins $ground]
    foreach pin [concat $upper_pins $lower_pins $cap_pins] {
        if {[lindex $pin 0] in [list $supply $ground]} {
            fail "[lindex $pin 0] reaches a channel, where no track meets its rail"
        }
    }
    set taken [lmap pin $cap_pins {lindex $pin 1}]
    set jumpers [jumpers [concat $upper_pins $cap_pins] $lower_pins $groups $taken]
    set upper_spans  [draw::spans [concat $upper_pins $cap_pins $jumpers]]
    set lower_spans  [draw::spans [concat $lower_pins $jumpers]]
    set upper_levels [draw::levels $upper_spans $groups]
    set lower_levels [draw::levels $lower_spans $groups]

    # heights, bottom up
    set pitch $draw::track_pitch
    set lower_edge [dict get $lower_extent edge]
    set upper_edge [expr {$lower_edge + 2 * $draw::track_first + $channel_gap
                          + ([draw::level_count $lower_levels] - 1) * $pitch
                          + ([draw::level_count $upper_levels] - 1) * $pitch}]
    set upper_origin [expr {$upper_edge + [dict get $upper_extent edge]}]
    set well_top [expr {$upper_origin - [dict get $upper_extent rail_bottom] + $well_margin}]
    set cap_origin [expr {$well_top + $cap_gap}]

    # bands and capacitors
    draw_band $lower $lower_extent $ground 0 1
    draw_band $upper $upper_extent $supply $upper_origin -1
    draw_caps $caps $cap_origin

    # channels and jumpers
    set lower_tracks [draw::track_ys $lower_levels $lower_edge 1]
    set upper_tracks [draw::track_ys $upper_levels $upper_edge -1]
    draw::channel [concat [risers $lower_pins metal2 $lower_edge] \
                       [risers $jumpers jumper 0]] $lower_spans $lower_tracks
    set cap_risers [lmap pin $cap_pins {
        lassign $pin net x y
        list $net metal4 $x [expr {$cap_origin + $y}]
    }]
    draw::channel [concat [risers $upper_pins metal2 $upper_edge] $cap_risers \
                       [risers $jumpers jumper 0]] $upper_spans $upper_tracks
    set half [expr {$draw::riser / 2}]
    foreach jumper $jumpers {
        lassign $jumper net x
        draw::rect metal4 [expr {$x - $half}] [dict get $lower_tracks $net] \
            [expr {$x + $half}] [dict get $upper_tracks $net]
    }

    # p-type rail and n-wells
    lassign [span_of $upper] px1 px2
    set px1 [expr {$px1 - $row_margin}]
    set px2 [expr {$px2 + $row_margin}]
    set runs [runs $upper]
    set taps [lmap run $runs {
        if {[lindex $run 0] ne $supply} continue
        lrange $run 1 2
    }]
    draw_rail $upper_extent $upper_origin -1 nsub $px1 $px2 $taps
    lset runs 0 1 $px1
    lset runs end 2 $px2
    draw::frame 1 -1 0 $upper_origin
    foreach run $runs {
        lassign $run -> x1 x2
        draw::rect nwell [expr {$x1 - $well_margin}] \
            [expr {[dict get $upper_extent rail_bottom] - $well_margin}] \
            [expr {$x2 + $well_margin}] [dict get $upper_extent high]
    }

    # guard ring and n-type rail
    select top cell
    lassign [select bbox] bx1 by1 bx2 by2
    select clear
    set by1 [expr {min($by1, [dict get $lower_extent rail_bottom])}]
    set outset [expr {$ring_margin + $ring_width}]
    set rx1 [expr {$bx1 - $outset}]
    set ry1 [expr {$by1 - $outset}]
    set rx2 [expr {$bx2 + $outset}]
    set ry2 [expr {$by2 + $outset}]
    draw::frame 1 1 0 0
    draw::ring psub $rx1 $ry1 $rx2 $ry2 $ring_width
    # Leave the 3.3 V rows to the ring's tap: a rail tap merged with their
    # thick-oxide marker leaves notches narrower than hvi.2a, where Magic
    # widened the devices' own markers to the least width.
    draw_rail $lower_extent 0 1 psub [expr {$rx1 + $ring_width / 2}] \
        [expr {$rx2 - $ring_width / 2}] [list [span_of [in_row $lower thin]]]

    # grounded plates up to the ring
    set ring_y [expr {$ry2 - $ring_width / 2}]
    set half [expr {$draw::riser / 2}]
    foreach pin $grounded {
        lassign $pin -> x y
        draw::rect metal4 [expr {$x - $half}] [expr {$cap_origin + $y}] \
            [expr {$x + $half}] $ring_y
        draw::stack $x $ring_y
    }

    # labels and ports
    set index 0
    foreach port [dict get $design ports] {
        incr index
        if {$port eq $supply} {
            draw::frame 1 -1 0 $upper_origin
            draw::pin $port metal1 $px1 [dict get $upper_extent rail_bottom] \
                $px2 [dict get $upper_extent rail_top] $index power
        } elseif {$port eq $ground} {
            draw::frame 1 1 0 0
            draw::pin $port metal1 [expr {$rx1 + $ring_width}] \
                [dict get $lower_extent rail_bottom] [expr {$rx2 - $ring_width}] \
                [dict get $lower_extent rail_top] $index ground
        } else {
            label_track $port [list $lower_tracks $upper_tracks] \
                [list $lower_spans $upper_spans] $index
        }
    }
    foreach net [dict get $design labels] {
        label_track $net [list $lower_tracks $upper_tracks] [list $lower_spans $upper_spans] 0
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
