# ============================================================================
# bootsw.tcl  Bootstrapped input switch layout from a device list
# ============================================================================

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

    # distances, 5 nm units
    variable gap         100    ;# between device cores in a row
    variable row_margin  60     ;# rail beyond its row ends
    variable bus_space   60     ;# switch source bus to drain bus, 0.3 um
    variable cap_gap     300    ;# top plate's via to the capacitor, 1.5 um
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

proc bootsw::read_design {path} {
    variable models
    variable supply
    variable ground
    variable switch
    set design [draw::read_design $path $models [list $supply $ground]]
    set caps [llength [members $design caps]]
    if {$caps != 1} {
        draw::fail "$path: $caps capacitors, where this layout draws one"
    }
    set names [lmap device [dict get $design devices] {dict get $device name}]
    if {$switch ni $names || [draw::band_of [device $design $switch]] ne "lower"} {
        draw::fail "$path: no n-type transistor $switch"
    }
    return $design
}

proc bootsw::device {design name} {
    foreach device [dict get $design devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    draw::fail "no device $name"
}

proc bootsw::members {design band} {
    return [lmap device [dict get $design devices] {
        if {[draw::band_of $device] ne $band} continue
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

# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

# Transistor slot, the switch's marked for its own wiring
proc bootsw::make_device {device} {
    variable models
    variable switch
    set name  [dict get $device name]
    set model [dict get $device model]
    set role  [expr {$name eq $switch ? "switch" : "device"}]
    return [draw::make_mos $name $model [draw::mos_parameters $device [dict get $device nf]] \
                $role [dict get $models $model row] [draw::nets_of $device] \
                [draw::well_of $model [dict get $device b]]]
}

# Transistor slots of a band, each island led by its tap
proc bootsw::make_band {design band} {
    variable supply
    variable lower
    variable upper
    set devices [draw::gather [in_order [members $design $band] [set $band]]]
    if {[llength $devices] == 0} {
        draw::fail "the $band band has no transistor"
    }
    set slots [lmap device $devices {make_device $device}]
    return [draw::with_taps $slots $supply]
}

# Lift the transistors to the channel side of the band, which leaves the
# long wires to the rail and keeps the signal wires short. Keep the island
# taps a margin short of the highest core, where their n-well ends.
proc bootsw::to_channel {slots} {
    set high [tcl::mathfunc::max {*}[lmap slot $slots {lindex [dict get $slot core] 3}]]
    return [lmap slot $slots {
        set top [expr {[dict get $slot role] eq "tap" ? $high - $draw::well_margin : $high}]
        draw::raised $slot [expr {$top - [lindex [dict get $slot core] 3]}]
    }]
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

# P-type rail from x1 to x2 with its n-wells: the supply's over the rail,
# tapped there, and each island's over its own devices alone, which keeps
# its well's capacitance low
proc bootsw::draw_wells {slots extent origin flip x1 x2} {
    variable supply
    set runs [draw::supply_rail $slots $extent $origin $flip $x1 $x2 $supply]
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
        draw::rect nwell [expr {$a - $draw::well_margin}] [expr {$bottom - $draw::well_margin}] \
            [expr {$b + $draw::well_margin}] [dict get $extent edge]
    }
}

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

# Jumpers {net x} for nets in both halves, each nearest the middle of its
# two reaches on the riser grid
proc bootsw::jumpers {lower upper} {
    set taken {}
    set placed {}
    foreach net [lsort -unique [lmap pin $upper {lindex $pin 0}]] {
        if {[lsearch -exact -index 0 $lower $net] < 0} {
            continue
        }
        lassign [draw::reach $lower $net] a1 a2
        lassign [draw::reach $upper $net] b1 b2
        set middle [expr {(max($a1, $b1) + min($a2, $b2)) / 2 / $draw::riser_pitch}]
        for {set step 0} {1} {incr step} {
            set found ""
            foreach sign {1 -1} {
                set x [expr {($middle + $sign * $step) * $draw::riser_pitch}]
                if {[draw::free_at $x $taken]} {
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
        draw::fail "$name is too small to meet its plates' tracks"
    }
    draw::frame 1 1 0 0
    draw::device_place $name $ox $oy
    draw::rect metal4 [expr {$top_x - $half}] [expr {$top_y - $half}] \
        [expr {$px1 + $draw::riser}] [expr {$top_y + $half}]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

# Net's wire to label: the switch's bus or its track
proc bootsw::wire_of {net tracks spans buses} {
    if {[dict exists $buses $net]} {
        return [dict get $buses $net]
    }
    return [draw::track_rect $net $tracks $spans]
}

proc bootsw::main {} {
    variable supply
    variable ground
    variable switch
    variable gap
    variable cap_gap
    variable row_margin

    set design [read_design [draw::environment LEERIN_DESIGN]]
    set folder [draw::environment LEERIN_LAYOUT]
    set cell   [dict get $design cell]
    draw::begin $cell $folder

    # bands, the upper one ending over the lower one's end
    set lower [make_band $design lower]
    set upper [make_band $design upper]
    set end   [draw::lay lower 0 $gap]
    draw::lay upper [expr {$end - [draw::width_of $upper $gap]}] $gap
    set lower [to_channel $lower]
    set upper [to_channel $upper]
    set lower_extent [draw::band_extent $lower]
    set upper_extent [draw::band_extent $upper]

    # capacitor
    set cap      [lindex [members $design caps] 0]
    set cap_name [dict get $cap name]
    lassign [draw::nets_of $cap] top bottom
    set plates [draw::device_make $cap_name [dict get $cap model] \
                    [list w [dict get $cap w] l [dict get $cap l]]]

    # pins
    set lower_pins [band_pins $lower $ground]
    set upper_pins [band_pins $upper $supply]
    set lower_nets [lsort -unique [lmap pin $lower_pins {lindex $pin 0}]]
    set upper_nets [lsort -unique [lmap pin $upper_pins {lindex $pin 0}]]
    if {$ground in $upper_nets} {
        draw::fail "$ground reaches the upper band's channel, where no track meets its rail"
    }
    if {$top ni $upper_nets || $top in $lower_nets} {
        draw::fail "the top plate's net $top must reach the p-type band alone"
    }
    if {$bottom ni $lower_nets || $bottom in $upper_nets} {
        draw::fail "the bottom plate's net $bottom must reach the n-type band alone"
    }
    set input [lindex [draw::nets_of [device $design $switch]] 2]
    set output [lindex [draw::nets_of [device $design $switch]] 0]
    if {$output in [concat $lower_nets $upper_nets]} {
        draw::fail "$switch: its drain $output reaches another device, which this layout\
              leaves on the switch"
    }

    # jumpers, and the supply's strap left of the bands
    set jumpers [jumpers $lower_pins $upper_pins]
    lassign [draw::span_of [concat $lower $upper]] left right
    set xs [lmap pin [concat $lower_pins $upper_pins] {lindex $pin 1}]
    set left  [tcl::mathfunc::min $left {*}$xs]
    set strap ""
    set straps {}
    if {$supply in $lower_nets} {
        set strap  [expr {$left - $draw::riser_pitch}]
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
    set top_x    [expr {$right + $draw::riser_pitch}]
    set cap_x    [expr {$top_x + $cap_gap}]
    set lower_level [levels $lower_spans [list $input] $bottom]
    set upper_level [levels $upper_spans {} $top]
    set lower_spans [draw::spans [concat $lower_pins $jumpers $straps \
                                      [list [list $bottom [expr {$cap_x + $draw::track_end}]]]]]
    set upper_spans [draw::spans [concat $upper_pins $jumpers [list [list $top $top_x]]]]

    # heights, the lower band on the origin
    set lower_edge   [dict get $lower_extent edge]
    set upper_edge   [expr {$lower_edge + [draw::channel_depth $lower_level $upper_level]}]
    set upper_origin [expr {$upper_edge + [dict get $upper_extent edge]}]
    set lower_tracks [draw::track_ys $lower_level $lower_edge 1]
    set upper_tracks [draw::track_ys $upper_level $upper_edge -1]

    # bands
    set buses [draw_band $lower $lower_extent $ground 0 1 $lower_tracks]
    draw_band $upper $upper_extent $supply $upper_origin -1 $upper_tracks

    # channels and jumpers
    set rail_y [expr {$upper_origin - [dict get $upper_extent rail_y]}]
    draw::channel [concat [draw::risers $lower_pins metal2 $lower_edge] \
                       [draw::risers $jumpers jumper 0] [draw::risers $straps metal2 $rail_y]] \
        $lower_spans $lower_tracks
    draw::channel [concat [draw::risers $upper_pins metal2 $upper_edge] \
                       [draw::risers $jumpers jumper 0] [list [list $top jumper $top_x 0]]] \
        $upper_spans $upper_tracks
    draw::jumpers $jumpers $lower_tracks $upper_tracks

    # capacitor
    draw_cap $cap_name $plates $cap_x $top_x [dict get $upper_tracks $top] \
        [dict get $lower_tracks $bottom]

    # p-type rail, joined to the strap
    lassign [draw::span_of $upper] ux1 ux2
    set ux1 [expr {$ux1 - $row_margin}]
    set ux2 [expr {$ux2 + $row_margin}]
    if {$strap ne ""} {
        set ux1 [expr {min($ux1, $strap - $draw::riser_pitch / 2)}]
        draw::frame 1 1 0 0
        draw::via via1 $strap $rail_y
    }
    draw_wells $upper $upper_extent $upper_origin -1 $ux1 $ux2

    # guard ring and the n-type rail
    set rx1 [lindex [draw::guard_ring] 0]
    lassign [draw::span_of $lower] -> lx2
    set lx2 [expr {$lx2 + $row_margin}]
    draw::rail $lower_extent 0 1 psub [expr {$rx1 + $draw::ring_width / 2}] $lx2 \
        [draw::rail_taps [list $lower]]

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
            draw::pin $port metal1 [expr {$rx1 + $draw::ring_width}] \
                [dict get $lower_extent rail_bottom] $lx2 \
                [dict get $lower_extent rail_top] $index ground
        } else {
            draw::label_net $port [wire_of $port $tracks $spans $buses] $index
        }
    }
    foreach net [dict get $design labels] {
        draw::label_net $net [wire_of $net $tracks $spans $buses] 0
    }

    draw::finish $cell
}

draw::run bootsw bootsw::main
quit -noprompt
