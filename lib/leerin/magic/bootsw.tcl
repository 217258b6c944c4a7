# ============================================================================
# bootsw.tcl  Bootstrapped input switch layout from a device list
# ============================================================================

package require json
source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval bootsw {
    variable supply VDD
    variable ground VSS
    variable switch MSWITCH

    # Transistors by name, laid left to right in their band, the others after
    # them in design order. The upper band ends over the lower one's end,
    # beside the capacitor.
    variable lower {MINVN MOFF MRELIEF MSWITCH MBOTTOM MTURN MDISCHARGE}
    variable upper {MINVP MPULL MGATE MCHARGE}

    # A device in an n-well may take another body on an n-well island.
    variable models {
        sky130_fd_pr__pfet_01v8_lvt {band upper body VDD nwell 1 row thin}
        sky130_fd_pr__nfet_01v8_lvt {band lower body VSS nwell 0 row thin}
        sky130_fd_pr__nfet_03v3_nvt {band lower body VSS nwell 0 row thick}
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
    variable row_margin  60     ;# rail beyond its row ends
    variable well_margin 60     ;# n-well beyond the p-type rail and its row
    variable well_space  254    ;# n-wells at different potentials, 1.27 um
    variable tap_width   100    ;# island tap, 0.5 um
    variable tap_length  160    ;# 0.8 um
    variable channel_gap 140    ;# between the two halves' nearest tracks
    variable riser_pitch 160    ;# metal4 jumpers and the supply strap
    variable bus_space   60     ;# switch source bus to drain bus, 0.3 um
    variable cap_gap     300    ;# top plate's via to the capacitor, 1.5 um
    variable ring_margin 200
    variable ring_width  100
}

proc bootsw::fail {message} {
    return -code error -errorcode {LEERIN LAYOUT} $message
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

proc bootsw::require {record keys what} {
    foreach key $keys {
        if {![dict exists $record $key]} {
            fail "$what has no field '$key'"
        }
    }
}

proc bootsw::positive {record key what} {
    set value [dict get $record $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$what: $key = '$value' is not a positive number"
    }
}

proc bootsw::read_design {path} {
    variable models
    variable finger_error
    variable supply
    variable ground
    variable switch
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
    set caps  0
    foreach device [dict get $design devices] {
        require $device {name model} "a device of $path"
        set name  [dict get $device name]
        set model [dict get $device model]
        if {$name in $names} {
            fail "device $name is listed twice"
        }
        lappend names $name
        if {![dict exists $models $model]} {
            fail "$name: no layout for model $model"
        }
        if {[dict get $models $model band] eq "caps"} {
            require $device {w l c0 c1} $name
            set gridded {w l}
            incr caps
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
    if {$caps != 1} {
        fail "$path: $caps capacitors, where this layout draws one"
    }
    if {$switch ni $names || [band_of [device $design $switch]] ne "lower"} {
        fail "$path: no n-type transistor $switch"
    }
    return $design
}

# Round a finger to 10 nm, which keeps the generator's half widths on
# Magic's 5 nm grid.
proc bootsw::finger {device} {
    return [format %.2f [expr {double([dict get $device w]) / [dict get $device nf]}]]
}

proc bootsw::device {design name} {
    foreach device [dict get $design devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    fail "no device $name"
}

proc bootsw::band_of {device} {
    variable models
    return [dict get $models [dict get $device model] band]
}

proc bootsw::nets_of {device} {
    if {[band_of $device] eq "caps"} {
        return [list [dict get $device c0] [dict get $device c1]]
    }
    return [list [dict get $device d] [dict get $device g] [dict get $device s]]
}

proc bootsw::members {design band} {
    return [lmap device [dict get $design devices] {
        if {[band_of $device] ne $band} continue
        set device
    }]
}

# Devices named in the list, in its order, and the others after them
proc bootsw::in_order {devices names} {
    set named {}
    foreach name $names {
        foreach device $devices {
            if {[dict get $device name] eq $name} {
                lappend named $device
            }
        }
    }
    foreach device $devices {
        if {[dict get $device name] ni $names} {
            lappend named $device
        }
    }
    return $named
}

# Devices of one island side by side, at the first one's place
proc bootsw::gather {devices} {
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

# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

# Transistor slot on its diffusion bottom
proc bootsw::make_device {device} {
    variable models
    variable switch
    set name  [dict get $device name]
    set model [dict get $device model]
    set parameters [list w [finger $device] l [dict get $device l] \
                        nf [dict get $device nf] guard 0 topc 1 botc 0]
    set geometry [draw::device_make $name $model $parameters]
    set lift [expr {-[lindex [dict get $geometry diffusion] 0]}]
    set geometry [draw::shifted $geometry 0 $lift]
    set well ""
    if {[dict get $models $model nwell]} {
        set well [dict get $device b]
    }
    return [dict create name $name role [expr {$name eq $switch ? "switch" : "device"}] \
                row [dict get $models $model row] nets [nets_of $device] well $well \
                lift $lift geometry $geometry core [draw::mos_core $geometry] x 0]
}

# N-tap of an island, wired as a pin of its body net
proc bootsw::make_tap {net} {
    variable tap_width
    variable tap_length
    set core [list 0 0 $tap_width $tap_length]
    return [dict create name TAP_$net role tap row thin nets [list $net] well $net \
                lift 0 geometry [dict create bbox $core] core $core x 0]
}

# Transistor slots of a band, each island led by its tap
proc bootsw::make_band {design band} {
    variable supply
    variable lower
    variable upper
    set devices [gather [in_order [members $design $band] [set $band]]]
    if {[llength $devices] == 0} {
        fail "the $band band has no transistor"
    }
    set slots {}
    set well ""
    foreach device $devices {
        set slot [make_device $device]
        set next [dict get $slot well]
        if {$next ne $well && $next ni [list "" $supply]} {
            lappend slots [make_tap $next]
        }
        set well $next
        lappend slots $slot
    }
    return $slots
}

# Core to core, wider between n-wells apart and between oxides
proc bootsw::spacing {one other} {
    variable gap
    variable thick_gap
    variable well_space
    variable well_margin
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
proc bootsw::lay {slotsVar x} {
    upvar $slotsVar slots
    set laid {}
    foreach slot $slots {
        if {[llength $laid] > 0} {
            incr x [spacing [lindex $laid end] $slot]
        }
        lassign [dict get $slot core] x1 -> x2
        dict set slot x [expr {$x - $x1}]
        set x [expr {$x - $x1 + $x2}]
        lappend laid $slot
    }
    set slots $laid
    return $x
}

# Lift the transistors to the channel side of the band, which leaves the
# long wires to the rail and keeps the signal wires short. Keep the island
# taps a margin short of the highest core, where their n-well ends.
proc bootsw::to_channel {slots} {
    variable well_margin
    set high [tcl::mathfunc::max {*}[lmap slot $slots {lindex [dict get $slot core] 3}]]
    return [lmap slot $slots {
        set top [expr {[dict get $slot role] eq "tap" ? $high - $well_margin : $high}]
        set rise [expr {$top - [lindex [dict get $slot core] 3]}]
        dict set slot geometry [draw::shifted [dict get $slot geometry] 0 $rise]
        dict set slot core [draw::shift_rect [dict get $slot core] 0 $rise]
        dict set slot lift [expr {[dict get $slot lift] + $rise}]
        set slot
    }]
}

# Rail and channel edge of a band
proc bootsw::band_extent {slots} {
    variable rail_gap
    variable rail_height
    set low  0
    set high 0
    foreach slot $slots {
        lassign [dict get $slot core] -> y1 -> y2
        set low  [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    set rail_top [expr {$low - $rail_gap}]
    set pad      [lindex [dict get $draw::vias via1 lower] 2]
    return [dict create rail_top $rail_top \
                rail_bottom [expr {$rail_top - $rail_height}] \
                rail_y [expr {$rail_top - $pad / 2}] edge $high]
}

proc bootsw::span_of {slots} {
    set edges {}
    foreach slot $slots {
        lassign [dict get $slot core] a -> b
        lappend edges [expr {$a + [dict get $slot x]}] [expr {$b + [dict get $slot x]}]
    }
    set edges [lsort -integer $edges]
    return [list [lindex $edges 0] [lindex $edges end]]
}

# Runs {value x1 x2} of neighbouring slots alike in a key
proc bootsw::runs {slots key} {
    set pieces [lmap slot $slots {
        list [dict get $slot $key] {*}[span_of [list $slot]]
    }]
    set runs {}
    foreach piece [lsort -integer -index 1 $pieces] {
        lassign $piece value a b
        if {[llength $runs] > 0 && [lindex $runs end 0] eq $value} {
            lset runs end 2 [expr {max([lindex $runs end 2], $b)}]
        } else {
            lappend runs $piece
        }
    }
    return $runs
}

# Channel pins {net x} of a band; the switch's source reaches the channel
# from its first and last contacts.
proc bootsw::band_pins {slots rail} {
    set pins {}
    foreach slot $slots {
        set offset   [dict get $slot x]
        set geometry [dict get $slot geometry]
        switch -- [dict get $slot role] {
            tap {
                set found [list [list [lindex [dict get $slot nets] 0] \
                                     [draw::centre [dict get $slot core]]]]
            }
            switch {
                lassign [dict get $slot nets] drain gate source
                set stripes [dict get $geometry stripes]
                set found [list [list $gate [draw::gate_column $geometry]] \
                               [list $source [draw::centre [lindex $stripes 0]]] \
                               [list $source [draw::centre [lindex $stripes end]]]]
            }
            default {
                set found [draw::mos_pins $geometry [dict get $slot nets] $rail]
            }
        }
        foreach pin $found {
            lassign $pin net x
            lappend pins [list $net [expr {$x + $offset}]]
        }
    }
    return $pins
}

# Band placement and wiring; returns the switch's buses {net rect}
proc bootsw::draw_band {slots extent rail origin flip tracks} {
    set buses {}
    foreach slot $slots {
        draw::frame 1 $flip [dict get $slot x] $origin
        switch -- [dict get $slot role] {
            tap {
                draw::tap_riser {*}[dict get $slot core] [dict get $extent edge]
            }
            switch {
                set source [lindex [dict get $slot nets] 2]
                set reach  [expr {$flip * ([dict get $tracks $source] - $origin)}]
                set buses  [draw_switch $slot [dict get $extent edge] $reach]
            }
            default {
                draw::device_place [dict get $slot name] 0 [dict get $slot lift]
                draw::mos_wire [dict get $slot geometry] [dict get $slot nets] $rail \
                    [dict get $extent rail_y] [dict get $extent edge]
            }
        }
    }
    return $buses
}

# Switch with its drain and source on metal3 over the fingers, the drain's
# bus low and the source's up to its track. Returns the buses {net rect}.
proc bootsw::draw_switch {slot top reach} {
    variable bus_space
    set geometry [dict get $slot geometry]
    lassign [dict get $slot nets] drain -> source
    draw::device_place [dict get $slot name] 0 [dict get $slot lift]
    draw::mos_gate $geometry $top

    # contacts up to metal3
    lassign [dict get $geometry diffusion] y1 y2
    set middle [expr {($y1 + $y2) / 2}]
    set low    [expr {$middle - $bus_space / 2}]
    set high   [expr {$low + $bus_space}]
    set half   [expr {[dict get $draw::vias via2 cut] / 2}]
    set stripes [dict get $geometry stripes]
    foreach stripe $stripes net [draw::contact_nets $geometry $drain $source] {
        lassign $stripe -> sy1 -> sy2
        set x [draw::centre $stripe]
        draw::via_strip via1 $x $sy1 $sy2
        draw::rect metal2 [expr {$x - $half}] $sy1 [expr {$x + $half}] $sy2
        if {$net eq $source} {
            draw::via_strip via2 $x $high $sy2
        } else {
            draw::via_strip via2 $x $sy1 $low
        }
    }

    # buses
    set pad [expr {[lindex [dict get $draw::vias via2 upper] 1] / 2}]
    set x1  [expr {[draw::centre [lindex $stripes 0]] - $pad}]
    set x2  [expr {[draw::centre [lindex $stripes end]] + $pad}]
    set bottom [lindex [dict get $slot core] 1]
    set track  [expr {$reach + $draw::track_width / 2}]
    draw::rect metal3 $x1 $bottom $x2 $low
    draw::rect metal3 $x1 $high $x2 $track
    return [list $drain [draw::area $x1 $bottom $x2 $low] \
                 $source [draw::area $x1 $high $x2 $y2]]
}

# Rail with taps {x1 x2} under the row
proc bootsw::draw_rail {extent origin flip kind x1 x2 taps} {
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

# P-type rail from x1 to x2 with its n-wells: the supply's over the rail,
# tapped there, and each island's over its own devices alone, which keeps
# its well's capacitance low
proc bootsw::draw_wells {slots extent origin flip x1 x2} {
    variable supply
    variable well_margin
    set runs [runs $slots well]
    set taps [lmap run $runs {
        if {[lindex $run 0] ne $supply} continue
        lrange $run 1 2
    }]
    draw_rail $extent $origin $flip nsub $x1 $x2 $taps
    if {[lindex $runs 0 0] eq $supply} {
        lset runs 0 1 $x1
    }
    if {[lindex $runs end 0] eq $supply} {
        lset runs end 2 $x2
    }
    draw::frame 1 $flip 0 $origin
    foreach run $runs {
        lassign $run well a b
        set bottom [dict get $extent rail_bottom]
        if {$well ne $supply} {
            set bottom [tcl::mathfunc::min {*}[lmap slot $slots {
                if {[dict get $slot well] ne $well} continue
                lindex [dict get $slot core] 1
            }]]
        }
        draw::rect nwell [expr {$a - $well_margin}] [expr {$bottom - $well_margin}] \
            [expr {$b + $well_margin}] [dict get $extent edge]
    }
}

# Taps of an n-type rail, clear of its 3.3 V devices
proc bootsw::rail_taps {slots} {
    variable thick_gap
    set thin  {}
    set thick {}
    foreach run [runs $slots row] {
        lassign $run row a b
        if {$row eq "thin"} {
            lappend thin [list $a $b]
        } else {
            lappend thick [list [expr {$a - $thick_gap}] [expr {$b + $thick_gap}]]
        }
    }
    set least [expr {$draw::contact + 2 * $draw::tap_inset}]
    set taps {}
    foreach piece $thin {
        lassign $piece a b
        foreach cut $thick {
            lassign $cut c d
            if {$c < $b && $d > $a} {
                if {$c - $a > $b - $d} {
                    set b [expr {min($b, $c)}]
                } else {
                    set a [expr {max($a, $d)}]
                }
            }
        }
        if {$b - $a >= $least} {
            lappend taps [list $a $b]
        }
    }
    return $taps
}

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

proc bootsw::reach {pins net} {
    set xs [lsort -integer [lmap pin $pins {
        if {[lindex $pin 0] ne $net} continue
        lindex $pin 1
    }]]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# Jumpers {net x} for nets in both halves, each nearest the middle of its
# two reaches on the riser grid
proc bootsw::jumpers {lower upper} {
    variable riser_pitch
    set taken {}
    set placed {}
    foreach net [lsort -unique [lmap pin $upper {lindex $pin 0}]] {
        if {[lsearch -exact -index 0 $lower $net] < 0} {
            continue
        }
        lassign [reach $lower $net] a1 a2
        lassign [reach $upper $net] b1 b2
        set middle [expr {(max($a1, $b1) + min($a2, $b2)) / 2 / $riser_pitch}]
        for {set step 0} {1} {incr step} {
            set found ""
            foreach sign {1 -1} {
                set x [expr {($middle + $sign * $step) * $riser_pitch}]
                if {[free_at $x $taken]} {
                    set found $x
                    break
                }
            }
            if {$found ne ""} {
                break
            }
        }
        lappend placed [list $net $found]
        lappend taken $found
    }
    return $placed
}

proc bootsw::free_at {x taken} {
    variable riser_pitch
    foreach other $taken {
        if {abs($x - $other) < $riser_pitch} {
            return 0
        }
    }
    return 1
}

proc bootsw::risers {pins layer from} {
    return [lmap pin $pins {list [lindex $pin 0] $layer [lindex $pin 1] $from}]
}

# Track levels, the first nets nearest the band and the last net alone
# beyond all others
proc bootsw::levels {spans first last} {
    set level [draw::levels [dict remove $spans $last] {} $first {} {}]
    dict set level $last [draw::level_count $level]
    return $level
}

# Capacitor from x, its top plate centred between the plates' tracks and
# joined on metal4 to the via at top_x; the bottom plate's track runs into
# its metal3.
proc bootsw::draw_cap {name plates x top_x top_y bottom_y} {
    lassign [dict get $plates bbox] bx1
    lassign [dict get $plates top] -> py1 -> py2
    set ox [expr {$x - $bx1}]
    set oy [expr {($top_y + $bottom_y) / 2 - ($py1 + $py2) / 2}]
    lassign [dict get [draw::shifted $plates $ox $oy] top] px1 py1 -> py2
    set half [expr {$draw::riser / 2}]
    if {$top_y + $half > $py2 || $bottom_y - $half < $py1} {
        fail "$name is too small to meet its plates' tracks"
    }
    draw::frame 1 1 0 0
    draw::device_place $name $ox $oy
    draw::rect metal4 [expr {$top_x - $half}] [expr {$top_y - $half}] \
        [expr {$px1 + $draw::riser}] [expr {$top_y + $half}]
}

proc bootsw::draw_jumpers {jumpers from to} {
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

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc bootsw::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "the environment variable $name is not set"
    }
    return $::env($name)
}

# Net label on its track, or on the switch's bus
proc bootsw::label_net {net tracks spans buses index use} {
    set half [expr {$draw::track_width / 2}]
    draw::frame 1 1 0 0
    if {[dict exists $buses $net]} {
        set rect [dict get $buses $net]
    } else {
        set rect ""
        foreach track $tracks span $spans {
            if {[dict exists $track $net]} {
                set y [dict get $track $net]
                lassign [dict get $span $net] x1 x2
                set rect [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
                break
            }
        }
        if {$rect eq ""} {
            fail "net $net has no wire to label"
        }
    }
    if {$index > 0} {
        draw::pin $net metal3 {*}$rect $index $use
    } else {
        draw::mark $net metal3 {*}$rect
    }
}

proc bootsw::main {} {
    variable supply
    variable ground
    variable switch
    variable riser_pitch
    variable channel_gap
    variable cap_gap
    variable row_margin
    variable ring_margin
    variable ring_width

    set design [read_design [environment LEERIN_DESIGN]]
    set folder [environment LEERIN_LAYOUT]
    set cell   [dict get $design cell]
    draw::begin $cell $folder

    # bands, the upper one ending over the lower one's end
    set lower [make_band $design lower]
    set upper [make_band $design upper]
    set end   [lay lower 0]
    lay upper [expr {$end - [lay upper 0]}]
    set lower [to_channel $lower]
    set upper [to_channel $upper]
    set lower_extent [band_extent $lower]
    set upper_extent [band_extent $upper]

    # capacitor
    set cap      [lindex [members $design caps] 0]
    set cap_name [dict get $cap name]
    lassign [nets_of $cap] top bottom
    set plates [draw::device_make $cap_name [dict get $cap model] \
                    [list w [dict get $cap w] l [dict get $cap l]]]

    # pins
    set lower_pins [band_pins $lower $ground]
    set upper_pins [band_pins $upper $supply]
    set lower_nets [lsort -unique [lmap pin $lower_pins {lindex $pin 0}]]
    set upper_nets [lsort -unique [lmap pin $upper_pins {lindex $pin 0}]]
    if {$ground in $upper_nets} {
        fail "$ground reaches the upper band's channel, where no track meets its rail"
    }
    if {$top ni $upper_nets || $top in $lower_nets} {
        fail "the top plate's net $top must reach the p-type band alone"
    }
    if {$bottom ni $lower_nets || $bottom in $upper_nets} {
        fail "the bottom plate's net $bottom must reach the n-type band alone"
    }
    set input [lindex [nets_of [device $design $switch]] 2]
    set output [lindex [nets_of [device $design $switch]] 0]
    if {$output in [concat $lower_nets $upper_nets]} {
        fail "$switch: its drain $output reaches another device, which this layout\
              leaves on the switch"
    }

    # jumpers, and the supply's strap left of the bands
    set jumpers [jumpers $lower_pins $upper_pins]
    lassign [span_of [concat $lower $upper]] left right
    set xs [lmap pin [concat $lower_pins $upper_pins] {lindex $pin 1}]
    set left  [tcl::mathfunc::min $left {*}$xs]
    set strap ""
    set straps {}
    if {$supply in $lower_nets} {
        set strap  [expr {$left - $riser_pitch}]
        set straps [list [list $supply $strap]]
    }

    # track levels, the switch's source nearest its band and the plates'
    # nets nearest each other
    set lower_spans [draw::spans [concat $lower_pins $jumpers $straps]]
    set upper_spans [draw::spans [concat $upper_pins $jumpers]]
    set ends [lmap span [concat [dict values $lower_spans] [dict values $upper_spans]] {
        lindex $span 1
    }]
    set right    [tcl::mathfunc::max $right {*}$ends]
    set top_x    [expr {$right + $riser_pitch}]
    set cap_x    [expr {$top_x + $cap_gap}]
    set lower_level [levels $lower_spans [list $input] $bottom]
    set upper_level [levels $upper_spans {} $top]
    set lower_spans [draw::spans [concat $lower_pins $jumpers $straps \
                                      [list [list $bottom [expr {$cap_x + $draw::track_end}]]]]]
    set upper_spans [draw::spans [concat $upper_pins $jumpers [list [list $top $top_x]]]]

    # heights, the lower band on the origin
    set lower_edge   [dict get $lower_extent edge]
    set upper_edge   [expr {$lower_edge + 2 * $draw::track_first + $channel_gap
                            + ([draw::level_count $lower_level] - 1) * $draw::track_pitch
                            + ([draw::level_count $upper_level] - 1) * $draw::track_pitch}]
    set upper_origin [expr {$upper_edge + [dict get $upper_extent edge]}]
    set lower_tracks [draw::track_ys $lower_level $lower_edge 1]
    set upper_tracks [draw::track_ys $upper_level $upper_edge -1]

    # bands
    set buses [draw_band $lower $lower_extent $ground 0 1 $lower_tracks]
    draw_band $upper $upper_extent $supply $upper_origin -1 $upper_tracks

    # channels and jumpers
    set rail_y [expr {$upper_origin - [dict get $upper_extent rail_y]}]
    draw::channel [concat [risers $lower_pins metal2 $lower_edge] [risers $jumpers jumper 0] \
                       [risers $straps metal2 $rail_y]] \
        $lower_spans $lower_tracks
    draw::channel [concat [risers $upper_pins metal2 $upper_edge] [risers $jumpers jumper 0] \
                       [list [list $top jumper $top_x 0]]] \
        $upper_spans $upper_tracks
    draw_jumpers $jumpers $lower_tracks $upper_tracks

    # capacitor
    draw_cap $cap_name $plates $cap_x $top_x [dict get $upper_tracks $top] \
        [dict get $lower_tracks $bottom]

    # p-type rail, joined to the strap
    lassign [span_of $upper] ux1 ux2
    set ux1 [expr {$ux1 - $row_margin}]
    set ux2 [expr {$ux2 + $row_margin}]
    if {$strap ne ""} {
        set ux1 [expr {min($ux1, $strap - $riser_pitch / 2)}]
        draw::frame 1 1 0 0
        draw::via via1 $strap $rail_y
    }
    draw_wells $upper $upper_extent $upper_origin -1 $ux1 $ux2

    # guard ring and the n-type rail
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
    lassign [span_of $lower] -> lx2
    set lx2 [expr {$lx2 + $row_margin}]
    draw_rail $lower_extent 0 1 psub [expr {$rx1 + $ring_width / 2}] $lx2 [rail_taps $lower]

    # labels and ports
    set tracks [list $lower_tracks $upper_tracks]
    set spans  [list $lower_spans $upper_spans]
    set index 0
    foreach port [dict get $design ports] {
        incr index
        if {$port eq $supply} {
            draw::frame 1 -1 0 $upper_origin
            draw::pin $port metal1 $ux1 [dict get $upper_extent rail_bottom] \
                $ux2 [dict get $upper_extent rail_top] $index power
        } elseif {$port eq $ground} {
            draw::frame 1 1 0 0
            draw::pin $port metal1 [expr {$rx1 + $ring_width}] \
                [dict get $lower_extent rail_bottom] $lx2 \
                [dict get $lower_extent rail_top] $index ground
        } else {
            label_net $port $tracks $spans $buses $index signal
        }
    }
    foreach net [dict get $design labels] {
        label_net $net $tracks $spans $buses 0 signal
    }

    draw::finish $cell
}

if {[catch {bootsw::main} message options]} {
    draw::abandon
    if {[dict get $options -errorcode] eq {LEERIN LAYOUT}} {
        puts stderr "bootsw: $message"
    } else {
        puts stderr "bootsw: [dict get $options -errorinfo]"
    }
    exit 1
}
quit -noprompt
