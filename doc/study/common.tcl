# ============================================================================
# common.tcl  Helpers shared by the study scripts
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require leerin

# Signoff's configuration, pointed at a variant's design folder.
proc study::configuration {folder out name} {
    global root
    set text [leerin::netlist::read_file [file join $root signoff mdac1p5.toml]]
    set text [string map [list build/ra1/ [file normalize $folder]/] $text]
    regsub {include = "signoff/} $text "include = \"[file join $root signoff]/" text
    set path [file join $out $name mdac1p5.toml]
    leerin::design::put $path $text
    return $path
}
