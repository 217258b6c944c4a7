#!/usr/bin/env tclsh
# ============================================================================
# dead_zone.tcl  Dead-zone window of the ringamp at every corner
# ============================================================================

namespace eval study {

    # Defaults: a coarse grid inside the DACs' reach (architecture section
    # 1.3), and at most 140 wake runs, which keeps the study near 200 CPU-min
    variable options {
        -design  build/ra1
        -jobs    3
        -corners {}
        -vbn     0.5:1.1
        -vbp     0.1:0.7
        -coarse  0.2
        -fine    0.1
        -runs    140
        -table   doc/study/dead_zone.txt
    }
    variable usage "usage: dead_zone.tcl ?-design FOLDER? ?-jobs N? ?-corners tt,sf? ?-vbn FROM:TO? ?-vbp FROM:TO? ?-coarse STEP? ?-fine STEP? ?-runs N? ?-table FILE? RUN_FOLDER"

    # Figures of the wake bench, and the cycling bench's B1 starts
    variable figures {settle_err_mv settle_negative_mv step_mv step_negative_mv last_step_mv hold_error_mv q_wake_pc}
    variable starts  {0 1.2}

    # CPU seconds of one run, for the estimates printed before each stage
    variable wake_cost    60
    variable cycling_cost 270
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# Names of the corners of the specification table.
proc study::corners {} {
    global root
    set text [leerin::netlist::read_file [file join $root signoff mdac1p5.limits.toml]]
    set names {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[\[corner\]\]\s*$} $line]
        } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"\s*$} $line -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        return -code error "the specification table names no corner"
    }
    return $names
}

# Grid values of an axis FROM:TO at a step, in millivolt-exact text.
proc study::values {span step} {
    if {![regexp {^([0-9.]+):([0-9.]+)$} $span -> from to] || ![string is double -strict $from]
            || ![string is double -strict $to] || ![string is double -strict $step] || $to < $from} {
        return -code error "garbled bias span '$span'"
    }
    set millivolts [expr {round($step * 1000)}]
    if {$millivolts <= 0 || abs($step * 1000 - $millivolts) > 1e-6} {
        return -code error "the step $step V is not a whole number of millivolts"
    }
    set first [expr {round($from * 1000)}]
    set last  [expr {round($to * 1000)}]
    if {($last - $first) % $millivolts} {
        return -code error "the span $span is not a whole number of $step V steps"
    }
    set values {}
    for {set value $first} {$value <= $last} {incr value $millivolts} {
        lappend values [format %.3f [expr {$value / 1000.0}]]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Wake bench on the grid
# ----------------------------------------------------------------------------

# Run folder of a corner's setting.
proc study::folder {out corner vbn vbp} {
    return [file join $out wake $corner "vbn_${vbn}_vbp_$vbp"]
}

# Figures of a finished wake run; a failed run or a missing figure is an
# error.
proc study::read_wake {folder} {
    variable figures
    if {[string trim [leerin::netlist::read_file [file join $folder status.txt]]] ne "0"} {
        return -code error "ngspice failed in $folder"
    }
    set log [leerin::netlist::read_file [file join $folder output.log]]
    foreach line [split $log \n] {
        if {[regexp {^\s*Error\M} $line] || [string match "*Error:*" $line]} {
            return -code error "ngspice in $folder: [string trim $line]"
        }
    }
    set printed [leerin::spice::figures $log]
    set found [dict create]
    foreach name $figures {
        if {![dict exists $printed $name]} {
            return -code error "the run in $folder printed no $name"
        }
        dict set found $name [dict get $printed $name]
    }
    return $found
}

# Whether a folder already holds a finished run of this deck and netlist.
proc study::reusable {folder deck cells} {
    foreach name {run.sp cells.spice status.txt output.log cpu.txt} {
        if {![file exists [file join $folder $name]]} {
            return 0
        }
    }
    return [expr {[leerin::netlist::read_file [file join $folder run.sp]] eq $deck
                  && [leerin::netlist::read_file [file join $folder cells.spice]] eq $cells
                  && [catch {read_wake $folder}] == 0}]
}

# Run the wake bench at settings {corner vbn vbp}, skipping those already
# run on the same deck. Returns the count run now.
proc study::wake {out settings jobs} {
    set init [file join $out decks sim spice]
    set queue {}
    foreach setting $settings {
        lassign $setting corner vbn vbp
        set source [file join $out decks sim spec ringamp_wake $corner]
        set deck  [leerin::window::biased [leerin::netlist::read_file [file join $source run.sp]] $vbn $vbp]
        set cells [leerin::netlist::read_file [file join $source cells.spice]]
        set folder [folder $out $corner $vbn $vbp]
        if {[reusable $folder $deck $cells]} {
            continue
        }
        file delete -force $folder
        leerin::design::put [file join $folder run.sp] $deck
        leerin::design::put [file join $folder cells.spice] $cells
        lappend queue [list $folder $folder {ngspice -b run.sp} [list SPICE_USERINIT_DIR=$init]]
    }
    pool $queue $jobs
    return [llength $queue]
}

# Settings of a corner on the grid values, each {vbn vbp figures}.
proc study::judged {out corner columns rows} {
    set settings {}
    foreach vbn $columns {
        foreach vbp $rows {
            lappend settings [list $vbn $vbp [read_wake [folder $out $corner $vbn $vbp]]]
        }
    }
    return $settings
}

# Fine grid values of an axis around a coarse window's ends, reaching to one
# fine step short of the next coarse value and clipped to the coarse span.
proc study::around {low high coarse fine values} {
    set reach [expr {$coarse - $fine}]
    set from [expr {max($low - $reach, [lindex $values 0])}]
    set to   [expr {min($high + $reach, [lindex $values end])}]
    return [study::values [format %.3f:%.3f $from $to] $fine]
}

# ----------------------------------------------------------------------------
# Cycling bench at a window's centre
# ----------------------------------------------------------------------------

# The cycling bench's drift at each B1 start of each corner's centre,
# through signoff sim on a copy of the bench biased at the centre.
proc study::cycling {design out centres jobs} {
    global root
    variable starts
    set queue {}
    dict for {corner centre} $centres {
        lassign $centre vbn vbp
        set here [file join $out cycling $corner]
        set bench [file join $design netlist bench ringamp_cycling.spice]
        set deck [leerin::window::biased [leerin::netlist::read_file $bench] $vbn $vbp]
        leerin::design::put [file join $here ringamp_cycling.spice] $deck
        set config [configuration $design $out [file join cycling $corner]]
        set text [leerin::netlist::read_file $config]
        if {[regsub -all ***=$bench $text [file join $here ringamp_cycling.spice] text] != 1} {
            return -code error "the configuration names the cycling bench's deck other than once"
        }
        leerin::design::put $config $text
        foreach start $starts {
            set folder [file join $here b1_$start]
            file delete -force $folder
            file mkdir $folder
            lappend queue [list $folder $root \
                [list signoff sim $config ringamp_cycling --corner $corner --at b1_start=$start -j 1 --out [file join $folder sim]] {}]
        }
    }
    pool $queue $jobs
    set drifts [dict create]
    set seconds 0.0
    dict for {corner centre} $centres {
        foreach start $starts {
            set folder [file join $out cycling $corner b1_$start]
            set printed [leerin::netlist::read_file [file join $folder output.log]]
            if {![regexp -line "^ringamp_cycling $corner b1_start=\[^:\]*: .*ocm_drift_mv=(\[-+0-9.eE\]+)" $printed -> drift]} {
                return -code error "signoff printed no ocm_drift_mv in $folder"
            }
            dict set drifts $corner $start $drift
            set seconds [expr {$seconds + [study::seconds $folder]}]
        }
    }
    return [list $drifts $seconds]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Commit of the project, marked where the work tree differs from it.
proc study::commit {} {
    global root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc study::table {path header limits grids stages results windows drifts cost} {
    variable figures
    variable starts
    lassign $header command design corners
    lappend lines \
        "Dead-zone windows of the ringamp, written by doc/study/dead_zone.tcl at commit [commit] on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]" \
        "Command: $command" \
        "Design folder $design; corners [join $corners {, }]; wake and cycling benches on the configuration's reduced R/C netlist." \
        ""

    # limits
    lappend lines "1. Limits" "" \
        "A setting passes when every figure below stays within its limit in size." ""
    dict for {figure limit} $limits {
        lappend lines [format "    %-20s %s mV" $figure $limit]
    }

    # settings
    lappend lines "" "2. Settings" "" \
        "Every wake run of the study follows. The gate biases are ideal sources, VBN from 0 V and VBP from VDD" \
        "in power-down to the setting in amplify. A point marked judged lies on its corner's judged grid." ""
    set heading [format "%-8s %-6s %6s %6s" corner stage vbn_v vbp_v]
    foreach figure $figures {
        append heading [format " %18s" $figure]
    }
    lappend lines "$heading passes judged"
    foreach corner $corners {
        foreach key [lsort -real -index 0 [lsort -real -index 1 [dict keys [dict get $results $corner]]]] {
            lassign $key vbn vbp
            set row [format "%-8s %-6s %6s %6s" $corner [dict get $stages $corner $key] $vbn $vbp]
            set values [dict get $results $corner $key]
            foreach figure $figures {
                append row [format " %18.4f" [dict get $values $figure]]
            }
            set passes [expr {[leerin::window::passes $values $limits] ? "yes" : "no"}]
            lassign [dict get $grids $corner] columns rows
            set judged [expr {$vbn in $columns && $vbp in $rows ? "yes" : "no"}]
            lappend lines "$row [format %6s $passes] $judged"
        }
    }

    # windows
    lappend lines "" "3. Windows" "" \
        "Each corner's window is the rectangle of passing points of its judged grid with the largest smaller span," \
        "then the most points. Edges lists the sides on which the window meets its judged grid's edge, where it" \
        "may reach further. The drift is the cycling bench's at the window's centre." ""
    set heading [format "%-8s %14s %14s %10s %10s %12s %12s" corner vbn_v vbp_v vbn_span_v vbp_span_v vbn_centre_v vbp_centre_v]
    foreach start $starts {
        append heading [format " %18s" drift_b1_${start}_mv]
    }
    lappend lines "$heading  edges"
    foreach corner $corners {
        set window [dict get $windows $corner]
        if {[dict size $window] == 0} {
            lappend lines [format "%-8s %s" $corner "no passing point"]
            continue
        }
        dict with window {}
        set row [format "%-8s %14s %14s %10.3f %10.3f %12.4f %12.4f" $corner \
            [format %.3f-%.3f $vbn_low $vbn_high] [format %.3f-%.3f $vbp_low $vbp_high] \
            $vbn_span $vbp_span $vbn_centre $vbp_centre]
        foreach start $starts {
            append row [format " %18.3f" [dict get $drifts $corner $start]]
        }
        lappend lines "$row  [expr {[llength $edges] ? [join $edges {, }] : "none"}]"
    }

    # cost
    lassign $cost decks wake_runs wake_seconds cycling_runs cycling_seconds
    lappend lines "" "4. Cost" "" "CPU time of the study's simulations, from each run's own record." "" \
        [format "    %-34s %4s %8.1f CPU-min" "signoff sim building the wake decks" [llength $corners] [expr {$decks / 60.0}]] \
        [format "    %-34s %4d %8.1f CPU-min" "wake runs of the grid" $wake_runs [expr {$wake_seconds / 60.0}]] \
        [format "    %-34s %4d %8.1f CPU-min" "cycling runs through signoff sim" $cycling_runs [expr {$cycling_seconds / 60.0}]]
    leerin::design::put $path "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

proc study::main {settings out command} {
    global root
    variable wake_cost
    variable cycling_cost
    variable starts
    set design [file normalize [dict get $settings -design]]
    set jobs   [dict get $settings -jobs]
    set limit  [dict get $settings -runs]
    set coarse [dict get $settings -coarse]
    set fine   [dict get $settings -fine]
    set corners [corners]
    if {[dict get $settings -corners] ne ""} {
        set known $corners
        set corners [split [dict get $settings -corners] ,]
        foreach corner $corners {
            if {$corner ni $known} {
                return -code error "the specification table has no corner $corner"
            }
        }
    }
    set limits [leerin::window::limits [leerin::netlist::read_file [file join $root signoff mdac1p5.toml]]]
    set coarse_columns [values [dict get $settings -vbn] $coarse]
    set coarse_rows    [values [dict get $settings -vbp] $coarse]

    # fine step in whole millivolts, a whole share of the coarse step
    values 0:0 $fine
    set ratio [expr {$coarse / $fine}]
    if {abs($ratio - round($ratio)) > 1e-6 || $ratio < 1} {
        return -code error "the coarse step is not a whole number of fine steps"
    }
    file mkdir $out

    # wake decks at every corner
    set config [configuration $design $out config]
    set decks [file join $out decks]
    file mkdir $decks
    puts stderr "building the wake decks: [join $corners {, }]"
    pool [list [list $decks $root [list signoff sim $config ringamp_wake --corner [join $corners ,] \
                                      -j $jobs --out [file join $decks sim]] {}]] 1
    set deck_seconds [seconds $decks]
    foreach corner $corners {
        foreach name {run.sp cells.spice} {
            if {![file exists [file join $decks sim spec ringamp_wake $corner $name]]} {
                return -code error "signoff sim wrote no $name at $corner"
            }
        }
    }

    # coarse grid
    set stages [dict create]
    set queue {}
    foreach corner $corners {
        foreach vbn $coarse_columns {
            foreach vbp $coarse_rows {
                lappend queue [list $corner $vbn $vbp]
                dict set stages $corner [list $vbn $vbp] coarse
            }
        }
    }
    if {[llength $queue] > $limit} {
        return -code error "the coarse grid needs [llength $queue] wake runs against a limit of $limit"
    }
    puts stderr [format "coarse grid: %d wake runs, about %.0f CPU-min" [llength $queue] [expr {[llength $queue] * $wake_cost / 60.0}]]
    set ran [wake $out $queue $jobs]
    set count [llength $queue]

    # fine grid around each coarse window
    set grids [dict create]
    set queue {}
    foreach corner $corners {
        set window [leerin::window::find [judged $out $corner $coarse_columns $coarse_rows] $limits]
        if {[dict size $window] == 0 || $fine == $coarse} {
            dict set grids $corner [list $coarse_columns $coarse_rows]
            continue
        }
        set columns [around [dict get $window vbn_low] [dict get $window vbn_high] $coarse $fine $coarse_columns]
        set rows    [around [dict get $window vbp_low] [dict get $window vbp_high] $coarse $fine $coarse_rows]
        dict set grids $corner [list $columns $rows]
        foreach vbn $columns {
            foreach vbp $rows {
                if {![dict exists $stages $corner [list $vbn $vbp]]} {
                    lappend queue [list $corner $vbn $vbp]
                    dict set stages $corner [list $vbn $vbp] fine
                }
            }
        }
    }
    if {$count + [llength $queue] > $limit} {
        return -code error "the fine grids need [llength $queue] more wake runs, [expr {$count + [llength $queue]}] in all against a limit of $limit; a rerun with a larger -runs keeps the finished runs"
    }
    puts stderr [format "fine grids: %d wake runs, about %.0f CPU-min" [llength $queue] [expr {[llength $queue] * $wake_cost / 60.0}]]
    incr ran [wake $out $queue $jobs]
    incr count [llength $queue]

    # windows on the judged grids
    set results [dict create]
    set windows [dict create]
    set centres [dict create]
    set wake_seconds 0.0
    foreach corner $corners {
        foreach key [dict keys [dict get $stages $corner]] {
            lassign $key vbn vbp
            set folder [folder $out $corner $vbn $vbp]
            dict set results $corner $key [read_wake $folder]
            set wake_seconds [expr {$wake_seconds + [seconds $folder]}]
        }
        lassign [dict get $grids $corner] columns rows
        set window [leerin::window::find [judged $out $corner $columns $rows] $limits]
        dict set windows $corner $window
        if {[dict size $window] > 0} {
            dict set centres $corner [list [format %.4f [dict get $window vbn_centre]] [format %.4f [dict get $window vbp_centre]]]
        }
    }

    # drift at each centre
    set runs [expr {[dict size $centres] * [llength $starts]}]
    puts stderr [format "cycling: %d runs, about %.0f CPU-min" $runs [expr {$runs * $cycling_cost / 60.0}]]
    lassign [cycling $design $out $centres $jobs] drifts cycling_seconds

    set table [file join $root [dict get $settings -table]]
    table $table [list $command [string map [list $root/ ""] $design] $corners] $limits $grids $stages $results \
        $windows $drifts [list $deck_seconds $count $wake_seconds $runs $cycling_seconds]
    puts stderr "wrote $table; $ran wake runs now, [expr {$count - $ran}] kept from earlier"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set settings $study::options
set arguments $argv
while {[llength $arguments] > 1 && [string match -* [lindex $arguments 0]]} {
    set arguments [lassign $arguments option value]
    if {![dict exists $settings $option]} {
        puts stderr $study::usage
        exit 2
    }
    dict set settings $option $value
}
if {[llength $arguments] != 1 || ![string is integer -strict [dict get $settings -jobs]]
        || [dict get $settings -jobs] < 1 || [dict get $settings -jobs] > [exec nproc]
        || ![string is integer -strict [dict get $settings -runs]]} {
    puts stderr "$study::usage\n-jobs is 1 to [exec nproc], the cores of this machine"
    exit 2
}
set command "tclsh doc/study/dead_zone.tcl [join $argv]"
set out [file normalize [lindex $arguments 0]]
cd $root
study::main $settings $out $command
