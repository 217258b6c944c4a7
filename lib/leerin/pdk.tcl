# ============================================================================
# pdk.tcl  SKY130 devices, limits and model paths
# ============================================================================

namespace eval leerin::pdk {

    # ------------------------------------------------------------------------
    # Devices of the block (architecture section 1.4), lengths in metres
    # ------------------------------------------------------------------------
    variable devices {
        sky130_fd_pr__nfet_01v8_lvt {kind mos  polarity n  lmin 0.15e-6  lmax 20e-6  wmin 0.42e-6  wmax 100e-6}
        sky130_fd_pr__pfet_01v8_lvt {kind mos  polarity p  lmin 0.35e-6  lmax 20e-6  wmin 0.42e-6  wmax 100e-6}
        sky130_fd_pr__nfet_03v3_nvt {kind mos  polarity n  lmin 0.5e-6   lmax 0.9e-6 wmin 0.42e-6  wmax 100e-6}
        sky130_fd_pr__cap_mim_m3_1  {kind mim  polarity -  lmin 2e-6     lmax 30e-6  wmin 2e-6     wmax 30e-6}
    }

    # pfet standing off across the supply with nothing off below it
    variable standoff_lmin 1e-6

    # ------------------------------------------------------------------------
    # MIM capacitance at the kit's capacitor corners
    # ------------------------------------------------------------------------
    # Area capacitance and growth of each side, the kit's sw_cap_mim_ca and
    # sw_cap_mim_dw at corner factor 1. The ss corners take the high set, the
    # ff corners the low one, the others the nominal.
    variable mim_corners {
        nominal {area 2.00e-3  grow 0.150e-6}
        high    {area 2.23e-3  grow 0.245e-6}
        low     {area 1.78e-3  grow 0.055e-6}
    }

    # native in a sleep path: length and worst gate-source voltage
    variable sleep_native_lmin   0.7e-6
    variable sleep_native_vgsmax -0.4

    # ------------------------------------------------------------------------
    # Switch conductance at ss and -40 C, uS per um of width
    # ------------------------------------------------------------------------
    # Single devices in ngspice 45, 10 mV across the channel, body at ground
    # for the nfet and at 1.2 V for the pfet. Rows are the node voltage; the
    # nfet columns are the gate voltage, the pfet gate is at 0 V.
    variable switch_gates {1.2 1.4 1.5 1.6 1.7 1.8}
    variable switch_nfet {
        0.3 {209.8  587.6  751.9  898.1  1027   1140}
        0.4 {43.96  383.6  568.5  734.6  882.2  1012}
        0.5 {2.556  170.5  364.1  550.8  718.6  867.6}
        0.6 {0.0722 28.75  153.8  346.1  534.4  703.8}
        0.7 {0.0017 1.428  23.46  138.8  329.4  519.2}
        0.8 {1.2e-4 0.0393 1.098  19.28  125.5  313.9}
        0.9 {9.3e-5 0.0010 0.0302 0.8602 15.98  113.6}
    }
    variable switch_pfet {
        0.3 1.26e-4  0.4 0.002663  0.5 0.08569  0.6 1.134  0.7 8.402  0.8 25.68  0.9 47.52
    }
}

proc leerin::pdk::root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        return -code error "PDK_ROOT does not hold sky130A"
    }
    return $::env(PDK_ROOT)
}

proc leerin::pdk::models {} {
    return [file join [root] sky130A libs.tech combined sky130.lib.spice]
}

proc leerin::pdk::xschemrc {} {
    return [file join [root] sky130A libs.tech xschem xschemrc]
}

proc leerin::pdk::magicrc {} {
    return [file join [root] sky130A libs.tech magic sky130A.magicrc]
}

proc leerin::pdk::allowed {model} {
    variable devices
    return [dict exists $devices $model]
}

proc leerin::pdk::limit {model key} {
    variable devices
    if {![dict exists $devices $model]} {
        return -code error "device $model is not one of the block's four devices"
    }
    return [dict get $devices $model $key]
}

# Length range of one device, tightened by its place in the sleep paths.
proc leerin::pdk::length_range {model {role ""}} {
    variable standoff_lmin
    variable sleep_native_lmin
    set low  [limit $model lmin]
    set high [limit $model lmax]
    if {$role eq "standoff" && $model eq "sky130_fd_pr__pfet_01v8_lvt"} {
        set low [expr {max($low, $standoff_lmin)}]
    }
    if {$role eq "sleep" && $model eq "sky130_fd_pr__nfet_03v3_nvt"} {
        set low [expr {max($low, $sleep_native_lmin)}]
    }
    return [list $low $high]
}

# Role under which a device is held to its limits when nothing else names
# it: every native may sit in a sleep path.
proc leerin::pdk::role_of {model} {
    if {$model eq "sky130_fd_pr__nfet_03v3_nvt"} {
        return sleep
    }
    return ""
}

# Empty when the device keeps to its limits, else the broken limit in words.
proc leerin::pdk::check {model w l {role ""}} {
    if {![allowed $model]} {
        return "$model is not one of the block's four devices"
    }
    lassign [length_range $model $role] low high
    set wlow  [limit $model wmin]
    set whigh [limit $model wmax]
    set tolerance 1e-12
    if {$l < $low - $tolerance || $l > $high + $tolerance} {
        return "L [leerin::units::format $l m 5] outside [leerin::units::format $low m] to [leerin::units::format $high m]"
    }
    if {$w < $wlow - $tolerance || $w > $whigh + $tolerance} {
        return "W [leerin::units::format $w m 5] outside [leerin::units::format $wlow m] to [leerin::units::format $whigh m]"
    }
    return ""
}

# ----------------------------------------------------------------------------
# Switch conductance at ss and -40 C
# ----------------------------------------------------------------------------

# Interpolate log(g) linearly; the table's ends are its limits.
proc leerin::pdk::log_between {x xs gs} {
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] - 1e-9 || $x > [lindex $xs $last] + 1e-9} {
        return -code error -errorcode {LEERIN SIZING} "[format %.6g $x] V lies outside the C_SMALL switch table at ss and -40 C ([lindex $xs 0] to [lindex $xs $last] V)"
    }
    for {set index 0} {$index < $last} {incr index} {
        if {$x <= [lindex $xs $index+1] + 1e-9} {
            break
        }
    }
    set index [expr {min($index, $last - 1)}]
    lassign [lrange $xs $index $index+1] x1 x2
    lassign [lrange $gs $index $index+1] g1 g2
    set share [expr {($x - $x1) / ($x2 - $x1)}]
    return [expr {exp(log($g1) + $share * (log($g2) - log($g1)))}]
}

# Conductance in siemens of a minimum-length switch of width W at ss and -40 C.
proc leerin::pdk::switch_conductance {polarity width node {gate 0}} {
    variable switch_gates
    variable switch_nfet
    variable switch_pfet
    if {$polarity eq "p"} {
        set per_um [log_between $node [dict keys $switch_pfet] [dict values $switch_pfet]]
    } else {
        set rows [dict keys $switch_nfet]
        set column {}
        foreach row $rows {
            lappend column [log_between $gate $switch_gates [dict get $switch_nfet $row]]
        }
        set per_um [log_between $node $rows $column]
    }
    return [expr {$per_um * 1e-6 * $width / 1e-6}]
}

# ----------------------------------------------------------------------------
# MIM capacitance
# ----------------------------------------------------------------------------

# Area and side growth of a capacitor corner.
proc leerin::pdk::mim_corner {corner} {
    variable mim_corners
    if {![dict exists $mim_corners $corner]} {
        return -code error "no MIM corner $corner; corners are [join [dict keys $mim_corners] {, }]"
    }
    return [dict get $mim_corners $corner]
}

# A MIM at a capacitor corner as the kit models it: each side grows.
proc leerin::pdk::mim {width length corner} {
    set kit [mim_corner $corner]
    dict with kit {}
    return [expr {$area * ($width + $grow) * ($length + $grow)}]
}

# Length of a MIM of a given width for a capacitance at the nominal corner,
# 2 um or more on the 0.05 um grid.
proc leerin::pdk::mim_length {capacitance width} {
    set kit [mim_corner nominal]
    dict with kit {}
    return [expr {max(2e-6, ceil(($capacitance / $area / ($width + $grow) - $grow) / 0.05e-6 - 1e-6) * 0.05e-6)}]
}
