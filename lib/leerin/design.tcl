# ============================================================================
# design.tcl  Design folder: design.json, report and atomic writes
# ============================================================================

namespace eval leerin::design {
    variable version 0.1
}

# ----------------------------------------------------------------------------
# JSON
# ----------------------------------------------------------------------------

proc leerin::design::scalar {value} {
    if {[string is double -strict $value] && ![string match -nocase *n* $value]} {
        return [format %.6g $value]
    }
    return [json::write string $value]
}

proc leerin::design::object {dictionary} {
    set pairs {}
    dict for {key value} $dictionary {
        lappend pairs $key [scalar $value]
    }
    return [json::write object {*}$pairs]
}

proc leerin::design::encode {design} {
    set pairs {}
    foreach key {kind version stage} {
        lappend pairs $key [scalar [dict get $design $key]]
    }
    foreach key {options sizes bias derived predictions tools} {
        lappend pairs $key [object [dict get $design $key]]
    }
    set devices {}
    foreach device [dict get $design devices] {
        lappend devices [object $device]
    }
    lappend pairs devices [json::write array {*}$devices]
    foreach key {ports labels} {
        set items {}
        foreach item [dict get $design $key] {
            lappend items [json::write string $item]
        }
        lappend pairs $key [json::write array {*}$items]
    }
    json::write indented 1
    return [json::write object {*}$pairs]
}

# ----------------------------------------------------------------------------
# Folder kind
# ----------------------------------------------------------------------------

proc leerin::design::kind_of {folder} {
    set file [file join $folder design.json]
    if {![file exists $file]} {
        return ""
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} data] || ![dict exists $data kind]} {
        return "unreadable"
    }
    return [dict get $data kind]
}

# A folder may take a new design if it is new, empty or of the same kind.
proc leerin::design::claim {folder kind option} {
    if {![file exists $folder]} {
        return
    }
    if {![file isdirectory $folder]} {
        leerin::cli::fail "$option $folder is a file; allowed: a new folder or a $kind design folder"
    }
    set found [kind_of $folder]
    if {$found eq $kind} {
        return
    }
    if {$found eq "unreadable"} {
        leerin::cli::fail "$option $folder holds an unreadable design.json; allowed: a new folder or a $kind design folder"
    }
    if {$found ne ""} {
        leerin::cli::fail "$option $folder holds a $found design; allowed: a new folder or a $kind design folder"
    }
    if {[llength [glob -nocomplain -directory $folder *]] > 0} {
        leerin::cli::fail "$option $folder holds files of no leerin design; allowed: a new folder or a $kind design folder"
    }
}

proc leerin::design::load {folder kind command} {
    if {![file isdirectory $folder]} {
        leerin::cli::fail "$command: $folder is not a folder; allowed: a folder written by leerin size $kind"
    }
    set found [kind_of $folder]
    if {$found ne $kind} {
        set what [expr {$found eq "" ? "no design.json" : ($found eq "unreadable" ? "an unreadable design.json" : "a $found design")}]
        leerin::cli::fail "$command: $folder holds $what; allowed: a folder written by leerin size $kind"
    }
    set channel [open [file join $folder design.json] r]
    set data [json::json2dict [read $channel]]
    close $channel
    return $data
}

# ----------------------------------------------------------------------------
# Ringamp design
# ----------------------------------------------------------------------------

proc leerin::design::tool_versions {} {
    set versions [dict create tclsh [info patchlevel] leerin $leerin::design::version]
    if {![catch {exec xschem --version 2>@1} text] && [regexp {XSCHEM V([0-9.]+)} $text -> number]} {
        dict set versions xschem $number
    } else {
        dict set versions xschem missing
    }
    return $versions
}

proc leerin::design::ringamp {options} {
    set defaults $leerin::ringamp::choices
    foreach key {l_input l_out_n l_out_p l_resistor_n w_resistor_n} {
        if {![dict exists $options $key]} {
            dict set options $key [dict get $defaults $key]
        }
    }
    set result [leerin::ringamp::size $options]
    set devices [leerin::ringamp::devices [dict get $result sizes]]
    foreach device $devices {
        set broken [leerin::pdk::check [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device role]]
        if {$broken ne ""} {
            leerin::cli::fail "sizing gave [dict get $device name] with $broken; the options ask for a device out of its limits"
        }
    }
    return [dict create \
        kind ringamp  version $leerin::design::version  stage [dict get $options stage] \
        options $options  sizes [dict get $result sizes]  bias [dict get $result bias] \
        derived [dict get $result derived]  predictions [dict get $result predictions] \
        tools [tool_versions]  devices $devices \
        ports [leerin::ringamp::ports]  labels [leerin::ringamp::labels]]
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

proc leerin::design::put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Build the whole folder beside the target, then swap it in.
proc leerin::design::write {folder design} {
    set parent [file dirname [file normalize $folder]]
    file mkdir $parent
    set fresh [file join $parent .[file tail $folder].new[pid]]
    file delete -force $fresh
    if {[catch {
        put [file join $fresh design.json] "[encode $design]\n"
        put [file join $fresh report.md] [report $design]
        leerin::xschem::write_ringamp $fresh $design
        leerin::bench::write_wake $fresh $design
        leerin::xschem::netlist $fresh ringamp netlist/schematic/ringamp.spice
        leerin::xschem::netlist $fresh ringamp_wake netlist/bench/ringamp_wake.spice
        set problems [leerin::netlist::check_file [file join $fresh netlist schematic ringamp.spice] \
            ringamp [dict get $design ports]]
        if {[llength $problems] > 0} {
            return -code error "the ringamp netlist breaks the device rules: [join $problems {; }]"
        }
    } message options]} {
        file delete -force $fresh
        return -options $options $message
    }
    set old [file join $parent .[file tail $folder].old[pid]]
    if {[file exists $folder]} {
        file rename $folder $old
    }
    file rename $fresh $folder
    file delete -force $old
}

# ----------------------------------------------------------------------------
# Sizing report
# ----------------------------------------------------------------------------

proc leerin::design::report {design} {
    set sizes       [dict get $design sizes]
    set derived     [dict get $design derived]
    set predictions [dict get $design predictions]
    set bias        [dict get $design bias]
    set options     [dict get $design options]
    set f {leerin::units::format}
    set lines {}
    lappend lines "# Ringamp sizing report" ""
    lappend lines "Written by leerin size ringamp from the design equations of lib/leerin/equations.tcl." ""
    lappend lines "## 1. Operating point" ""
    lappend lines "The table below gives the inputs and the quantities derived from them." ""
    lappend lines "| Quantity | Value |" "|---|---|"
    lappend lines "| Stage | [dict get $design stage] |"
    lappend lines "| Cs = Cf per side | [$f [dict get $options cs] F] |"
    lappend lines "| Sample rate | [$f [dict get $options fs] Hz] |"
    lappend lines "| Supply | [$f [dict get $options vdd] V] |"
    lappend lines "| Amplify phase | [$f [dict get $derived amplify] s] |"
    lappend lines "| Feedback factor beta | [format %.3f [dict get $derived beta]] |"
    lappend lines "| Capacitance on X (Cx) | [$f [dict get $derived cx] F] |"
    lappend lines "| Effective load | [$f [dict get $derived cload] F] |"
    lappend lines "| Dead-zone resistor, native branch | [$f [dict get $derived rnative] Ohm] |"
    lappend lines "| Bias VBN, VBP | [$f [dict get $bias vbn] V], [$f [dict get $bias vbp] V] |"
    lappend lines "| B1 preset | [$f [dict get $bias b1] V] |"
    lappend lines ""
    lappend lines "## 2. Offset" ""
    lappend lines "The input stage is sized for offset first. The Pelgrom constant of an inverter trip point is fitted to the 40-seed inverter-pair runs of finding R7 (Design Review of the leerin Plan, section 1), and the table below gives the numbers used." ""
    lappend lines "| Quantity | Value |" "|---|---|"
    lappend lines "| Pelgrom constant of the trip point | [format %.2f [expr {$leerin::ringamp::pelgrom * 1e9}]] mV.um |"
    lappend lines "| Offset target, 3 sigma, input-referred | 8.5 mV |"
    lappend lines "| Gate area at node A per half | [format %.2f [expr {[dict get $derived area_a] * 1e12}]] um2 |"
    lappend lines "| Trip-point sigma per half | [format %.2f [expr {[dict get $derived sigma_x] * 1e3}]] mV |"
    lappend lines "| Predicted offset, 1 sigma, input-referred | [format %.2f [expr {[dict get $predictions offset] * 1e3}]] mV |"
    lappend lines ""
    lappend lines "The second stage and the diode loads add their own mismatch divided by the stage-1 gain. This estimate leaves them out, so the offset row is measured by its bench and not by this figure."
    lappend lines ""
    lappend lines "## 3. Predictions" ""
    lappend lines "The table below gives the first-cut predictions. They are not yet held to ngspice." ""
    lappend lines "| Prediction | Value |" "|---|---|"
    lappend lines "| Average supply current | [$f [dict get $predictions iavg] A] |"
    lappend lines "| Charge per wake | [$f [dict get $predictions charge] C] |"
    lappend lines "| Output slew rate | [format %.3f [expr {[dict get $predictions slew] * 1e-9}]] V/ns |"
    lappend lines "| Settling time to 1 mV | [$f [dict get $predictions settle] s] |"
    lappend lines "| Sampled kT/C noise, differential, input-referred | [format %.1f [expr {[dict get $predictions noise] * 1e6}]] uV rms |"
    lappend lines ""
    lappend lines "## 4. Devices" ""
    lappend lines "The table below lists every device with its use." ""
    lappend lines "| Device | Model | W | L | Fingers | Use |" "|---|---|---|---|---|---|"
    foreach device [dict get $design devices] {
        set model [string map {sky130_fd_pr__ ""} [dict get $device model]]
        set nf [expr {[dict exists $device nf] ? [dict get $device nf] : 1}]
        lappend lines "| [dict get $device name] | $model | [format %.2f [expr {[dict get $device w] * 1e6}]] | [format %.2f [expr {[dict get $device l] * 1e6}]] | $nf | [dict get $device role] |"
    }
    lappend lines ""
    lappend lines "Each device type is used for one reason. nfet_01v8_lvt serves the inverter stages, the switches and every power-down footer, because an off lvt nfet leaks about 11 pA/um at ff. pfet_01v8_lvt serves the inverter stages and switches at L of 0.35 um or more, and every pfet has an off nfet below it in sleep. nfet_03v3_nvt forms the n branch of the dead-zone resistor only. It sits in a sleep path, so its L is at least 0.7 um and its gate VBN must be held 0.4 V below its source in power-down. cap_mim_m3_1 forms C_FB and C_SMALL."
    lappend lines ""
    return [join $lines \n]
}

proc leerin::design::summary {design} {
    set predictions [dict get $design predictions]
    set f {leerin::units::format}
    puts "size ringamp: beta [format %.3f [dict get $design derived beta]],\
        current [$f [dict get $predictions iavg] A],\
        slew [format %.3f [expr {[dict get $predictions slew] * 1e-9}]] V/ns,\
        settling [$f [dict get $predictions settle] s],\
        kT/C [format %.1f [expr {[dict get $predictions noise] * 1e6}]] uV"
}
