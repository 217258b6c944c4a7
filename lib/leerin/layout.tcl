# ============================================================================
# layout.tcl  Magic batch run of the layout scripts
# ============================================================================

namespace eval leerin::layout {}

proc leerin::layout::draw {folder design} {
    set script [file join $leerin::library magic ringamp.tcl]
    set output [file normalize [file join $folder layout]]
    set fresh "$output.new[pid]"
    file delete -force $fresh
    file mkdir $fresh
    leerin::design::put [file join $fresh devices.json] "[devices_json $design]\n"
    set ::env(LEERIN_DESIGN) [file join $fresh devices.json]
    set ::env(LEERIN_LAYOUT) $fresh
    set code [catch {exec magic -dnull -noconsole -rcfile [leerin::pdk::magicrc] $script </dev/null 2>@1} log]
    foreach view {ringamp.mag ringamp.gds ringamp.lef} {
        if {!$code && (![file exists [file join $fresh $view]] || [file size [file join $fresh $view]] == 0)} {
            set code 1
            append log "\nno $view written"
        }
    }
    if {$code} {
        file delete -force $fresh
        set tail [lrange [split [string trim $log] \n] end-5 end]
        return -code error "magic failed on [file tail $script]: [join $tail { / }]"
    }
    file delete -force $output
    file rename $fresh $output
    puts "layout ringamp: [file join $folder layout ringamp.gds]"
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
    set ::env(LEERIN_CELL)    ringamp
    set ::env(LEERIN_LAYOUT)  $layout
    set ::env(LEERIN_EXTRACT) $output
    set script [file join $leerin::library magic extract.tcl]
    set code [catch {exec magic -dnull -noconsole -rcfile [leerin::pdk::magicrc] $script </dev/null 2>@1} log]
    unset ::env(LEERIN_CELL) ::env(LEERIN_LAYOUT) ::env(LEERIN_EXTRACT)
    set netlist [file join $output ringamp.spice]
    if {$code || ![file exists $netlist] || [file size $netlist] == 0} {
        set tail [lrange [split [string trim $log] \n] end-5 end]
        return -code error "magic extraction failed: [join $tail { / }]"
    }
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

# Device list for the Magic script, in micrometres.
proc leerin::layout::devices_json {design} {
    set devices {}
    foreach device [dict get $design devices] {
        set pairs {}
        dict for {key value} $device {
            if {$key in {w l}} {
                set value [format %.4g [expr {$value * 1e6}]]
            }
            lappend pairs $key [leerin::design::scalar $value]
        }
        lappend devices [json::write object {*}$pairs]
    }
    set ports  [lmap port [dict get $design ports]  {json::write string $port}]
    set labels [lmap label [dict get $design labels] {json::write string $label}]
    json::write indented 1
    return [json::write object cell [json::write string ringamp] \
        ports [json::write array {*}$ports] labels [json::write array {*}$labels] \
        devices [json::write array {*}$devices]]
}
