# ============================================================================
# leerin.tcl  Package loader of leerin
# ============================================================================

package require Tcl 8.6
package require json
package require json::write

namespace eval leerin {
    variable library [file dirname [file normalize [info script]]]
    variable root    [file dirname [file dirname $library]]
}

foreach part {units fft pdk equations bootsw netlist design xschem bench spice layout extract range window cli} {
    source [file join $leerin::library $part.tcl]
}

package provide leerin 0.1
