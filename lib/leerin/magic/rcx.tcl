# ============================================================================
# rcx.tcl  Full R/C extraction of a drawn cell's GDS
# ============================================================================

crashbackups stop
if {[catch {
    set cell   $env(LEERIN_CELL)
    set folder $env(LEERIN_LAYOUT)
    set output $env(LEERIN_EXTRACT)

    # flat copy of the GDS that signoff judges
    drc off
    gds read [file join $folder $cell.gds]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "the GDS holds no cell $cell"
    }
    load $cell
    select top cell
    expand
    flatten flat_$cell
    load flat_$cell
    select top cell

    # Write beside the netlist: extresist reads the .ext files from the
    # working folder.
    cd $output
    extract do local
    extract do aliases
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0

    # Keep every labelled net's name. The lumped netlist gives each net's
    # capacitance: extresist writes a net's couplings a second time, as
    # capacitance to the substrate on its pieces.
    extresist simplify off
    port makeall
    extract all
    ext2spice extresist off
    ext2spice -o flat_${cell}_c.spice

    # every resistor; leerin reduces
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o flat_$cell.spice
} message]} {
    puts stderr "rcx: $message"
    exit 1
}
quit -noprompt
