# ============================================================================
# layout.tcl  Magic batch run of the layout scripts
# ============================================================================

namespace eval leerin::layout {}

# Magic in batch on one of the layout scripts, its settings in the
# environment; each product must be written and not empty. A prefix runs
# before Magic, such as setarch.
proc leerin::layout::run_magic {script settings products {prefix {}}} {
    dict for {name value} $settings {
        set ::env($name) $value
    }
    set path [file join $leerin::library magic $script]
    set code [catch {exec {*}$prefix magic -dnull -noconsole -rcfile [leerin::pdk::magicrc] $path </dev/null 2>@1} log]
    foreach name [dict keys $settings] {
        unset ::env($name)
    }
    foreach product $products {
        if {!$code && (![file exists $product] || [file size $product] == 0)} {
            set code 1
            append log "\nno [file tail $product] written"
        }
    }
    if {$code} {
        set tail [lrange [split [string trim $log] \n] end-5 end]
        return -code error "magic failed on $script: [join $tail { / }]"
    }
}

# Every cell of the folder, each from its own device list, into a fresh
# layout folder that replaces the old one only when all are drawn.
proc leerin::layout::draw {folder design} {
    check_design [file join $folder design.json] $design
    set output [file normalize [file join $folder layout]]
    set fresh "$output.new[pid]"
    file delete -force $fresh
    file mkdir $fresh
    try {
        set cells {}
        if {[dict get $design kind] eq "ringamp"} {
            lappend cells ringamp devices.json [devices_json ringamp [dict get $design ports] \
                [dict get $design labels] [dict get $design devices]]
        }
        set part [leerin::design::switch_of $design]
        lappend cells bootsw bootsw.json [devices_json bootsw [dict get $part ports] \
            [dict get $part labels] [dict get $part devices]]
        foreach {cell list text} $cells {
            leerin::design::put [file join $fresh $list] "$text\n"
            set views [lmap view [list $cell.mag $cell.gds $cell.lef] {file join $fresh $view}]
            run_magic $cell.tcl [list LEERIN_DESIGN [file join $fresh $list] LEERIN_LAYOUT $fresh] $views
        }
        file delete -force $output
        file rename $fresh $output
    } on error {message options} {
        file delete -force $fresh
        return -options $options $message
    }
    foreach {cell list text} $cells {
        puts "layout $cell: [file join $folder layout $cell.gds]"
    }
}

# Capacitance-only extraction of the drawn ringamp; returns the netlist.
proc leerin::layout::extract {folder} {
    set layout [file normalize [file join $folder layout]]
    if {![file exists [file join $layout ringamp.mag]]} {
        return -code error "no layout at $layout: run leerin layout first"
    }
    set output [file join $layout extract]
    file delete -force $output
    file mkdir $output
    set netlist [file join $output ringamp.spice]
    run_magic extract.tcl [list LEERIN_CELL ringamp LEERIN_LAYOUT $layout LEERIN_EXTRACT $output] [list $netlist]
    return $netlist
}

# Nodes of each wiring class of the sizing.
proc leerin::layout::wiring_nodes {} {
    return {
        a      {AP AN}
        stage2 {BPP BNP BPN BNN}
        output {OUTP OUTN}
        gate   {GATEAP GATEAN GATESP GATESN}
        boost  {BOOSTAP BOOSTAN BOOSTSP BOOSTSN}
    }
}

# Extracted nodes whose capacitance lies further than a share from the model.
proc leerin::layout::wiring_misses {extracted model share} {
    set misses {}
    dict for {class nodes} [wiring_nodes] {
        if {![dict exists $model $class]} {
            return -code error "the wiring model has no class '$class'"
        }
        set expected [dict get $model $class]
        foreach node $nodes {
            if {![dict exists $extracted $node]} {
                return -code error "the extraction has no node $node"
            }
            set found [dict get $extracted $node]
            if {abs($found - $expected) > $share * $expected} {
                lappend misses [format "%s %.1f fF against %.1f fF" $node [expr {$found * 1e15}] [expr {$expected * 1e15}]]
            }
        }
    }
    return $misses
}

# Each gate line with the clock that falls and the one that rises as the
# line is boosted.
proc leerin::layout::clock_nodes {} {
    return {
        GATEAP {ENB EN}
        GATEAN {ENB EN}
        GATESP {EN ENB}
        GATESN {EN ENB}
    }
}

# Lines whose coupling to the falling clock, less that to the rising one,
# lies further than a share from the model's clock class.
proc leerin::layout::clock_misses {couplings model share} {
    if {![dict exists $model clock]} {
        return -code error "the wiring model has no class 'clock'"
    }
    set expected [dict get $model clock]
    set misses {}
    dict for {line clocks} [clock_nodes] {
        if {[llength [lsearch -all -inline [dict keys $couplings] "*$line*"]] == 0} {
            return -code error "the extraction has no node $line"
        }
        set across {}
        foreach clock $clocks {
            set pair [lsort [list $line $clock]]
            lappend across [expr {[dict exists $couplings $pair] ? [dict get $couplings $pair] : 0.0}]
        }
        set found [expr {[lindex $across 0] - [lindex $across 1]}]
        if {abs($found - $expected) > $share * abs($expected)} {
            lappend misses [format "%s %.2f fF against %.2f fF" $line [expr {$found * 1e15}] [expr {$expected * 1e15}]]
        }
    }
    return $misses
}

# Couplings of one half and their mirror images in the other, node A to
# the input X of its own half and of the other half.
proc leerin::layout::mirrored_couplings {} {
    return {
        {AP INP} {AN INN}
        {AP INN} {AN INP}
    }
}

# Mirrored couplings that differ by more than the tolerance in farads. An
# unequal pair offsets the output (First Look at the Ringamp, section 5).
proc leerin::layout::balance_misses {couplings tolerance} {
    set misses {}
    foreach {one other} [mirrored_couplings] {
        set values {}
        foreach pair [list $one $other] {
            set key [lsort $pair]
            if {![dict exists $couplings $key]} {
                return -code error "the extraction has no coupling between [join $pair { and }]"
            }
            lappend values [dict get $couplings $key]
        }
        lassign $values first second
        if {abs($first - $second) > $tolerance} {
            lappend misses [format "%s %.3f fF against %s %.3f fF" [join $one -] [expr {$first * 1e15}] \
                [join $other -] [expr {$second * 1e15}]]
        }
    }
    return $misses
}

# Device list of one cell for the Magic script, in micrometres.
proc leerin::layout::devices_json {cell ports labels list} {
    set devices {}
    foreach device $list {
        set pairs {}
        dict for {key value} $device {
            if {$key in {w l}} {
                set value [format %.4g [expr {$value * 1e6}]]
            }
            lappend pairs $key [leerin::design::scalar $value]
        }
        lappend devices [json::write object {*}$pairs]
    }
    set ports  [lmap port $ports {json::write string $port}]
    set labels [lmap label $labels {json::write string $label}]
    json::write indented 1
    return [json::write object cell [json::write string $cell] \
        ports [json::write array {*}$ports] labels [json::write array {*}$labels] \
        devices [json::write array {*}$devices]]
}

# ----------------------------------------------------------------------------
# Design check
# ----------------------------------------------------------------------------

# Every value that draw reads from design.json, checked before Magic runs; a
# bad one fails as a usage error naming its key there.
proc leerin::layout::check_design {path design} {
    try {
        check_cell $design ""
        if {[dict get $design kind] eq "ringamp"} {
            check_cell [field $design bootsw ""] bootsw.
        }
    } trap {LEERIN USAGE} message {
        leerin::cli::fail "layout: $path: $message"
    }
}

# Value of a key, where being the path of its record in design.json.
proc leerin::layout::field {record key where} {
    if {[catch {dict exists $record $key} found] || !$found} {
        leerin::cli::fail "$where$key is missing"
    }
    return [dict get $record $key]
}

proc leerin::layout::items {record key where} {
    set value [field $record $key $where]
    if {![string is list $value]} {
        leerin::cli::fail "$where$key '$value' is not a list"
    }
    return $value
}

proc leerin::layout::named {value key where} {
    if {![regexp {^\S+$} $value]} {
        leerin::cli::fail "$where$key '$value' is not a name"
    }
    return $value
}

# Devices of one cell, and its ports and labels on their nets.
proc leerin::layout::check_cell {cell where} {
    set nets [check_devices [items $cell devices $where] $where]
    foreach key {ports labels} {
        check_nets [items $cell $key $where] $nets $where$key
    }
    foreach rail {VDD VSS} {
        if {$rail ni [dict get $cell ports]} {
            leerin::cli::fail "${where}ports '[dict get $cell ports]' lack $rail"
        }
    }
}

# Devices each named once; returns the nets that they reach.
proc leerin::layout::check_devices {devices where} {
    if {[llength $devices] == 0} {
        leerin::cli::fail "${where}devices holds no device"
    }
    set names {}
    set nets  {}
    set index 0
    foreach device $devices {
        set at "${where}devices\[$index\]."
        lassign [check_device $device $at] name terminals
        if {$name in $names} {
            leerin::cli::fail "${at}name '$name' is listed twice"
        }
        lappend names $name
        lappend nets {*}$terminals
        incr index
    }
    return $nets
}

proc leerin::layout::check_nets {list nets where} {
    set index 0
    foreach net $list {
        if {$net ni $nets} {
            leerin::cli::fail "$where\[$index\] '$net' is no net of the devices"
        }
        incr index
    }
}

# One device's keys; returns its name and its nets.
proc leerin::layout::check_device {device where} {
    set name  [named [field $device name $where] name $where]
    set model [field $device model $where]
    if {![leerin::pdk::allowed $model]} {
        leerin::cli::fail "${where}model '$model' is not one of the block's devices"
    }
    foreach key {w l} {
        set value [field $device $key $where]
        if {![leerin::design::numeric $value]} {
            leerin::cli::fail "$where$key '$value' is not a number"
        }
        if {$value <= 0} {
            leerin::cli::fail "$where$key '$value' is not a positive number"
        }
    }
    set broken [leerin::pdk::check $model [dict get $device w] [dict get $device l] [leerin::pdk::role_of $model]]
    if {$broken ne ""} {
        # The model is allowed, so the text opens with the broken size, W or L.
        set key [string tolower [lindex $broken 0]]
        leerin::cli::fail "$where$key '[dict get $device $key]' leaves $name with $broken"
    }
    if {[leerin::pdk::limit $model kind] eq "mim"} {
        set terminals {c0 c1}
    } else {
        set terminals {d g s b}
        set nf [field $device nf $where]
        if {![regexp {^[1-9][0-9]*$} $nf]} {
            leerin::cli::fail "${where}nf '$nf' is not a positive whole number"
        }
    }
    set nets [lmap key $terminals {named [field $device $key $where] $key $where}]
    set half [field $device half $where]
    if {$half ni {P N ""}} {
        leerin::cli::fail "${where}half '$half' is not P, N or empty"
    }
    field $device role $where
    return [list $name $nets]
}
