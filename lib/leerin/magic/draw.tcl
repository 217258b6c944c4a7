# ============================================================================
# draw.tcl  Device placement and wiring procs for Magic
# ============================================================================

package require json

# Coordinates are Magic's internal units of 5 nm, in the current frame:
# global x = sx * x + ox, global y = sy * y + oy.

namespace eval draw {
    variable frame   {1 1 0 0}
    variable home    .
    variable target  .
    variable scratch ""
    variable devices [dict create]
    variable saved   {}
    variable models  {}

    # Cut as Magic draws it, with its least enclosure, and each metal's pad
    # {across along}, the along side lying on the wire.
    variable vias {
        via1 {cut 52 lower {metal1 52 64} upper {metal2 52 64}}
        via2 {cut 56 lower {metal2 56 74} upper {metal3 66 66}}
        via3 {cut 64 lower {metal3 64 76} upper {metal4 66 66}}
    }

    variable taps {
        psub {diffusion psd contact psc}
        nsub {diffusion nsd contact nsc}
    }
    variable tap_inset   24     ;# tap edge to its contacts, 0.12 um
    variable contact     34     ;# least licon, 0.17 um

    variable wire        56     ;# metal2 riser and gate column, 0.28 um
    variable column_gap  90     ;# last contact to the gate column, 0.45 um
    variable bar         66     ;# gate bar height, 0.33 um

    variable track_width 66     ;# metal3 track, 0.33 um, a via2 pad
    variable track_pitch 140    ;# 0.7 um
    variable track_first 40     ;# channel edge to the first track's centre
    variable track_end   40     ;# metal3 beyond the outermost via, 0.2 um
    variable track_least 150    ;# shortest track, 0.75 um
    variable track_space 80     ;# end to end on one level, 0.4 um
    variable riser       80     ;# metal4 riser, 0.4 um
    variable riser_pitch 160    ;# metal4 risers and jumpers
    variable channel_gap 140    ;# between two facing channels' nearest tracks

    variable thick_gap   200    ;# between 1.8 V and 3.3 V devices
    variable well_margin 60     ;# n-well beyond the p-type rail and its row
    variable well_space  254    ;# n-wells at different potentials, 1.27 um
    variable tap_width   100    ;# island tap, 0.5 um
    variable tap_length  160    ;# 0.8 um
    variable rail_gap    80     ;# lowest device core to its rail
    variable rail_height 160
    variable rail_inset  30     ;# rail edge to its tap
    variable ring_margin 200
    variable ring_width  100

    # Allow rounding half of the 1% to which LVS matches sizes.
    variable finger_error 0.005
}

proc draw::fail {message} {
    return -code error -errorcode {LEERIN LAYOUT} $message
}

# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

proc draw::require {record keys what} {
    foreach key $keys {
        if {![dict exists $record $key]} {
            fail "$what has no field '$key'"
        }
    }
}

proc draw::positive {record key what} {
    set value [dict get $record $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$what: $key = '$value' is not a positive number"
    }
}

# Device list checked against the cell's models table {model {band body
# nwell ...}}, each device holding the cell's own fields too. Keep the
# table: band_of, nets_of, gather and well_of read it.
proc draw::read_design {path table rails {fields {}}} {
    variable models $table
    variable finger_error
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
    foreach net $rails {
        if {$net ni [dict get $design ports]} {
            fail "$path: the ports do not list $net"
        }
    }

    set names {}
    foreach device [dict get $design devices] {
        require $device [concat {name model} $fields] "a device of $path"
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
        if {$own ne $body && (![dict get $models $model nwell] || $own in $rails)} {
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
proc draw::finger {device} {
    return [format %.2f [expr {double([dict get $device w]) / [dict get $device nf]}]]
}

proc draw::band_of {device} {
    variable models
    return [dict get $models [dict get $device model] band]
}

proc draw::nets_of {device} {
    if {[band_of $device] eq "caps"} {
        return [list [dict get $device c0] [dict get $device c1]]
    }
    return [list [dict get $device d] [dict get $device g] [dict get $device s]]
}

# Devices of one island side by side, at the first one's place
proc draw::gather {devices} {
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
# Frames
# ----------------------------------------------------------------------------

proc draw::frame {sx sy ox oy} {
    variable frame [list $sx $sy $ox $oy]
}

proc draw::area {x1 y1 x2 y2} {
    variable frame
    lassign $frame sx sy ox oy
    set a [expr {$sx * $x1 + $ox}]
    set b [expr {$sx * $x2 + $ox}]
    set c [expr {$sy * $y1 + $oy}]
    set d [expr {$sy * $y2 + $oy}]
    return [list [expr {min($a, $b)}] [expr {min($c, $d)}] \
                 [expr {max($a, $b)}] [expr {max($c, $d)}]]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc draw::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "the environment variable $name is not set"
    }
    return $::env($name)
}

# Build in a scratch folder beside the views, so that no instance records a
# path to a cell and a failed run leaves the earlier views alone.
proc draw::begin {cell folder} {
    variable devices [dict create]
    variable saved   {}
    variable home    [pwd]
    variable target  [file normalize $folder]
    variable scratch [file join $target .$cell.partial]
    file delete -force $scratch
    file mkdir $scratch
    cd $scratch
    units internal
    snap internal
    drc off
    cellname create $cell
    load $cell
    frame 1 1 0 0
}

proc draw::finish {cell} {
    variable home
    variable target
    variable scratch
    load $cell
    save $cell
    gds write $cell.gds
    lef write $cell.lef
    foreach view [list $cell.mag $cell.gds $cell.lef] {
        if {![file exists $view]} {
            fail "Magic wrote no $view"
        }
    }
    foreach path [glob *] {
        file rename -force $path [file join $target $path]
    }
    abandon
}

proc draw::abandon {} {
    variable home
    variable scratch
    cd $home
    if {$scratch ne ""} {
        file delete -force $scratch
    }
}

# Run a layout script's main; on failure clean up, say why and exit 1
proc draw::run {script command} {
    if {[catch {uplevel #0 $command} message options]} {
        abandon
        if {[dict get $options -errorcode] eq {LEERIN LAYOUT}} {
            puts stderr "$script: $message"
        } else {
            puts stderr "$script: [dict get $options -errorinfo]"
        }
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Paint and vias
# ----------------------------------------------------------------------------

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values {*}[area $x1 $y1 $x2 $y2]
    paint $layer
}

proc draw::centred {layer x y across along axis} {
    if {$axis eq "h"} {
        lassign [list $along $across] across along
    }
    set x1 [expr {$x - $across / 2}]
    set y1 [expr {$y - $along / 2}]
    rect $layer $x1 $y1 [expr {$x1 + $across}] [expr {$y1 + $along}]
}

proc draw::via {name x y {axis v}} {
    variable vias
    set spec [dict get $vias $name]
    foreach side {lower upper} {
        lassign [dict get $spec $side] layer across along
        centred $layer $x $y $across $along $axis
    }
    set cut [dict get $spec cut]
    centred $name $x $y $cut $cut $axis
}

# Stop the cut short of the strip's ends by a pad's overhang, which meets the
# directional enclosure.
proc draw::via_strip {name x y1 y2} {
    variable vias
    set spec  [dict get $vias $name]
    set cut   [dict get $spec cut]
    lassign [dict get $spec lower] lower -> along
    set upper [lindex [dict get $spec upper] 0]
    set end   [expr {($along - $cut) / 2}]
    set x1    [expr {$x - $cut / 2}]
    set x2    [expr {$x1 + $cut}]
    rect $lower $x1 $y1 $x2 $y2
    rect $upper $x1 $y1 $x2 $y2
    rect $name $x1 [expr {$y1 + $end}] $x2 [expr {$y2 - $end}]
}

# ----------------------------------------------------------------------------
# Taps and rings
# ----------------------------------------------------------------------------

# Tap strip up to metal1
proc draw::tap {kind x1 y1 x2 y2} {
    variable taps
    variable tap_inset
    variable contact
    if {![dict exists $taps $kind]} {
        fail "unknown tap kind $kind"
    }
    set least [expr {$contact + 2 * $tap_inset}]
    if {$x2 - $x1 < $least || $y2 - $y1 < $least} {
        fail "tap $x1 $y1 $x2 $y2 is too small for a contact"
    }
    rect [dict get $taps $kind diffusion] $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set inner [list [expr {$x1 + $tap_inset}] [expr {$y1 + $tap_inset}] \
                    [expr {$x2 - $tap_inset}] [expr {$y2 - $tap_inset}]]
    rect [dict get $taps $kind contact] {*}$inner
    rect mcon {*}$inner
}

# N-tap with its metal2 pin up to the channel edge
proc draw::tap_riser {x1 y1 x2 y2 top} {
    variable wire
    variable vias
    tap nsub $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {$y2 - [lindex [dict get $vias via1 lower] 2] / 2}]
    set half [expr {$wire / 2}]
    via via1 $x $y
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $top
}

# Via stack from metal4 down to metal1
proc draw::stack {x y} {
    variable track_width
    variable track_least
    # Widen the metal3 pads to a track: together they fall short of met3.6.
    centred metal3 $x $y $track_width $track_least h
    foreach name {via3 via2 via1} {
        via $name $x $y h
    }
}

# Closed tap ring
proc draw::ring {kind x1 y1 x2 y2 width} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# Guard ring round all drawn so far; returns its outer edge
proc draw::guard_ring {} {
    variable ring_margin
    variable ring_width
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set outset [expr {$ring_margin + $ring_width}]
    set x1 [expr {$x1 - $outset}]
    set y1 [expr {$y1 - $outset}]
    set x2 [expr {$x2 + $outset}]
    set y2 [expr {$y2 + $outset}]
    frame 1 1 0 0
    ring psub $x1 $y1 $x2 $y2 $ring_width
    return [list $x1 $y1 $x2 $y2]
}

# ----------------------------------------------------------------------------
# Labels and ports
# ----------------------------------------------------------------------------

proc draw::mark {text layer x1 y1 x2 y2} {
    box values {*}[area $x1 $y1 $x2 $y2]
    label $text c $layer
}

proc draw::pin {text layer x1 y1 x2 y2 index {use signal}} {
    mark $text $layer $x1 $y1 $x2 $y2
    port make $index
    port use $use
    port class inout
}

# Metal3 of a net's track in the first channel that holds it
proc draw::track_rect {net tracks spans} {
    variable track_width
    set half [expr {$track_width / 2}]
    foreach track $tracks span $spans {
        if {[dict exists $track $net]} {
            set y [dict get $track $net]
            lassign [dict get $span $net] x1 x2
            return [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
        }
    }
    fail "net $net has no wire to label"
}

# Net label on metal3, made a port where index is above 0
proc draw::label_net {net rect index} {
    frame 1 1 0 0
    if {$index > 0} {
        pin $net metal3 {*}$rect $index
    } else {
        mark $net metal3 {*}$rect
    }
}

# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------

# Read the scale from each file: Magic drops the magscale line where every
# coordinate of a cell is even in lambda.
proc draw::read_cell {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    lassign [tech lambda] lambda internal
    set scale [expr {$internal / $lambda}]
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> file_lambda file_units]} {
        set scale [expr {$scale * $file_lambda / $file_units}]
    }
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [lmap value [list $x1 $y1 $x2 $y2] {
                expr {$value * $scale}
            }]
        }
    }
    return $layers
}

proc draw::union {rects} {
    if {[llength $rects] == 0} {
        fail "union of no rectangles"
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc draw::touches {rect other margin} {
    lassign $rect x1 y1 x2 y2
    lassign $other a b c d
    return [expr {$a <= $x2 + $margin && $c >= $x1 - $margin &&
                  $b <= $y2 + $margin && $d >= $y1 - $margin}]
}

proc draw::layers_of {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    return $rects
}

proc draw::all_but {layers names} {
    set rects {}
    dict for {name some} $layers {
        if {$name ni $names} {
            lappend rects {*}$some
        }
    }
    return $rects
}

proc draw::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2}]
}

# Metal1 over a contact
proc draw::metal_over {layers contact} {
    set pieces [list $contact]
    foreach rect [layers_of $layers {metal1 viali}] {
        if {[touches $contact $rect 15]} {
            lappend pieces $rect
        }
    }
    return [union $pieces]
}

# Transistor geometry
proc draw::mos_geometry {layers} {
    set contacts [lsort -integer -index 0 \
                      [layers_of $layers {ndiffc pdiffc mvndiffc mvpdiffc}]]
    set gates    [layers_of $layers {polycont}]
    set channels [layers_of $layers {nmos pmos nmoslvt pmoslvt pmoshvt nnmos mvnmos mvpmos}]
    set active   [layers_of $layers {ndiff pdiff mvndiff mvpdiff}]
    if {[llength $contacts] < 2 || [llength $gates] == 0 || [llength $channels] == 0} {
        fail "the generator drew no complete transistor"
    }
    lassign [union [concat $contacts $active $channels]] -> dy1 -> dy2
    set middle [expr {($dy1 + $dy2) / 2.0}]
    set stripes {}
    foreach contact $contacts {
        lappend stripes [metal_over $layers $contact]
    }
    set above {}
    set below {}
    foreach gate [lsort -integer -index 0 $gates] {
        if {[lindex $gate 1] > $middle} {
            lappend above [metal_over $layers $gate]
        } else {
            lappend below [metal_over $layers $gate]
        }
    }
    return [dict create bbox [union [all_but $layers {checkpaint nwell}]] \
                diffusion [list $dy1 $dy2] stripes $stripes above $above below $below]
}

# Capacitor plates on metal4
proc draw::mim_geometry {layers} {
    set plate [layers_of $layers {mimcapcontact}]
    set cuts  [layers_of $layers {via3}]
    if {[llength $plate] == 0 || [llength $cuts] == 0} {
        fail "the generator drew no complete MIM capacitor"
    }
    set bottom [list [union $cuts]]
    foreach rect [layers_of $layers {metal4}] {
        if {[touches [lindex $bottom 0] $rect 0]} {
            lappend bottom $rect
        }
    }
    return [dict create bbox [union [all_but $layers {checkpaint}]] \
                top [union $plate] bottom [union $bottom]]
}

proc draw::shift_rect {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc draw::shifted {geometry x y} {
    dict for {key value} $geometry {
        switch -- $key {
            stripes - above - below {
                dict set geometry $key [lmap rect $value {shift_rect $rect $x $y}]
            }
            diffusion {
                dict set geometry $key [lmap edge $value {expr {$edge + $y}}]
            }
            column_gap {}
            default {
                dict set geometry $key [shift_rect $value $x $y]
            }
        }
    }
    return $geometry
}

# ----------------------------------------------------------------------------
# Device placement
# ----------------------------------------------------------------------------

proc draw::same {a b} {
    return [expr {abs(double($a) - double($b)) < 1e-9}]
}

# Check the sizes before gencell: the generators clamp a bad size with only
# a message.
proc draw::device_make {name model parameters} {
    variable devices
    variable saved
    if {[info commands ::sky130::${model}_defaults] eq ""} {
        fail "$name: no Magic generator for $model"
    }
    set wanted  [dict merge [::sky130::${model}_defaults] $parameters]
    set checked [::sky130::${model}_check $wanted]
    foreach key {w l nf} {
        if {[dict exists $wanted $key] &&
            ![same [dict get $wanted $key] [dict get $checked $key]]} {
            fail "$name: the generator refuses $key = [dict get $wanted $key]"
        }
    }

    # Generate each device at its own place: Magic refuses a cell on an exact
    # copy of itself.
    set place [expr {-100000 * ([dict size $devices] + 1)}]
    box values $place $place $place $place
    if {[catch {magic::gencell sky130::$model $name {*}$wanted} message]} {
        fail "$name: gencell failed: $message"
    }
    set cell [instance list celldef $name]
    if {$cell eq ""} {
        fail "$name: gencell placed no instance"
    }

    # Save each cell once: devices of the same sizes share it.
    if {$cell ni $saved} {
        writeall force $cell
        if {![file exists $cell.mag]} {
            fail "$name: Magic did not save $cell"
        }
        lappend saved $cell
    }
    set layers [read_cell $cell.mag]
    if {[string match *cap_mim* $model]} {
        set geometry [mim_geometry $layers]
    } else {
        set geometry [mos_geometry $layers]
        set count [llength [dict get $geometry stripes]]
        if {$count != [dict get $wanted nf] + 1} {
            fail "$name: $count diffusion contacts for nf = [dict get $wanted nf]"
        }
    }
    # Keep the painted extent: Magic places and selects by it, ignoring the
    # generator's FIXED_BBOX.
    dict set devices $name [union [all_but $layers {checkpaint}]]
    return $geometry
}

# Device origin to a point of the frame
proc draw::device_place {name x y} {
    variable frame
    variable devices
    lassign $frame sx sy
    lassign [dict get $devices $name] x1 y1 x2 y2
    select clear
    select cell $name
    if {$sx < 0} {
        sideways
    }
    if {$sy < 0} {
        upsidedown
    }
    lassign [select bbox] bx1 by1
    lassign [area [expr {$x + $x1}] [expr {$y + $y1}] \
                  [expr {$x + $x2}] [expr {$y + $y2}]] gx1 gy1
    set dx [expr {$gx1 - $bx1}]
    set dy [expr {$gy1 - $by1}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# ----------------------------------------------------------------------------
# Transistor wiring
# ----------------------------------------------------------------------------

# Gate column beyond the last contact, at the geometry's own gap if it has one
proc draw::gate_column {geometry} {
    variable column_gap
    set gap $column_gap
    if {[dict exists $geometry column_gap]} {
        set gap [dict get $geometry column_gap]
    }
    return [expr {[centre [lindex [dict get $geometry stripes] end]] + $gap}]
}

# Transistor with its gate wiring
proc draw::mos_core {geometry} {
    variable wire
    variable bar
    lassign [dict get $geometry bbox] x1 y1 x2 y2
    set x2 [expr {max($x2, [gate_column $geometry] + $wire / 2)}]
    foreach pad [dict get $geometry above] {
        set y2 [expr {max($y2, [lindex $pad 1] + $bar)}]
    }
    foreach pad [dict get $geometry below] {
        set y1 [expr {min($y1, [lindex $pad 3] - $bar)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Put the source at both ends of an even finger count, which leaves the
# drain fewer contacts and none beside a neighbour or the gate column.
proc draw::contact_nets {geometry drain source} {
    set stripes [dict get $geometry stripes]
    set outer [expr {[llength $stripes] % 2 ? $source : $drain}]
    set inner [expr {[llength $stripes] % 2 ? $drain : $source}]
    set nets {}
    foreach stripe $stripes {
        lappend nets [expr {[llength $nets] % 2 ? $inner : $outer}]
    }
    return $nets
}

# Channel pins {net x} of a transistor
proc draw::mos_pins {geometry nets rail} {
    lassign $nets drain gate source
    if {$gate eq $rail} {
        fail "a gate on the rail $rail is drawn only on dummies"
    }
    set pins [list [list $gate [gate_column $geometry]]]
    foreach stripe [dict get $geometry stripes] net [contact_nets $geometry $drain $source] {
        if {$net ne $rail} {
            lappend pins [list $net [centre $stripe]]
        }
    }
    return $pins
}

# Gate bars and column, with its pin up to the channel edge
proc draw::mos_gate {geometry top} {
    variable wire
    variable bar
    set half [expr {$wire / 2}]
    set gx   [gate_column $geometry]

    # gate bars and column
    set pads [dict get $geometry above]
    if {[llength $pads] == 0} {
        fail "a transistor has no gate contact on its channel side"
    }
    lassign [union $pads] x1 y1
    set bar_top [expr {$y1 + $bar}]
    rect metal1 $x1 $y1 [expr {$gx + $half}] $bar_top
    # Join the gate contacts below too: the generator alternates them between
    # the sides of fingers shorter than 0.26 um.
    set pads [dict get $geometry below]
    if {[llength $pads] > 0} {
        lassign [union $pads] x1 -> -> y2
        rect metal1 $x1 [expr {$y2 - $bar}] [expr {$gx + $half}] $y2
        rect metal1 [expr {$gx - $half}] [expr {$y2 - $bar}] [expr {$gx + $half}] $bar_top
    }

    # gate pin
    set gate_y [expr {$y1 + $bar / 2}]
    via via1 $gx $gate_y
    rect metal2 [expr {$gx - $half}] $gate_y [expr {$gx + $half}] $top
}

# Transistor wiring up to the channel edge and down to the rail
proc draw::mos_wire {geometry nets rail rail_y top} {
    variable wire
    variable vias
    lassign $nets drain gate source
    set half [expr {$wire / 2}]
    mos_gate $geometry $top

    # Take each contact up at the end its wire leaves by, which keeps the
    # metal2 of neighbouring contacts from running side by side along W.
    set pad [lindex [dict get $vias via1 lower] 2]
    foreach stripe [dict get $geometry stripes] net [contact_nets $geometry $drain $source] {
        lassign $stripe -> sy1 -> sy2
        set x [centre $stripe]
        if {$net eq $rail} {
            via_strip via1 $x $sy1 [expr {$sy1 + $pad}]
            rect metal2 [expr {$x - $half}] $rail_y [expr {$x + $half}] [expr {$sy1 + $pad}]
            via via1 $x $rail_y
        } else {
            via_strip via1 $x [expr {$sy2 - $pad}] $sy2
            rect metal2 [expr {$x - $half}] [expr {$sy2 - $pad}] [expr {$x + $half}] $top
        }
    }
}

# Dummy tied to its rail
proc draw::mos_tie {geometry rail_y} {
    set pieces [concat [dict get $geometry stripes] [dict get $geometry above] \
                    [dict get $geometry below]]
    lassign [union $pieces] x1 -> x2 y2
    rect metal1 $x1 $rail_y $x2 $y2
}

# ----------------------------------------------------------------------------
# Slots
# ----------------------------------------------------------------------------

# A slot is a device's place in a band, its core at x in the frame that
# turn and side give.

# Generator parameters of nf fingers as wide as the device's
proc draw::mos_parameters {device nf} {
    return [list w [finger $device] l [dict get $device l] nf $nf guard 0 topc 1 botc 0]
}

# N-well of a transistor, named by its body
proc draw::well_of {model body} {
    variable models
    if {[dict get $models $model nwell]} {
        return $body
    }
    return ""
}

# Transistor slot on its diffusion bottom, its gate column at gap if given
proc draw::make_mos {name model parameters role row nets well {gap ""}} {
    set geometry [device_make $name $model $parameters]
    set lift [expr {-[lindex [dict get $geometry diffusion] 0]}]
    set geometry [shifted $geometry 0 $lift]
    if {$gap ne ""} {
        dict set geometry column_gap $gap
    }
    if {$role eq "dummy"} {
        set core [dict get $geometry bbox]
    } else {
        set core [mos_core $geometry]
    }
    return [dict create name $name role $role row $row nets $nets well $well \
                lift $lift geometry $geometry core $core x 0 turn 1 side 1]
}

# N-tap of an island, wired as a pin of its body net
proc draw::make_tap {net row} {
    variable tap_width
    variable tap_length
    set core [list 0 0 $tap_width $tap_length]
    return [dict create name TAP_$net role tap row $row nets [list $net] well $net \
                lift 0 geometry [dict create bbox $core] core $core x 0 turn 1 side 1]
}

# Slots with each island led by its tap
proc draw::with_taps {slots supply} {
    set led {}
    set well ""
    foreach slot $slots {
        set next [dict get $slot well]
        if {$next ne $well && $next ni [list "" $supply]} {
            lappend led [make_tap $next [dict get $slot row]]
        }
        set well $next
        lappend led $slot
    }
    return $led
}

# Core to core, wider between n-wells apart and between oxides
proc draw::spacing {one other gap} {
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
proc draw::lay {slotsVar x gap} {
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

proc draw::width_of {slots gap} {
    return [lay slots 0 $gap]
}

# Slot moved up by rise
proc draw::raised {slot rise} {
    dict set slot geometry [shifted [dict get $slot geometry] 0 $rise]
    dict set slot core [shift_rect [dict get $slot core] 0 $rise]
    dict set slot lift [expr {[dict get $slot lift] + $rise}]
    return $slot
}

# Frame {sx ox} of a slot: global x = sx * x + ox
proc draw::frame_of {slot} {
    set side [dict get $slot side]
    return [list [expr {$side * [dict get $slot turn]}] [expr {$side * [dict get $slot x]}]]
}

proc draw::span_of {slots} {
    set edges {}
    foreach slot $slots {
        lassign [dict get $slot core] a -> b
        lassign [frame_of $slot] sx ox
        lappend edges [expr {$sx * $a + $ox}] [expr {$sx * $b + $ox}]
    }
    set edges [lsort -integer $edges]
    return [list [lindex $edges 0] [lindex $edges end]]
}

# Runs {value x1 x2} of neighbouring slots alike in a key
proc draw::runs {slots key} {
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

# Rail and channel edge of a band
proc draw::band_extent {slots} {
    variable rail_gap
    variable rail_height
    variable vias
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
    set pad      [lindex [dict get $vias via1 lower] 2]
    return [dict create rail_top $rail_top \
                rail_bottom [expr {$rail_top - $rail_height}] \
                rail_y [expr {$rail_top - $pad / 2}] edge $high]
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

# Rail with taps {x1 x2} under the row
proc draw::rail {extent origin flip kind x1 x2 taps} {
    variable rail_inset
    frame 1 $flip 0 $origin
    set bottom [dict get $extent rail_bottom]
    set top    [dict get $extent rail_top]
    rect metal1 $x1 $bottom $x2 $top
    foreach tap $taps {
        lassign $tap a b
        tap $kind $a [expr {$bottom + $rail_inset}] $b [expr {$top - $rail_inset}]
    }
}

# P-type rail from x1 to x2, tapped under the supply's n-well; returns the
# band's runs of n-well
proc draw::supply_rail {slots extent origin flip x1 x2 supply} {
    set runs [runs $slots well]
    set taps [lmap run $runs {
        if {[lindex $run 0] ne $supply} continue
        lrange $run 1 2
    }]
    rail $extent $origin $flip nsub $x1 $x2 $taps
    return $runs
}

# Thin runs of n-type bands, clear of their 3.3 V devices
proc draw::rail_taps {bands} {
    variable thick_gap
    variable contact
    variable tap_inset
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
    set least [expr {$contact + 2 * $tap_inset}]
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
proc draw::merged {spans} {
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

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

# Track spans over pins {net x ...}
proc draw::spans {pins} {
    variable track_end
    variable track_least
    set reach [dict create]
    foreach pin $pins {
        lassign $pin net x
        dict lappend reach $net $x
    }
    set spans [dict create]
    dict for {net xs} $reach {
        set xs [lsort -integer $xs]
        set x1 [expr {[lindex $xs 0] - $track_end}]
        set x2 [expr {[lindex $xs end] + $track_end}]
        set short [expr {max(0, $track_least - ($x2 - $x1))}]
        set x1 [expr {$x1 - ($short + 1) / 2}]
        set x2 [expr {$x2 + ($short + 1) / 2}]
        dict set spans $net [list $x1 $x2]
    }
    return $spans
}

proc draw::overlaps {span others margin} {
    lassign $span x1 x2
    foreach other $others {
        lassign $other a b
        if {$a < $x2 + $margin && $b > $x1 - $margin} {
            return 1
        }
    }
    return 0
}

# Level order {rank reach}: nets in the first list by their place there, the
# rest after them, shorter before longer
proc draw::order_of {spans members first} {
    set starts [lmap span $spans {lindex $span 0}]
    set ends   [lmap span $spans {lindex $span 1}]
    set reach  [expr {[tcl::mathfunc::max {*}$ends] - [tcl::mathfunc::min {*}$starts]}]
    set rank   [llength $first]
    foreach net $members {
        set place [lsearch -exact $first $net]
        if {$place >= 0} {
            set rank [expr {min($rank, $place)}]
        }
    }
    return [list $rank $reach]
}

# Put a group of nets on one level where their spans fit side by side, which
# keeps mirrored nets on mirrored tracks. Leave the levels beside a lonely
# net, or beside a net parted from it, clear over its span.
proc draw::levels {spans groups first lonely parted} {
    variable track_space
    set listed [concat {*}$groups]
    foreach net [dict keys $spans] {
        if {$net ni $listed} {
            lappend groups [list $net]
        }
    }
    set entries {}
    foreach group $groups {
        set members [lmap net $group {
            if {![dict exists $spans $net]} continue
            set net
        }]
        set seen {}
        set apart 1
        foreach net $members {
            if {[overlaps [dict get $spans $net] $seen $track_space]} {
                set apart 0
            }
            lappend seen [dict get $spans $net]
        }
        if {$apart && [llength $members] > 0} {
            lappend entries [list {*}[order_of $seen $members $first] $members]
        } else {
            foreach net $members {
                lappend entries [list {*}[order_of [list [dict get $spans $net]] [list $net] \
                                              $first] [list $net]]
            }
        }
    }
    set placed {}
    set level [dict create]
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $entries]] {
        set members [lindex $entry 2]
        for {set k 0} {1} {incr k} {
            set free 1
            foreach net $members {
                if {![fits $net [dict get $spans $net] $k $placed $lonely $parted]} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
        }
        foreach net $members {
            lappend placed [list $net $k [dict get $spans $net]]
            dict set level $net $k
        }
    }
    return $level
}

# Whether a net's span is free on a level, with no foe on the levels beside
proc draw::fits {net span k placed lonely parted} {
    variable track_space
    foreach entry $placed {
        lassign $entry other j used
        if {$j == $k && [overlaps $span [list $used] $track_space]} {
            return 0
        }
        if {abs($j - $k) == 1 && [overlaps $span [list $used] 0] &&
            ($net in $lonely || $other in $lonely ||
             [list $net $other] in $parted || [list $other $net] in $parted)} {
            return 0
        }
    }
    return 1
}

proc draw::level_count {level} {
    set count 0
    foreach k [dict values $level] {
        set count [expr {max($count, $k + 1)}]
    }
    return $count
}

# Track centres beyond a channel edge
proc draw::track_ys {level edge direction} {
    variable track_first
    variable track_pitch
    set track [dict create]
    dict for {net k} $level {
        dict set track $net [expr {$edge + $direction * ($track_first + $k * $track_pitch)}]
    }
    return $track
}

# Channel tracks and risers {net layer x from}
proc draw::channel {pins spans track} {
    variable wire
    variable riser
    variable track_width
    frame 1 1 0 0
    dict for {net y} $track {
        lassign [dict get $spans $net] x1 x2
        set half [expr {$track_width / 2}]
        rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    foreach pin $pins {
        lassign $pin net layer x from
        set y [dict get $track $net]
        switch -- $layer {
            metal2 {
                set half [expr {$wire / 2}]
                rect metal2 [expr {$x - $half}] [expr {min($y, $from)}] \
                    [expr {$x + $half}] [expr {max($y, $from)}]
                via via2 $x $y v
            }
            metal4 {
                set half [expr {$riser / 2}]
                rect metal4 [expr {$x - $half}] [expr {min($y, $from)}] \
                    [expr {$x + $half}] [expr {max($y, $from)}]
                via via3 $x $y h
            }
            jumper {
                via via3 $x $y h
            }
            default {
                fail "a channel pin on $layer"
            }
        }
    }
}

# Height between two facing channels' edges
proc draw::channel_depth {lower upper} {
    variable channel_gap
    variable track_first
    variable track_pitch
    return [expr {2 * $track_first + $channel_gap
                  + ([level_count $lower] - 1) * $track_pitch
                  + ([level_count $upper] - 1) * $track_pitch}]
}

# ----------------------------------------------------------------------------
# Jumpers
# ----------------------------------------------------------------------------

proc draw::reach {pins net} {
    set xs [lsort -integer [lmap pin $pins {
        if {[lindex $pin 0] ne $net} continue
        lindex $pin 1
    }]]
    return [list [lindex $xs 0] [lindex $xs end]]
}

proc draw::free_at {x taken {room 1}} {
    variable riser_pitch
    foreach other $taken {
        if {abs($x - $other) < $room * $riser_pitch} {
            return 0
        }
    }
    return 1
}

proc draw::risers {pins layer from} {
    return [lmap pin $pins {list [lindex $pin 0] $layer [lindex $pin 1] $from}]
}

# Metal4 between two track heights
proc draw::jumpers {jumpers from to} {
    variable riser
    set half [expr {$riser / 2}]
    frame 1 1 0 0
    foreach jumper $jumpers {
        lassign $jumper net x
        set a [dict get $from $net]
        set b [dict get $to $net]
        rect metal4 [expr {$x - $half}] [expr {min($a, $b)}] \
            [expr {$x + $half}] [expr {max($a, $b)}]
    }
}
