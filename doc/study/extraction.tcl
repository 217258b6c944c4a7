#!/usr/bin/env tclsh
# ============================================================================
# extraction.tcl  Ringamp benches on three extracted netlists
# ============================================================================

namespace eval study {
    variable corners {tt ss_cold sf ff_hot}
    variable starts  {0 1.2}
    variable period  40e-9

    # Each netlist as the [library] table of the configuration sets it.
    variable netlists {
        c_only  {parasitics c  extracted {}}
        full    {parasitics rc extracted {}}
        reduced {parasitics rc extracted build/ra1/netlist/rcx/{cell}.spice}
    }

    # Figures of each bench, and the reduced netlist's allowance from the
    # full one on the wake bench's.
    variable wake       {settle_err_mv settle_negative_mv step_mv step_negative_mv last_step_mv hold_error_mv q_wake_pc}
    variable cycling    {ocm_drift_mv}
    variable allowances {step_mv 0.05 step_negative_mv 0.05 settle_err_mv 0.1 settle_negative_mv 0.1}

    # A corner rings where the full netlist misses the ringamp_step row.
    variable rings 0.2
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

# Signoff's configuration with the library's extraction set as named.
proc study::variant {folder out name} {
    variable netlists
    set path [configuration $folder $out $name]
    set text [leerin::netlist::read_file $path]
    set parasitics [dict get $netlists $name parasitics]
    set extracted  [dict get $netlists $name extracted]
    if {![regsub -line {^parasitics\s*=.*$} $text "parasitics = \"$parasitics\"" text]} {
        return -code error "the configuration sets no parasitics"
    }
    if {![regexp -line {^extracted\s*=.*$} $text]} {
        return -code error "the configuration names no extracted netlist"
    }
    if {$extracted eq ""} {
        regsub -line {^extracted\s*=.*\n} $text "" text
    }
    leerin::design::put $path $text
    return $path
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# signoff sim of a bench at the corners, its CPU time with every child's;
# returns the time and the lines it printed for the bench.
proc study::simulate {config bench out arguments} {
    variable corners
    set command [list /usr/bin/time -f "cpu %U %S" signoff sim $config $bench \
        --corner [join $corners ,] --out $out {*}$arguments]
    if {[catch {exec {*}$command 2>@1} text]} {
        return -code error "signoff sim of $bench failed: [lindex [split [string trim $text] \n] end]"
    }
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $text -> user system]} {
        return -code error "no CPU time for $bench in $out"
    }
    leerin::design::put [file join $out printed.txt] $text
    return [list [expr {$user + $system}] [lsearch -all -inline -regexp [split $text \n] "^$bench "]]
}

# Figures of a bench's printed lines, keyed by corner and the --at value.
proc study::figures {lines names} {
    set found [dict create]
    foreach line $lines {
        if {![regexp {^\S+ (\S+)( \S+=\S+)?: (.*)$} $line -> corner at rest]} {
            return -code error "unread line: $line"
        }
        set key [string trim "$corner$at"]
        foreach name $names {
            if {![regexp "(?:^|, )$name=(\[-+0-9.eE\]+)" $rest -> value]} {
                return -code error "$key printed no $name"
            }
            dict set found $key $name $value
        }
    }
    return $found
}

# Loading time of one deck of a run, from a copy stopped at 0.1 ns, and
# the run's conversions.
proc study::loading {out bench} {
    variable period
    set folder [lindex [lsort [glob -types d -directory [file join $out spec $bench] tt*]] 0]
    set conversions [stopped $folder $period]
    return [list [cpu $folder loading.sp [file join $out spice]] $conversions]
}

# CPU seconds per conversion of a bench's runs.
proc study::each {out bench total runs} {
    lassign [loading $out $bench] loading conversions
    return [expr {($total - $runs * $loading) / ($runs * $conversions)}]
}

# Resistors, capacitors and nodes of the ringamp as signoff simulates it.
proc study::counts {out} {
    set text [leerin::netlist::read_file [file join $out spec ringamp_wake tt cells.spice]]
    set nodes [dict create]
    set resistors 0
    set capacitors 0
    set inside 0
    foreach line [leerin::netlist::lines $text] {
        if {[regexp -nocase {^\.subckt ringamp } $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $words 0] {
            {^[Rr]} { incr resistors;  set ends [lrange $words 1 2] }
            {^[Cc]} { incr capacitors; set ends [lrange $words 1 2] }
            {^[Xx]} {
                set split [lsearch -regexp $words {=}]
                set ends [lrange $words 1 [expr {($split < 0 ? [llength $words] : $split) - 2}]]
            }
            default { set ends {} }
        }
        foreach node $ends {
            dict set nodes [string tolower $node] 1
        }
    }
    return [list $resistors $capacitors [dict size $nodes]]
}

# ----------------------------------------------------------------------------
# Waveforms of ringing corners
# ----------------------------------------------------------------------------

# The wake run's differential output on the print step, from a copy of its
# deck.
proc study::waveform {folder} {
    set text [leerin::netlist::read_file [file join $folder run.sp]]
    if {![regsub -line {^\.endc$} $text "linearize vod\nwrdata vod.txt vod\n.endc" text]} {
        return -code error "no .endc in [file join $folder run.sp]"
    }
    leerin::design::put [file join $folder waveform.sp] $text
    cpu $folder waveform.sp [file join [file dirname [file dirname [file dirname $folder]]] spice]
    set points {}
    foreach line [split [leerin::netlist::read_file [file join $folder vod.txt]] \n] {
        if {[llength $line] == 2} {
            lappend points {*}$line
        }
    }
    return $points
}

# Largest difference of two waveforms on one grid over the last conversion.
proc study::largest_difference {first second} {
    variable period
    set end   [lindex $first end-1]
    set from  [expr {$end - $period}]
    set worst 0.0
    foreach {time a} $first {time2 b} $second {
        if {$time eq "" || $time2 eq "" || abs($time - $time2) > 1e-13} {
            return -code error "the two waveforms lie on different grids"
        }
        if {$time >= $from} {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

proc study::main {folder out} {
    variable corners
    variable starts
    variable netlists
    variable wake
    variable cycling
    variable allowances
    variable rings
    file delete -force $out
    set results [dict create]
    foreach name [dict keys $netlists] {
        set config [variant $folder $out $name]
        lassign [simulate $config ringamp_wake [file join $out $name wake] {}] wake_cpu lines
        dict set results $name wake [figures $lines $wake]
        lassign [simulate $config ringamp_cycling [file join $out $name cycling] \
                     [list --at b1_start=[join $starts ,]]] cycling_cpu lines
        dict set results $name cycling [figures $lines $cycling]
        dict set results $name counts [counts [file join $out $name wake]]
        set wake_each [each [file join $out $name wake] ringamp_wake $wake_cpu [llength $corners]]
        set cycling_each [each [file join $out $name cycling] ringamp_cycling $cycling_cpu \
                              [expr {[llength $corners] * [llength $starts]}]]
        dict set results $name cost [list $wake_cpu $wake_each $cycling_cpu $cycling_each]
        puts stderr "$name done"
    }

    # netlists and cost
    set lines [list "| Netlist | Resistors | Capacitors | Nodes | Wake CPU | Per conversion | Cycling CPU | Per conversion |" \
                    "|---|---:|---:|---:|---:|---:|---:|---:|"]
    foreach name [dict keys $netlists] {
        lassign [dict get $results $name counts] resistors capacitors nodes
        lassign [dict get $results $name cost] wake_cpu wake_each cycling_cpu cycling_each
        lappend lines [format "| %s | %d | %d | %d | %.0f s | %.2f s | %.0f s | %.2f s |" \
            $name $resistors $capacitors $nodes $wake_cpu $wake_each $cycling_cpu $cycling_each]
    }

    # wake bench figures
    lappend lines "" "| Corner | Netlist | [join $wake { | }] |" "|---|---|[string repeat ---:| [llength $wake]]"
    foreach corner $corners {
        foreach name [dict keys $netlists] {
            set row [lmap figure $wake {format %.3f [dict get $results $name wake $corner $figure]}]
            lappend lines "| $corner | $name | [join $row { | }] |"
        }
    }

    # reduced against full
    lappend lines "" "| Corner | [join [dict keys $allowances] { | }] | Within the allowances | Largest difference of the outputs, last conversion |" \
                     "|---|[string repeat ---:| [dict size $allowances]]---|---:|"
    foreach corner $corners {
        set row {}
        set within yes
        dict for {figure allowance} $allowances {
            set difference [expr {[dict get $results reduced wake $corner $figure] - [dict get $results full wake $corner $figure]}]
            lappend row [format %+.3f $difference]
            if {abs($difference) > $allowance} {
                set within no
            }
        }
        set largest "not run, settled"
        if {[dict get $results full wake $corner last_step_mv] > $rings} {
            set reduced [waveform [file join $out reduced wake spec ringamp_wake $corner]]
            set full    [waveform [file join $out full wake spec ringamp_wake $corner]]
            set largest [format "%.3f mV" [expr {1000 * [largest_difference $reduced $full]}]]
        }
        lappend lines "| $corner | [join $row { | }] | $within | $largest |"
    }

    # cycling bench figures
    lappend lines "" "| Corner, B1 start | [join [dict keys $netlists] { | }] |" "|---|[string repeat ---:| [dict size $netlists]]"
    foreach key [dict keys [dict get $results full cycling]] {
        set row [lmap name [dict keys $netlists] {format %.3f [dict get $results $name cycling $key ocm_drift_mv]}]
        lappend lines "| $key | [join $row { | }] |"
    }
    tables $out $lines
}

study::command_line extraction.tcl
