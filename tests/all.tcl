# ============================================================================
# all.tcl  tcltest runner of leerin
# ============================================================================

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

set scratch [file join [file dirname $here] build tcltest]
file mkdir $scratch
set files [expr {[llength $argv] > 0 ? [lindex $argv 0] : "*.test"}]
tcltest::configure -testdir $here -tmpdir $scratch -file $files -singleproc 1 -verbose {body error}
tcltest::runAllTests
