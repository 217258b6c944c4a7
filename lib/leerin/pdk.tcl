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

    # native in a sleep path: length and worst gate-source voltage
    variable sleep_native_lmin   0.7e-6
    variable sleep_native_vgsmax -0.4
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
        return "L [leerin::units::format $l m] outside [leerin::units::format $low m] to [leerin::units::format $high m]"
    }
    if {$w < $wlow - $tolerance || $w > $whigh + $tolerance} {
        return "W [leerin::units::format $w m] outside [leerin::units::format $wlow m] to [leerin::units::format $whigh m]"
    }
    return ""
}
