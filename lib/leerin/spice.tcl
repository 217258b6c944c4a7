# ============================================================================
# spice.tcl  One ngspice run at a corner, figures read back
# ============================================================================

namespace eval leerin::spice {

    # ------------------------------------------------------------------------
    # Corners: process, temperature, resistor and capacitor sets
    # ------------------------------------------------------------------------
    variable corners {
        tt      {process tt  temp 27   rescap typical}
        ss_cold {process ss  temp -40  rescap high}
        ss_hot  {process ss  temp 85   rescap high}
        ff_cold {process ff  temp -40  rescap low}
        ff_hot  {process ff  temp 85   rescap low}
        sf      {process sf  temp 27   rescap typical}
        fs      {process fs  temp 27   rescap typical}
        ff_27   {process ff  temp 27   rescap low}
    }
}

# Model lines of a corner, from the kit's split files.
proc leerin::spice::header {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        return -code error "unknown corner '$corner'; corners are [join [dict keys $corners] {, }]"
    }
    dict with corners $corner {}
    set combined [file join [leerin::pdk::root] sky130A libs.tech combined]
    set level [dict get {typical nom high high low low} $rescap]
    set lines [list "* $corner" \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach part [list parameters_fet_$process parameters_res_$level parameters_cap_$level \
                      models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $combined continuous $part.spice]"
    }
    lappend lines ".include [file join $combined corners $process.spice]"
    lappend lines ".include [file join $combined corners $process specialized_cells.spice]"
    lappend lines ".include [file join $combined rescap res_${rescap}__cap_${rescap}.spice]"
    lappend lines ".include [file join $combined rescap res_${rescap}__cap_${rescap}__lin.spice]"
    lappend lines ".temp $temp" ".param vdd=1.2"
    return $lines
}

# Run a bench netlist written by xschem at a corner in a folder of its own.
# Edits are {pattern replacement} pairs of regsub, applied line by line;
# each must match at least once. Returns the run's log.
proc leerin::spice::run {bench corner folder {edits {}}} {
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on the PATH"
    }
    set text [join_lines [leerin::netlist::read_file $bench]]
    foreach {pattern replacement} $edits {
        set count [regsub -all -line -- $pattern $text $replacement text]
        if {$count == 0} {
            return -code error "the edit '$pattern' matches nothing in [file tail $bench]"
        }
    }
    set body [lrange [split $text \n] 1 end]
    set body [lsearch -all -inline -not -regexp $body {^\.end\s*$}]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    leerin::design::put $deck "[join [concat [header $corner] $body [list .end]] \n]\n"
    # Read the deck as signoff does: HSPICE compatibility, one thread.
    leerin::design::put [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b run.sp >& run.log << ""} message]
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$code} {
        return -code error "ngspice failed at $corner in $folder: [string trim $message]"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\M} $line] || [string match "*Error:*" $line]} {
            return -code error "ngspice at $corner in $folder: [string trim $line]"
        }
    }
    return $output
}

# Continuation lines joined, so that an edit sees a whole statement.
proc leerin::spice::join_lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return [join $joined \n]
}

# Figures printed as "name = number", with the window that meas adds.
proc leerin::spice::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s+from=\s*\S+\s+to=\s*\S+)?\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Lines "cycle K name value ..." of the cycle reader, as a list of dicts.
proc leerin::spice::cycles {log} {
    set rows {}
    foreach line [split $log \n] {
        if {![regexp {^cycle\s+(\d+)\s+(.*)$} $line -> number rest]} {
            continue
        }
        if {[llength $rest] % 2} {
            return -code error "garbled cycle line: $line"
        }
        set row [dict create cycle $number]
        foreach {name value} $rest {
            if {![string is double -strict $value]} {
                return -code error "garbled cycle line: $line"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

# Last cycle whose output common mode stood more than a tolerance from the
# last cycle's, or 0.
proc leerin::spice::settled {rows tolerance} {
    if {[llength $rows] == 0} {
        return -code error "no cycles to read"
    }
    set final [dict get [lindex $rows end] cm_mv]
    set last 0
    foreach row $rows {
        if {abs([dict get $row cm_mv] - $final) > $tolerance} {
            set last [dict get $row cycle]
        }
    }
    return $last
}

# Record of a bootsw_thd log: its cycle count and the samples in order.
proc leerin::spice::record {log} {
    set cycles ""
    set samples {}
    foreach line [split $log \n] {
        if {[regexp {^coherent\M} $line]} {
            if {![regexp {^coherent cycles (\d+) count (\d+)\s*$} $line -> cycles count]} {
                return -code error "garbled record line: $line"
            }
            continue
        }
        if {![regexp {^sample\M} $line]} {
            continue
        }
        if {![regexp {^sample (\d+) (\S+)\s*$} $line -> number value] || ![string is double -strict $value]} {
            return -code error "garbled sample line: $line"
        }
        if {$number != [llength $samples]} {
            return -code error "sample $number out of order after [llength $samples] samples"
        }
        lappend samples $value
    }
    if {$cycles eq ""} {
        return -code error "the log holds no coherent record"
    }
    if {[llength $samples] != $count} {
        return -code error "the log holds [llength $samples] samples of the $count announced"
    }
    return [list $cycles $samples]
}

# ----------------------------------------------------------------------------
# Settling time from a waveform
# ----------------------------------------------------------------------------

# Points of a wrdata file of one vector, as a flat list of time and value.
proc leerin::spice::waveform {path} {
    if {![file exists $path]} {
        return -code error "no waveform at $path"
    }
    set text [leerin::netlist::read_file $path]
    set points {}
    set last -Inf
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            return -code error "garbled waveform line: $line"
        }
        lassign $line time value
        if {$time <= $last} {
            return -code error "waveform time $time does not follow $last"
        }
        set last $time
        lappend points $time $value
    }
    if {[llength $points] < 4} {
        return -code error "the waveform at $path holds fewer than two points"
    }
    return $points
}

# Value of a trace at a time, linear between its points.
proc leerin::spice::value_at {points time} {
    set previous {}
    foreach {t v} $points {
        if {$t >= $time} {
            if {$previous eq ""} {
                if {$t > $time} {
                    return -code error "the waveform starts at $t s, after $time s"
                }
                return $v
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    return -code error "the waveform ends at [lindex $points end-1] s, before $time s"
}

# Time from a start until the trace stays within a tolerance of its value at
# an end. The trace must have held there for at least a hold time before the
# end, or it has not settled and the figure does not exist.
proc leerin::spice::settling {points start end tolerance hold} {
    set first [value_at $points $start]
    set final [value_at $points $end]
    set crossing $start
    set previous [list $start $first]
    foreach {t v} [concat $points [list $end $final]] {
        if {$t <= $start || $t > $end} {
            continue
        }
        lassign $previous t0 v0
        if {abs($v0 - $final) > $tolerance && abs($v - $final) <= $tolerance} {
            set edge [expr {$v0 > $final ? $final + $tolerance : $final - $tolerance}]
            set crossing [expr {$t0 + ($t - $t0) * ($v0 - $edge) / ($v0 - $v)}]
        } elseif {abs($v - $final) > $tolerance} {
            set crossing $t
        }
        set previous [list $t $v]
    }
    if {$end - $crossing < $hold} {
        return -code error [format "the output does not settle: it stays within %.3g mV of its final value only for the last %.3g ns" \
            [expr {$tolerance * 1e3}] [expr {max(0.0, $end - $crossing) * 1e9}]]
    }
    return [expr {$crossing - $start}]
}

# Settling time of the slowest of several windows, each {start end}.
proc leerin::spice::slowest_settling {points windows tolerance hold} {
    if {[llength $windows] == 0} {
        return -code error "no window to read"
    }
    set slowest -Inf
    foreach window $windows {
        lassign $window start end
        set slowest [expr {max($slowest, [settling $points $start $end $tolerance $hold])}]
    }
    return $slowest
}
