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
