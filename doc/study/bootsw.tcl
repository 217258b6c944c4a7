#!/usr/bin/env tclsh
# ============================================================================
# bootsw.tcl  Extracted THD and flatness of both switch variants
# ============================================================================

namespace eval study {
    variable corners  {tt ss_cold ss_hot ff_cold ff_hot sf fs}
    variable variants {lvt native}
    variable benches  {
        bootsw_thd {thd_db}
        bootsw_ron {ron_flatness_pct ron_mean_ohm}
    }
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# One variant
# ----------------------------------------------------------------------------

proc study::build {variant out} {
    set folder [file join $out $variant ra1]
    file delete -force $folder
    foreach command [list [list size ringamp -stage mdac1p5 -switch $variant -out $folder] [list layout $folder]] {
        if {[leerin::cli::main $command] != 0} {
            return -code error "$variant: leerin [lindex $command 0] failed"
        }
    }
    return $folder
}

# Both benches on the extracted switch at every corner, side by side.
proc study::measure {config out variant} {
    variable corners
    variable benches
    set row [dict create]
    dict for {bench figures} $benches {
        set jobs {}
        foreach corner $corners {
            set folder [file join $out $variant $bench.$corner]
            lappend jobs $corner [open "|signoff sim $config $bench --corner $corner --out $folder 2>@1" r]
        }
        foreach {corner job} $jobs {
            set text [read $job]
            catch {close $job}
            leerin::design::put [file join $out $variant $bench.$corner.txt] $text
            foreach figure $figures {
                if {![regexp "$figure=(\[-+0-9.eE\]+)" $text -> value]} {
                    return -code error "$variant at $corner printed no $figure"
                }
                dict set row $corner $figure $value
            }
        }
    }
    return $row
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc study::main {out} {
    variable variants
    variable corners
    set lines [list "| Variant | Corner | THD (dB) | Flatness (%) | Mean R (Ohm) |" "|---|---|---:|---:|---:|"]
    foreach variant $variants {
        set folder [build $variant $out]
        set row [measure [configuration $folder $out $variant] $out $variant]
        foreach corner $corners {
            dict with row $corner {}
            lappend lines [format "| %s | %s | %.1f | %.1f | %.1f |" $variant $corner $thd_db $ron_flatness_pct $ron_mean_ohm]
        }
        puts stderr "$variant done"
    }
    leerin::design::put [file join $out table.md] "[join $lines \n]\n"
}

if {[llength $argv] != 1} {
    puts stderr "usage: bootsw.tcl RUN_FOLDER, which receives table.md"
    exit 2
}
cd $root
study::main [file normalize [lindex $argv 0]]
