# ============================================================================
# design.tcl  Design folder: design.json, report and atomic writes
# ============================================================================

namespace eval leerin::design {
    variable version 0.1
}

# ----------------------------------------------------------------------------
# JSON
# ----------------------------------------------------------------------------

# A finite number; Tcl also reads NaN and Inf as doubles.
proc leerin::design::numeric {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

proc leerin::design::scalar {value} {
    if {[numeric $value]} {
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

# Scalars, flat objects, the device array and string lists, in the order
# that the design holds them; a nested part is encoded alike.
proc leerin::design::encode {design} {
    set pairs {}
    dict for {key value} $design {
        switch -- $key {
            kind - version - stage { lappend pairs $key [scalar $value] }
            devices - misses {
                lappend pairs $key [json::write array {*}[lmap item $value {object $item}]]
            }
            ports - labels {
                lappend pairs $key [json::write array {*}[lmap item $value {json::write string $item}]]
            }
            bootsw { lappend pairs $key [encode $value] }
            default { lappend pairs $key [object $value] }
        }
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
    if {[catch {json::json2dict $text} data] || [catch {dict exists $data kind} found] || !$found} {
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

proc leerin::design::load {folder kinds command} {
    set allowed "a folder written by leerin size [join $kinds { or size }]"
    if {![file isdirectory $folder]} {
        leerin::cli::fail "$command: $folder is not a folder; allowed: $allowed"
    }
    set found [kind_of $folder]
    if {$found ni $kinds} {
        set what [expr {$found eq "" ? "no design.json" : ($found eq "unreadable" ? "an unreadable design.json" : "a $found design")}]
        leerin::cli::fail "$command: $folder holds $what; allowed: $allowed"
    }
    set channel [open [file join $folder design.json] r]
    set data [json::json2dict [read $channel]]
    close $channel
    return $data
}

# ----------------------------------------------------------------------------
# Ringamp design
# ----------------------------------------------------------------------------

# Asked once a run: the range search sizes many designs.
proc leerin::design::tool_versions {} {
    variable tools
    if {[info exists tools]} {
        return $tools
    }
    set tools [dict create tclsh [info patchlevel] leerin $leerin::design::version]
    if {![catch {exec xschem --version 2>@1} text] && [regexp {XSCHEM V([0-9.]+)} $text -> number]} {
        dict set tools xschem $number
    } else {
        dict set tools xschem missing
    }
    return $tools
}

proc leerin::design::ringamp {options} {
    set defaults $leerin::ringamp::choices
    foreach key {l_input l_out_n l_out_p l_resistor_n w_resistor_n} {
        if {![dict exists $options $key]} {
            dict set options $key [dict get $defaults $key]
        }
    }
    if {![dict exists $options switch]} {
        dict set options switch lvt
    }
    set result [leerin::ringamp::size $options]
    set devices [leerin::ringamp::devices [dict get $result sizes]]
    within_limits $devices

    # Both capacitors of a side sample the input through one switch.
    set switch [dict create cs [expr {2.0 * [dict get $options cs]}] \
        fin [dict get $leerin::bootsw::choices fin] switch [dict get $options switch] \
        fs [dict get $options fs] vdd [dict get $options vdd]]
    if {[catch {switch_part $switch} part info]} {
        if {[dict get $info -errorcode] ne {LEERIN SIZING}} {
            return -options $info $part
        }
        return -code error -errorcode {LEERIN SIZING} "the input switch on 2 Cs: $part"
    }
    return [dict create \
        kind ringamp  version $leerin::design::version  stage [dict get $options stage] \
        options $options  sizes [dict get $result sizes]  bias [dict get $result bias] \
        derived [dict get $result derived]  predictions [dict get $result predictions] \
        tools [tool_versions]  devices $devices \
        ports [leerin::ringamp::ports]  labels [leerin::ringamp::labels] \
        bootsw $part]
}

proc leerin::design::within_limits {devices} {
    foreach device $devices {
        set broken [leerin::pdk::check [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device role]]
        if {$broken ne ""} {
            return -code error -errorcode {LEERIN SIZING} "[dict get $device name] ([dict get $device role]) would take $broken"
        }
    }
}

# ----------------------------------------------------------------------------
# Bootstrapped switch design
# ----------------------------------------------------------------------------

# Sized once for each set of options: a range search sizes the ringamp many
# times over with the same switch.
proc leerin::design::switch_part {options} {
    variable switch_sizes
    set key [list $options $leerin::bootsw::choices $leerin::bootsw::conductance $leerin::bootsw::variants]
    if {![info exists switch_sizes] || ![dict exists $switch_sizes $key]} {
        dict set switch_sizes $key [leerin::bootsw::size $options]
    }
    set result [dict get $switch_sizes $key]
    set devices [leerin::bootsw::devices [dict get $result sizes]]
    within_limits $devices
    return [dict create \
        options $options  sizes [dict get $result sizes]  derived [dict get $result derived] \
        predictions [dict get $result predictions]  devices $devices \
        ports [leerin::bootsw::ports]  labels [leerin::bootsw::labels]]
}

proc leerin::design::bootsw {options} {
    return [dict merge [dict create kind bootsw  version $leerin::design::version] \
        [switch_part $options] [dict create tools [tool_versions]]]
}

# The switch part of a design of either kind.
proc leerin::design::switch_of {design} {
    if {[dict get $design kind] eq "bootsw"} {
        return $design
    }
    return [dict get $design bootsw]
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
        if {[dict get $design kind] eq "ringamp"} {
            set next [expr {[llength [dict get $design misses]] > 0 ? 7 : 6}]
            put [file join $fresh report.md] "[report $design]\n[switch_report [switch_of $design] $next]"
            leerin::xschem::write_cell $fresh ringamp [dict get $design ports] [dict get $design devices]
            leerin::bench::write $fresh $design
            leerin::xschem::netlist $fresh ringamp netlist/schematic/ringamp.spice
            leerin::xschem::netlist $fresh ringamp_wake netlist/bench/ringamp_wake.spice
            leerin::xschem::netlist $fresh ringamp_cycling netlist/bench/ringamp_cycling.spice
            set written [file join $fresh netlist schematic ringamp.spice]
            set problems [leerin::netlist::check_file $written ringamp [dict get $design ports]]
            if {[llength $problems] > 0} {
                return -code error "the ringamp netlist breaks the device rules: [join $problems {; }]"
            }
            set path [leerin::netlist::sleep_path_file $written ringamp {EN} {ENB}]
            if {[llength $path] > 0} {
                return -code error "the ringamp conducts from VDD to VSS in power-down through [join $path {, }]"
            }
        } else {
            put [file join $fresh report.md] [switch_report $design 1]
        }
        write_switch $fresh [switch_of $design]
        name_folder $fresh $folder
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

# A path as the project names it: relative to the project root where it
# lies inside the root, else absolute.
proc leerin::design::project_path {path} {
    set path [file normalize $path]
    set root [file split [file normalize $leerin::root]]
    set parts [file split $path]
    if {[lrange $parts 0 [llength $root]-1] eq $root && [llength $parts] > [llength $root]} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

# Point the path comments of the written netlists at the final folder, not
# at the temporary one that xschem read.
proc leerin::design::name_folder {fresh folder} {
    set final [project_path $folder]
    foreach netlist [glob -nocomplain -directory [file join $fresh netlist] */*.spice] {
        set channel [open $netlist r]
        set text [read $channel]
        close $channel
        put $netlist [string map [list "$fresh/" "$final/"] $text]
    }
}

# Schematic, symbol, benches and netlists of the switch. In sleep CK is low,
# so MOFF holds GATE low and MPULL holds GATEP high.
proc leerin::design::write_switch {folder part} {
    leerin::xschem::write_cell $folder bootsw [dict get $part ports] [dict get $part devices]
    leerin::bench::write_switch $folder $part
    leerin::xschem::netlist $folder bootsw netlist/schematic/bootsw.spice
    leerin::xschem::netlist $folder bootsw_thd netlist/bench/bootsw_thd.spice
    leerin::xschem::netlist $folder bootsw_ron netlist/bench/bootsw_ron.spice
    set written [file join $folder netlist schematic bootsw.spice]
    set problems [leerin::netlist::check_file $written bootsw [dict get $part ports]]
    if {[llength $problems] > 0} {
        return -code error "the bootsw netlist breaks the device rules: [join $problems {; }]"
    }
    set path [leerin::netlist::sleep_path_file $written bootsw {CK GATE} {CKB GATEP}]
    if {[llength $path] > 0} {
        return -code error "the bootsw conducts from VDD to VSS in sleep through [join $path {, }]"
    }
}

# ----------------------------------------------------------------------------
# Predicted misses
# ----------------------------------------------------------------------------

# Predictions of figures that the specification's table binds, against
# their limits: settling within the amplify phase at tt and at ss -40 C,
# and the average current.
proc leerin::design::misses {design} {
    set predictions [dict get $design predictions]
    set amplify [dict get $design derived amplify]
    set current [dict get $leerin::ringamp::choices current_limit]
    set misses {}
    foreach {figure prediction limit unit} [list \
            "settling to 1 mV at tt"      [dict get $predictions settle]      $amplify s \
            "settling to 1 mV at ss -40 C" [dict get $predictions settle_cold] $amplify s \
            "average supply current at tt" [dict get $predictions iavg]       $current A] {
        if {!($prediction <= $limit)} {
            lappend misses [dict create figure $figure prediction $prediction limit $limit unit $unit]
        }
    }
    return $misses
}

proc leerin::design::miss_value {miss key} {
    set value [dict get $miss $key]
    if {![string is double -strict $value] || $value == Inf} {
        return "none, the output devices carry no current"
    }
    set text [leerin::units::format $value [dict get $miss unit]]
    if {$key eq "limit" && [dict get $miss unit] eq "s"} {
        return "$text, the amplify phase"
    }
    return $text
}

proc leerin::design::miss_text {miss} {
    return "[dict get $miss figure] [miss_value $miss prediction] against [miss_value $miss limit]"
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
    lappend lines "## 3. Common-mode path" ""
    lappend lines [common_mode_text $design]
    lappend lines "## 4. Predictions" ""
    lappend lines "The table below gives the predictions at tt. The current prediction misses the factor of 1.5 within which it must hold to ngspice: at the defaults the sizing predicts 4.903 pC a wake, and the wake bench draws 2.898 pC a wake at tt on the reduced R/C netlist (Extraction of the Ringamp, section 5). The other predictions are not yet held to ngspice." ""
    lappend lines "| Prediction | Value |" "|---|---|"
    lappend lines "| Average supply current | [$f [dict get $predictions iavg] A] |"
    lappend lines "| Charge per wake, replica included | [$f [dict get $predictions charge] C] |"
    lappend lines "| Sampled kT/C noise, differential, input-referred | [format %.1f [expr {[dict get $predictions noise] * 1e6}]] uV rms |"
    lappend lines ""
    lappend lines [speed_text $derived]
    set section 5
    if {[llength [dict get $design misses]] > 0} {
        lappend lines "## $section. Predicted misses" ""
        lappend lines "The sizing's own predictions miss the figures below, which the specification's table binds. leerin size wrote this folder and exited with status 3." ""
        lappend lines "| Figure | Prediction | Limit |" "|---|---:|---:|"
        foreach miss [dict get $design misses] {
            lappend lines "| [dict get $miss figure] | [miss_value $miss prediction] | [miss_value $miss limit] |"
        }
        lappend lines ""
        incr section
    }
    lappend lines "## $section. Devices" ""
    lappend lines "The table below lists every device with its use." ""
    lappend lines {*}[device_rows [dict get $design devices]]
    lappend lines ""
    lappend lines "Each device type is used for one reason. nfet_01v8_lvt serves the inverter stages, the switches, the replica and every power-down footer, because an off lvt nfet leaks about 11 pA/um at ff. pfet_01v8_lvt serves the inverter stages, the switches and the gate drivers at L of 0.35 um or more. Every pfet has an off nfet on EN below it in sleep, except the two gate-driver pfets on ENB, which stand off their boosted line with L of 1 um. The booster pfets sit in n-wells of their own, tied to their boost node. nfet_03v3_nvt forms the n branch of the dead-zone resistor only. It sits in a sleep path, so its L is at least 0.7 um and its gate VBN must be held 0.4 V below its source in power-down. cap_mim_m3_1 forms C_FB, C_SMALL, C_HOLD and the booster and reservoir capacitors."
    lappend lines ""
    return [join $lines \n]
}

# Device table of a report: model, size and use of each device
proc leerin::design::device_rows {devices} {
    set rows [list "| Device | Model | W | L | Fingers | Use |" "|---|---|---|---|---|---|"]
    foreach device $devices {
        set model [string map {sky130_fd_pr__ ""} [dict get $device model]]
        set nf [expr {[dict exists $device nf] ? [dict get $device nf] : 1}]
        lappend rows "| [dict get $device name] | $model | [format %.2f [expr {[dict get $device w] * 1e6}]] | [format %.2f [expr {[dict get $device l] * 1e6}]] | $nf | [dict get $device role] |"
    }
    return $rows
}

# Node loads and speed at tt and at ss -40 C
proc leerin::design::speed_text {derived} {
    set fF {apply {{value} {format %.1f [expr {$value * 1e15}]}}}
    set ns {apply {{value} {format %.2f [expr {$value * 1e9}]}}}
    set lines {}
    lappend lines "The table below gives the capacitance of each inner node of one half. The device part is the gates in saturation and the drain junctions of the sizes; the wiring part is the model that the compact layout's extraction fitted." ""
    lappend lines "| Node | Device | Wiring |" "|---|---:|---:|"
    foreach {node name} {a "A, stage-1 output" stage2 "BP and BN, stage-2 outputs" output "Output, devices and wiring only"} {
        set load [dict get $derived loads $node]
        lappend lines "| $name | [{*}$fF [dict get $load device]] fF | [{*}$fF [dict get $load wiring]] fF |"
    }
    lappend lines ""
    lappend lines "The table below gives the speed of the sized ringamp from each corner's square-law fit. The output first moves before the next stage connects, [leerin::units::format [dict get $leerin::ringamp::choices kick_delay] s] into amplify, and then slews the next stage's kick back at the drive of its weaker device at mid-supply, until its error enters the linear range of the chain. The rest decays at the slowest rate of the closed loop, in which the output pole on the quiet output current meets the poles of node A on its diode loads and of BP and BN on stage 2's output conductance. A device near its threshold, as stage 2 is at ss and -40 C, counts with the overdrive of moderate inversion. The sum forecasts the settling to 1 mV of the differential output. It leaves out the dead-zone bias, which sets the quiet output current, and a ring whose size keeps it from decaying." ""
    lappend lines "| Quantity | tt, 27 C | ss, -40 C |" "|---|---:|---:|"
    set tt   [dict get $derived speed tt]
    set cold [dict get $derived speed ss_cold]
    lappend lines "| Output slew rate | [format %.3f [expr {[dict get $tt slew] * 1e-9}]] V/ns | [format %.3f [expr {[dict get $cold slew] * 1e-9}]] V/ns |"
    foreach {key name} {tslew "Slew time over the swing" delay1 "Stage-1 delay" delay2 "Stage-2 delay" trecover "Recovery from the kick" tau "Output time constant" taua "Node A time constant" taub "BP and BN time constant"} {
        lappend lines "| $name | [{*}$ns [dict get $tt $key]] ns | [{*}$ns [dict get $cold $key]] ns |"
    }
    lappend lines "| Decay time of the closed loop | [{*}$ns [expr {1.0 / [dict get $tt rate]}]] ns | [{*}$ns [expr {1.0 / [dict get $cold rate]}]] ns |"
    foreach {key name} {tlinear "Linear settling" settle "Settling time to 1 mV"} {
        lappend lines "| $name | [{*}$ns [dict get $tt $key]] ns | [{*}$ns [dict get $cold $key]] ns |"
    }
    lappend lines ""
    return [join $lines \n]
}

# Common-mode path of the sizing report
proc leerin::design::common_mode_text {design} {
    set sizes   [dict get $design sizes]
    set derived [dict get $design derived]
    set bias    [dict get $design bias]
    set choices $leerin::ringamp::choices
    set f {leerin::units::format}
    set fF {apply {{value} {format %.1f [expr {$value * 1e15}]}}}
    set mV {apply {{value} {format %.1f [expr {$value * 1e3}]}}}
    set lines {}
    lappend lines "B1 has no DC path. Once per power cycle C_SMALL samples VB1REF minus VCM in power-down and shares it with B1 and the output in amplify, so B1 minus the output common mode settles to VB1REF minus VCM. VB1REF comes from a replica of one first-stage half with its input at VCM, which an amplifier holds on the stage-2 trip point in amplify only. A switch samples it onto C_HOLD at power-down. Boosters in each half lift the nfet gates of the C_SMALL switches above VDD, and a pfet beside each nfet passes the upper levels." ""
    lappend lines "The table below gives the loop from square-law models at tt, with the switch resistances of the table that follows." ""
    lappend lines "| Quantity | Value |" "|---|---|"
    lappend lines "| B1 that centres the output, B1* | [format %.3f [dict get $derived b1star]] V |"
    lappend lines "| Lever L = -dVout,cm/dB1 | [format %.2f [dict get $derived lever]] |"
    lappend lines "| C_FB per side | [{*}$fF [dict get $derived cfb]] fF |"
    lappend lines "| C_SMALL per side | [{*}$fF [dict get $derived csmall]] fF |"
    lappend lines "| C_HOLD | [{*}$fF [dict get $derived chold]] fF |"
    lappend lines "| Gate capacitance on B1 | [{*}$fF [dict get $derived cgate]] fF |"
    lappend lines "| Share of the sample kept against C_HOLD | [format %.2f [dict get $derived hold_share]] |"
    lappend lines "| Share settled in both phases | [format %.3f [dict get $derived settled]] |"
    lappend lines "| Error left after one power cycle | [format %.3f [dict get $derived contraction]] |"
    lappend lines "| Power cycles from 50 mV off the fixed point to within 1 mV of the output | [leerin::ringamp::cycles [dict get $derived contraction] [expr {0.05 * [dict get $derived lever]}] 1e-3] |"
    lappend lines "| Charge that the switches leave on B1 per cycle | [format %.3f [expr {[dict get $derived injected] * 1e15}]] fC |"
    lappend lines "| Offset of B1 minus the output that it causes | [{*}$mV [dict get $derived offset_u]] mV |"
    lappend lines "| B1 at the fixed point, VB1REF at B1*, the benches' preset | [format %.3f [dict get $bias b1]] V |"
    lappend lines "| Output common-mode error at the fixed point | [{*}$mV [dict get $derived cm_error]] mV |"
    lappend lines ""
    lappend lines "The square law places B1* where the first stage, with X at VCM, drives node A to the stage-2 trip point. It leaves out the kick that wake-up gives node X and the dead zone of stage 2, so the benches settle B1 in warm-up cycles and the cycling bench measures the loop."
    lappend lines ""
    lappend lines "The table below lists the C_SMALL switches of one side. The resistances are at ss and -40 C from single-device ngspice runs, with B1 and VB1REF at B1*, the output anywhere in its full-scale range, and the gate line at its predicted level. The channel charge is the square law at tt, without body effect, holes counted positive. Half of it stays on its node at turn-off; the switches on CT reach B1, while the output and VCM absorb the charge of the switches on CB."
    lappend lines ""
    lappend lines "| Switch | Between | Closed in | nfet gate | W n / p (um) | R at ss, -40 C (kOhm) | Channel charge (fC) |" "|---|---|---|---|---|---|---|"
    set b1star [dict get $derived b1star]
    set vcm    [dict get $bias vcm]
    set swing  [dict get $derived swing]
    set wm     [dict get $choices w_min]
    set lsn    [dict get $choices l_switch_n]
    set lsp    [dict get $choices l_switch_p]
    set wbp    [dict get $sizes wbp]
    set high   [expr {$vcm + $swing / 2.0}]
    foreach {name between phase line wp level} [list         MSBN/MSBP "CT and B1"     amplify GATEA $wm  $b1star         MSON/MSOP "CB and OUT"    amplify GATEA $wbp $high         MSRN/MSRP "CT and VB1REF" power-down GATES $wm $b1star         MSVN/MSVP "CB and VCM"    power-down GATES $wbp $vcm] {
        set gate [dict get $derived gate_line]
        set resistance [leerin::ringamp::switch_resistance $wm $wp $level $gate]
        set charge [leerin::ringamp::channel_charge $wm $lsn $wp $lsp $level $gate]
        lappend lines "| $name | $between | $phase | $line | [format %.2f [expr {$wm * 1e6}]] / [format %.2f [expr {$wp * 1e6}]] | [format %.1f [expr {$resistance / 1e3}]] at [format %.2f $level] V | [format %.3f [expr {$charge * 1e15}]] |"
    }
    lappend lines ""
    lappend lines "The slowest pair of switches with C_SMALL gives a time constant of [format %.2f [expr {[dict get $derived tau_switch] * 1e9}]] ns at ss and -40 C, against a limit of [format %.0f [expr {[dict get $choices tau_limit] * 1e9}]] ns. Where the limit does not hold over the output range, the sizing widens the pfets on CB, whose charge does not reach B1."
    lappend lines ""
    lappend lines "In amplify C_SMALL and C_FB load each output with [{*}$fF [expr {[dict get $derived csmall] + [dict get $derived cfb]}]] fF that the effective load of section 1 leaves out, so the output stage keeps the first cut's sizes."
    lappend lines ""
    set booster [dict get $derived booster]
    set um {apply {{value} {format %.2f [expr {$value * 1e6}]}}}
    lappend lines "The table below gives the gate boosters, one pair in each half beside its switches. A booster capacitor on EN (or ENB) lifts a boost node precharged to VDD, and a pfet driver in that node's own n-well passes it to the gate line. The driver on ENB stands off its line in sleep with L of 1 um, and it shares too slowly to follow the 0.1 ns edge. At the end of the edge the boost node has risen alone, held back only by the driver's gate on the clock that falls, while the line dips below ground through the pull-down's gate and its wiring to that clock. A wider driver lowers the peak and the level alike by its channel charge, so the drivers keep [{*}$um [dict get $choices w_driver_p]] um. A reservoir capacitor from the boost node to VSS holds the peak instead. The booster capacitor sets the level with wiring at the kit's nominal MIM, and the reservoir keeps the peak plus the dip within the [format %.1f [dict get $choices oxide_rating]] V rating less [format %.0f [expr {[dict get $choices boost_margin] * 1e3}]] mV at the high MIM corner, where the area density is 11.5 % higher and each side grows by [format %.0f [expr {[dict get [leerin::pdk::mim_corner high] grow] * 1e9}]] nm instead of [format %.0f [expr {[dict get [leerin::pdk::mim_corner nominal] grow] * 1e9}]] nm. The device allowances are fitted to the schematic at tt, and the wiring allowances are the wiring model that the C-only extraction of the compact layout fitted."
    lappend lines ""
    lappend lines "| Quantity | Value |" "|---|---|"
    lappend lines "| Booster capacitor, each line, nominal MIM | [{*}$fF [dict get $booster cboost]] fF, [{*}$um [dict get $booster sideboost]] um square |"
    lappend lines "| Reservoir capacitor, each boost node, nominal MIM | [{*}$fF [dict get $booster creservoir]] fF, [{*}$um [dict get $booster sideboost]] by [{*}$um [dict get $booster lreservoir]] um |"
    lappend lines "| Devices on the boost node besides the driver's gate | [{*}$fF [dict get $choices boost_parasite]] fF |"
    lappend lines "| Wiring on the boost node | [{*}$fF [dict get $leerin::ringamp::wiring boost]] fF |"
    lappend lines "| Driver's gate-source capacitance in saturation, on the falling clock during the edge | [{*}$fF [dict get $booster coupling]] fF |"
    lappend lines "| Driver's channel once on, its gate at ground | [{*}$fF [dict get $booster channel]] fF |"
    lappend lines "| Devices on each gate line, besides the two switch gates | [{*}$fF [dict get $choices gate_parasite]] fF |"
    lappend lines "| Wiring on each gate line | [{*}$fF [dict get $leerin::ringamp::wiring gate]] fF |"
    lappend lines "| Wiring from each line to the clock that falls as it boosts, less that to the rising one | [format %.2f [expr {[dict get $leerin::ringamp::wiring clock] * 1e15}]] fF |"
    lappend lines "| GATEA in amplify and GATES in power-down, with wiring | [format %.3f [dict get $derived gate_line]] V |"
    lappend lines "| The same at the high MIM corner | [format %.3f [dict get $booster level_high]] V |"
    lappend lines "| The same on the schematic, without wiring | [format %.3f [dict get $derived gate_bare]] V |"
    lappend lines "| Boost node at the end of the boosting edge, with wiring | [format %.3f [dict get $booster peak]] V |"
    lappend lines "| Dip of the line below ground during the edge | [{*}$mV [dict get $booster dip]] mV |"
    lappend lines "| Line's highest, its level at the high MIM corner plus the kick of the clock at the end of its phase | [format %.3f [dict get $booster line_high]] V |"
    lappend lines "| Largest voltage on a boosted device, peak plus dip, at the high MIM corner | [format %.3f [dict get $booster stress_high]] V against [format %.2f [dict get $booster limit]] V |"
    lappend lines "| The same on the schematic, without wiring | [format %.3f [dict get $booster bare_high]] V |"
    lappend lines "| Precharge time constant at ss and -40 C | [format %.2f [expr {[dict get $booster restore] * 1e9}]] ns |"
    lappend lines "| Boost node short of VDD after the shorter phase | [{*}$mV [dict get $booster residual]] mV |"
    lappend lines ""
    lappend lines "The schematic has no wiring on the line, so the pull-down's gate alone pulls it further below ground, and its largest voltage is the model's figure for it; the sizing holds the limit with the wiring of the layout. The pull-downs take L of [{*}$um [dict get $choices l_driver_n]] um, so their gate ties the line to the falling clock with under a third of its share at L 0.5 um. The precharge pfets take L of [{*}$um [dict get $choices l_precharge]] um, half the gate on the line of L 1 um, and restore the larger boost node within the phase. Neither needs L of 1 um for the sleep rule: every sleep path through them passes an off nfet on EN or the driver on ENB."
    lappend lines ""
    lappend lines "The table below gives the replica. It runs from wake-up to power-down, so its current enters the charge per wake."
    lappend lines ""
    lappend lines "| Quantity | Value |" "|---|---|"
    lappend lines "| Scale against one first-stage half | [format %.2f [dict get $choices replica_scale]] |"
    lappend lines "| Footer against its scaled share of MT | [format %.2f [dict get $choices replica_footer]] |"
    lappend lines "| Trip reference, pfet against half of M2P | [format %.2f [dict get $choices trip_pfet]] |"
    lappend lines "| Stage-2 trip point, square law at tt | [format %.3f [dict get $derived trip2]] V |"
    lappend lines "| Replica current in amplify | [$f [dict get $derived irep] A] |"
    lappend lines ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Switch report
# ----------------------------------------------------------------------------

proc leerin::design::switch_report {part first} {
    set options     [dict get $part options]
    set sizes       [dict get $part sizes]
    set derived     [dict get $part derived]
    set predictions [dict get $part predictions]
    set choices     $leerin::bootsw::choices
    set variant     [dict get $options switch]
    set f  {leerin::units::format}
    set fF {apply {{value} {format %.1f [expr {$value * 1e15}]}}}
    set um {apply {{value} {format %.2f [expr {$value * 1e6}]}}}
    set section $first
    set lines {}
    if {$first == 1} {
        lappend lines "# Bootstrapped switch sizing report" ""
        lappend lines "Written by leerin size bootsw from the design equations of lib/leerin/bootsw.tcl." ""
    }

    lappend lines "## $section. Bootstrapped input switch" ""
    lappend lines "The table below gives the inputs and the boost. The capacitor is the largest MIM square on the 50 nm grid that keeps the gate at or below [dict get $choices gate_limit] V, the rating of the 01v8 devices, at the top of the input range at every tabled corner, each with its own gate charge and the kit's MIM capacitance at its capacitor corner, high at ss. An allowance for the fringe between TOP and BOTTOM beside the MIM, [format %.2f [expr {$leerin::bootsw::side_fringe * 1e9}]] fF per um of perimeter as the R/C extraction gave it, adds to the boost. The gate charge is fitted to single devices; the oxide capacitance would overstate it by about 1.7 times. The devices on GATE besides the switch gates are fitted to the schematic at tt and left out of the gate limit, so that the limit errs high." ""
    lappend lines "| Quantity | Value |" "|---|---|"
    lappend lines "| Switch device | $variant, [string map {sky130_fd_pr__ ""} [dict get $sizes model_switch]] |"
    lappend lines "| Sampled capacitance | [$f [dict get $options cs] F] |"
    lappend lines "| Input frequency | [$f [dict get $options fin] Hz] |"
    lappend lines "| Input range | [dict get $choices input_low] V to [dict get $choices input_high] V |"
    lappend lines "| Switch W / L | [{*}$um [dict get $sizes w_switch]] um / [{*}$um [dict get $sizes l_switch]] um |"
    lappend lines "| Bootstrap capacitor, nominal and high MIM corner | [{*}$fF [dict get $derived cboot]] fF, [{*}$fF [dict get $derived cboot_high]] fF, [{*}$um [dict get $sizes side]] um square |"
    lappend lines "| Fringe beside the MIM, TOP to BOTTOM | [{*}$fF [dict get $derived fringe]] fF |"
    lappend lines "| Wiring allowance on TOP and on GATE to ground | [{*}$fF [dict get $derived top]] fF, [{*}$fF [dict get $derived gate]] fF |"
    lappend lines "| Devices on GATE besides the switch gates | [{*}$fF [dict get $derived devices]] fF |"
    lappend lines "| Gate charge of the switch and MBOTTOM at tt, per volt of VGS and of level | [{*}$fF [dict get $derived charge_vgs]] fF, [{*}$fF [dict get $derived charge_level]] fF |"
    lappend lines "| The same, offset | [{*}$fF [dict get $derived charge_zero]] fC |"
    lappend lines "| VGS at the bottom and top of the range at tt | [format %.3f [dict get $derived vgs_low]] V, [format %.3f [dict get $derived vgs_high]] V |"
    lappend lines "| Gate at the top of the range without the devices, highest tabled corner | [format %.3f [dict get $derived gate_high]] V at [dict get $derived gate_corner] |"
    lappend lines "| VGS on the schematic at tt, without fringe or wiring | [format %.3f [dict get $derived vgs_bare]] V |"
    lappend lines ""
    incr section

    lappend lines "## $section. On-resistance and distortion" ""
    lappend lines "The table below gives the predicted on-resistance over the input range from the conductance tables, and the second harmonic of a tracked full-scale sine, omega Cs R times a quarter of the flatness. The switch is widened until the worst corner meets [format %.0f [dict get $choices hd_goal]] dB, 10 dB inside the stretch row of -66 dB." ""
    lappend lines "| Corner | Mean R | Flatness | Second harmonic |" "|---|---:|---:|---:|"
    foreach corner [dict keys $leerin::bootsw::conductance] {
        lappend lines "| $corner | [format %.1f [dict get $predictions ron_$corner]] Ohm | [format %.1f [expr {100 * [dict get $predictions flatness_$corner]}]] % | [format %.1f [dict get $predictions hd_$corner]] dB |"
    }
    lappend lines "| tt, schematic without fringe or wiring | [format %.1f [dict get $predictions ron_bare]] Ohm | [format %.1f [expr {100 * [dict get $predictions flatness_bare]}]] % | |"
    lappend lines ""
    lappend lines "The worst corner is [dict get $derived worst]. The schematic netlist has no wiring, so only the gate charge and the devices on GATE make its VGS fall with the level."
    lappend lines ""
    incr section

    lappend lines "## $section. Off state" ""
    set off [dict get $leerin::bootsw::off_current $variant]
    lappend lines "In the off phase and in sleep CK is low. MOFF, below MRELIEF, holds GATE at ground, so the switch sees VGS of -[dict get $choices input_low] V or less, its terminals lying between [dict get $choices input_low] V and [dict get $choices input_high] V. MPULL holds GATEP at VDD, so MGATE stands off TOP. The table below gives the switch's off current at ff and 27 C (single device in ngspice, gmin lowered) and the error that it would leave on a floating sampled plate over the [format %.0f [expr {[dict get $derived off_time] * 1e9}]] ns that the switch is open in a conversion." ""
    lappend lines "| Quantity | Value |" "|---|---|"
    lappend lines "| Off current per um, ff 27 C, VGS -0.4 V | [format %.3g [expr {$off * 1e12}]] pA |"
    lappend lines "| Off current of the switch | [$f [expr {$off / 1e-6 * [dict get $sizes w_switch]}] A] |"
    lappend lines "| Error on a floating plate | [format %.3g [expr {[dict get $predictions hold_error] * 1e6}]] uV, limit [format %.0f [expr {[dict get $choices hold_limit] * 1e6}]] uV |"
    lappend lines ""
    if {$variant eq "native"} {
        lappend lines "The native switch takes L of 0.7 um: at 0.5 um it leaked 5.3 nA/um at ff and 27 C, which would leave several millivolts. Its body sits at ground while its source is at 0.4 V or more, which raises its threshold and holds it off at VGS of -0.4 V."
        lappend lines ""
    }
    incr section

    lappend lines "## $section. Switch devices" ""
    lappend lines "The table below lists every device of the switch with its use." ""
    lappend lines {*}[device_rows [dict get $part devices]]
    lappend lines ""
    lappend lines "MCHARGE and MGATE sit in an n-well tied to TOP, the highest node in the on phase. MGATE stands off TOP in sleep with the pull-down on below it, so it takes L of 1 um. MRELIEF, its gate at VDD, keeps the drain of MOFF within VDD while GATE is boosted. The capacitor's bottom plate is BOTTOM, so its plate capacitance to the substrate loads a driven node and not the boosted one."
    lappend lines ""
    return [join $lines \n]
}

proc leerin::design::bootsw_summary {design} {
    set predictions [dict get $design predictions]
    set derived [dict get $design derived]
    set worst [dict get $derived worst]
    puts "size bootsw: [dict get $design options switch] switch W [format %.2f [expr {[dict get $design sizes w_switch] * 1e6}]] um,\
        capacitor [format %.1f [expr {[dict get $derived cboot] * 1e15}]] fF,\
        gate [format %.3f [dict get $derived gate_high]] V,\
        R [format %.1f [dict get $predictions ron_$worst]] Ohm and second harmonic [format %.1f [dict get $predictions hd_$worst]] dB at $worst"
}

proc leerin::design::summary {design} {
    set predictions [dict get $design predictions]
    set f {leerin::units::format}
    puts "size ringamp: beta [format %.3f [dict get $design derived beta]],\
        current [$f [dict get $predictions iavg] A],\
        slew [format %.3f [expr {[dict get $predictions slew] * 1e-9}]] V/ns,\
        settling [$f [dict get $predictions settle] s] (ss -40 C [$f [dict get $predictions settle_cold] s]),\
        kT/C [format %.1f [expr {[dict get $predictions noise] * 1e6}]] uV"
}
