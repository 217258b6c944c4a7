# ============================================================================
# pkgIndex.tcl  Package index of leerin
# ============================================================================

package ifneeded leerin 0.1 [list source [file join $dir leerin.tcl]]
