# ============================================================================
# extract.tcl  Capacitance-only extraction of a drawn cell
# ============================================================================

if {[catch {
    set cell   $env(LEERIN_CELL)
    set folder $env(LEERIN_LAYOUT)
    set output $env(LEERIN_EXTRACT)

    # layout
    addpath $folder
    load [file join $folder $cell]
    select top cell

    # extraction, capacitors of every size
    extract path $output
    extract all
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -p $output -o [file join $output $cell.spice]
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
