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
