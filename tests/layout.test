# ============================================================================
# layout.test  Layout runs on good and broken design folders
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
set folder [file join [temporaryDirectory] layout]
file delete -force $folder
leerin_run size ringamp -stage mdac1p5 -out $folder

proc edit_design {path script} {
    set channel [open [file join $path design.json] r]
    set text [read $channel]
    close $channel
    set text [apply [list text $script] $text]
    set channel [open [file join $path design.json] w]
    puts -nonewline $channel $text
    close $channel
}

test layout-1 {layout writes the three views} -body {
    set result [leerin_run layout $folder]
    list [lindex $result 0] [lmap view {ringamp.mag ringamp.gds ringamp.lef} {file exists [file join $folder layout $view]}]
} -result {0 {1 1 1}}

test layout-2 {a device without its width fails and keeps the earlier views} -setup {
    set broken [file join [temporaryDirectory] broken]
    file delete -force $broken
    file copy $folder $broken
    set before [file mtime [file join $broken layout ringamp.gds]]
    edit_design $broken {regsub {"w"\s*:\s*[0-9.eE+-]+,} $text ""}
    after 1100
} -body {
    set result [leerin_run layout $broken]
    list [lindex $result 0] [expr {[file mtime [file join $broken layout ringamp.gds]] == $before}]
} -result {1 1}

test layout-3 {a garbled design.json fails before magic runs} -setup {
    edit_design $broken {string range $text 0 200}
} -body {
    leerin_run layout $broken
} -result [list 2 "leerin: layout: [file join [temporaryDirectory] broken] holds an unreadable design.json; allowed: a folder written by leerin size ringamp"]

file delete -force $folder $broken
cleanupTests
