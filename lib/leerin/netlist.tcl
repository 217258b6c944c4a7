# ============================================================================
# netlist.tcl  Reading and checking cell netlists
# ============================================================================

namespace eval leerin::netlist {}

# Join continuation lines and drop comments.
proc leerin::netlist::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match {+*} $line]} {
            if {[llength $joined] == 0} {
                return -code error "netlist starts with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend joined $line
    }
    set result {}
    foreach line $joined {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match {\**} $trimmed]} {
            continue
        }
        lappend result $trimmed
    }
    return $result
}

# Ports and devices of one .subckt.
proc leerin::netlist::parse {text cell} {
    set inside 0
    set ports {}
    set devices {}
    set found 0
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+='[^']*'|\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "."} {
            return -code error "unexpected line in $cell: $line"
        }
        set parameters [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        lappend devices [dict create name [lindex $words 0] nodes [lrange $nodes 0 end-1] \
            model [lindex $nodes end] parameters $parameters line $line]
    }
    if {!$found} {
        return -code error "no .subckt $cell in the netlist"
    }
    if {$inside} {
        return -code error ".subckt $cell has no .ends"
    }
    return [dict create ports $ports devices $devices]
}

# Problems of a cell netlist: only the block's devices, each within limits.
proc leerin::netlist::check {text cell ports} {
    set data [parse $text $cell]
    set problems {}
    if {[dict get $data ports] ne $ports} {
        lappend problems "ports are '[dict get $data ports]', expected '$ports'"
    }
    foreach device [dict get $data devices] {
        set name [dict get $device name]
        if {[string toupper [string index $name 0]] ne "X"} {
            lappend problems "$name is an ideal element"
            continue
        }
        set model [dict get $device model]
        if {![leerin::pdk::allowed $model]} {
            lappend problems "$name uses $model, which is not one of the block's devices"
            continue
        }
        set parameters [dict get $device parameters]
        set sizes {}
        foreach key {w l} {
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                lappend problems "$name has no numeric [string toupper $key]"
                break
            }
            lappend sizes [expr {[dict get $parameters $key] * 1e-6}]
        }
        if {[llength $sizes] != 2} {
            continue
        }
        lassign $sizes w l
        set broken [leerin::pdk::check $model $w $l [leerin::pdk::role_of $model]]
        if {$broken ne ""} {
            lappend problems "$name $broken"
        }
        set count [expr {[string match *cap_mim* $model] ? 2 : 4}]
        if {[llength [dict get $device nodes]] != $count} {
            lappend problems "$name has [llength [dict get $device nodes]] nodes, expected $count"
        }
    }
    if {[llength [dict get $data devices]] == 0} {
        lappend problems "$cell holds no device"
    }
    return $problems
}

proc leerin::netlist::read_file {path} {
    if {![file exists $path]} {
        return -code error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc leerin::netlist::check_file {path cell ports} {
    return [check [read_file $path] $cell $ports]
}

proc leerin::netlist::sleep_path_file {path cell lows highs} {
    return [sleep_path [parse [read_file $path] $cell] VDD VSS $lows $highs]
}

# ----------------------------------------------------------------------------
# Sleep paths (architecture section 1.3, review finding R8)
# ----------------------------------------------------------------------------

# A channel that power-down holds off: an nfet_01v8_lvt on a net held low,
# or a pfet_01v8_lvt on a net held high, long enough to stand off the supply.
proc leerin::netlist::off_in_sleep {device lows highs} {
    set model [dict get $device model]
    set gate [lindex [dict get $device nodes] 1]
    if {$model eq "sky130_fd_pr__nfet_01v8_lvt" && $gate in $lows} {
        return 1
    }
    if {$model eq "sky130_fd_pr__pfet_01v8_lvt" && $gate in $highs} {
        set parameters [dict get $device parameters]
        if {![dict exists $parameters l] || ![string is double -strict [dict get $parameters l]]} {
            return -code error "[dict get $device name] has no numeric L"
        }
        return [expr {[dict get $parameters l] * 1e-6 >= $leerin::pdk::standoff_lmin - 1e-12}]
    }
    return 0
}

# A path from the supply to ground through channels that may conduct in
# power-down, or empty. Every channel that off_in_sleep does not hold off
# is taken as on.
proc leerin::netlist::sleep_path {data supply ground lows highs} {
    set edges [dict create]
    foreach device [dict get $data devices] {
        set model [dict get $device model]
        if {[string match *cap_mim* $model]} {
            continue
        }
        lassign [dict get $device nodes] drain gate source
        if {[off_in_sleep $device $lows $highs]} {
            continue
        }
        dict lappend edges $drain [list $source [dict get $device name]]
        dict lappend edges $source [list $drain [dict get $device name]]
    }
    set previous [dict create $supply {}]
    set queue [list $supply]
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        if {![dict exists $edges $node]} {
            continue
        }
        foreach edge [dict get $edges $node] {
            lassign $edge next name
            if {[dict exists $previous $next]} {
                continue
            }
            dict set previous $next [list $node $name]
            if {$next eq $ground} {
                set path {}
                set here $ground
                while {$here ne $supply} {
                    lassign [dict get $previous $here] back name
                    set path [linsert $path 0 $name]
                    set here $back
                }
                return $path
            }
            lappend queue $next
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Node capacitance of an extracted netlist
# ----------------------------------------------------------------------------

# Capacitors of an extracted netlist as {a b farads}, nets in upper case.
proc leerin::netlist::capacitors {text} {
    set found {}
    foreach line [lines $text] {
        if {![string match -nocase {c*} $line]} {
            continue
        }
        # Magic marks a node with no DC path by a trailing **FLOATING.
        regsub {\s+\*\*.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            return -code error "capacitor line not of the form 'Cname a b value': $line"
        }
        lassign $words -> a b value
        if {[catch {leerin::units::parse $value} farads]} {
            return -code error "capacitor value '$value' is not a number: $line"
        }
        lappend found [list [string toupper $a] [string toupper $b] $farads]
    }
    if {[llength $found] == 0} {
        return -code error "the netlist holds no capacitor"
    }
    return $found
}

# Sum of the capacitors on each node, coupling included, keyed in upper case.
proc leerin::netlist::capacitance {text} {
    set totals [dict create]
    foreach capacitor [capacitors $text] {
        lassign $capacitor a b farads
        foreach node [list $a $b] {
            dict set totals $node [expr {([dict exists $totals $node] ? [dict get $totals $node] : 0.0) + $farads}]
        }
    }
    return $totals
}

# Sum of the capacitors between each pair of nodes, keyed by the pair in
# upper case and sorted.
proc leerin::netlist::couplings {text} {
    set pairs [dict create]
    foreach capacitor [capacitors $text] {
        lassign $capacitor a b farads
        set pair [lsort [list $a $b]]
        dict set pairs $pair [expr {([dict exists $pairs $pair] ? [dict get $pairs $pair] : 0.0) + $farads}]
    }
    return $pairs
}

proc leerin::netlist::capacitance_file {path} {
    return [capacitance [read_file $path]]
}

proc leerin::netlist::couplings_file {path} {
    return [couplings [read_file $path]]
}
