# ============================================================================
# xschem.tcl  xschem schematics, symbols and batch netlists
# ============================================================================

namespace eval leerin::xschem {

    # ------------------------------------------------------------------------
    # Pin offsets of the symbols used, at rotation 0
    # ------------------------------------------------------------------------
    variable pins {
        sky130_fd_pr/nfet_01v8_lvt.sym {d {20 -30} g {-20 0} s {20 30} b {20 0}}
        sky130_fd_pr/pfet_01v8_lvt.sym {d {20 30}  g {-20 0} s {20 -30} b {20 0}}
        sky130_fd_pr/nfet_03v3_nvt.sym {d {20 -30} g {-20 0} s {20 30} b {20 0}}
        sky130_fd_pr/cap_mim_m3_1.sym  {c0 {0 -30} c1 {0 30}}
        capa.sym                       {p {0 -30} m {0 30}}
        vsource.sym                    {p {0 -30} m {0 30}}
        switch_ngspice.sym             {P {0 -30} M {0 30} CP {-40 0} CM {-40 20}}
    }

    variable symbol_of {
        sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr/nfet_01v8_lvt.sym
        sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr/pfet_01v8_lvt.sym
        sky130_fd_pr__nfet_03v3_nvt sky130_fd_pr/nfet_03v3_nvt.sym
        sky130_fd_pr__cap_mim_m3_1  sky130_fd_pr/cap_mim_m3_1.sym
    }

    # Pin directions of each cell's ports; the rest are inout
    variable directions {
        ringamp {inputs {INP INN EN ENB VBN VBP VCM}  outputs {OUTP OUTN}}
        bootsw  {inputs {CK IN}                       outputs {OUT}}
    }
}

proc leerin::xschem::micron {value} {
    return [format %.4g [expr {$value * 1e6}]]
}

# One instance with a net label on every pin.
proc leerin::xschem::instance {symbol x y properties connections} {
    variable pins
    set lines [list "C {$symbol} $x $y 0 0 {$properties}"]
    dict for {pin net} $connections {
        lassign [dict get $pins $symbol $pin] dx dy
        lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=l[incr ::leerin::xschem::label] lab=$net}"
    }
    return $lines
}

proc leerin::xschem::header {} {
    set ::leerin::xschem::label 0
    return [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
}

proc leerin::xschem::device_lines {device x y} {
    variable symbol_of
    set model [dict get $device model]
    set symbol [dict get $symbol_of $model]
    set short [string map {sky130_fd_pr__ ""} $model]
    set name [dict get $device name]
    if {$short eq "cap_mim_m3_1"} {
        set properties "name=$name model=$short W=[micron [dict get $device w]] L=[micron [dict get $device l]] MF=1 spiceprefix=X"
        return [instance $symbol $x $y $properties [dict create c0 [dict get $device c0] c1 [dict get $device c1]]]
    }
    set properties "name=$name L=[micron [dict get $device l]] W=[micron [dict get $device w]] nf=[dict get $device nf] mult=1 model=$short spiceprefix=X"
    return [instance $symbol $x $y $properties \
        [dict create d [dict get $device d] g [dict get $device g] s [dict get $device s] b [dict get $device b]]]
}

# ----------------------------------------------------------------------------
# Cell schematics and symbols
# ----------------------------------------------------------------------------

proc leerin::xschem::cell_schematic {cell ports devices} {
    variable directions
    set inputs  [dict get $directions $cell inputs]
    set outputs [dict get $directions $cell outputs]
    set lines [header]
    set row 0
    foreach port $ports {
        set kind [expr {$port in $inputs ? "ipin" : ($port in $outputs ? "opin" : "iopin")}]
        lappend lines "C {$kind.sym} -300 [expr {$row * 30}] 0 0 {name=p[incr row] lab=$port}"
    }
    set index 0
    foreach device $devices {
        set x [expr {($index % 8) * 200}]
        set y [expr {($index / 8) * 160}]
        lappend lines {*}[device_lines $device $x $y]
        incr index
    }
    return "[join $lines \n]\n"
}

# Pin offsets of a cell symbol: outputs on the right, the rest on the left.
proc leerin::xschem::symbol_pins {cell ports} {
    variable directions
    set outputs [dict get $directions $cell outputs]
    set pins [dict create]
    set rows [dict create -100 0 100 0]
    foreach port $ports {
        set x [expr {$port in $outputs ? 100 : -100}]
        dict set pins $port [list $x [expr {[dict get $rows $x] * 20}]]
        dict incr rows $x
    }
    return $pins
}

proc leerin::xschem::cell_symbol {cell ports} {
    variable directions
    set inputs  [dict get $directions $cell inputs]
    set outputs [dict get $directions $cell outputs]
    set pins [symbol_pins $cell $ports]
    set lowest 0
    dict for {port place} $pins {
        set lowest [expr {max($lowest, [lindex $place 1])}]
    }
    set height [expr {$lowest + 40}]
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}"]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines "V {}" "S {}" "E {}"
    lappend lines "B 4 -80 -20 80 [expr {$height - 20}] {}"
    set pinlines {}
    dict for {port place} $pins {
        lassign $place x y
        if {$x > 0} {
            set line "L 4 80 $y 100 $y {}"
            set text "T {$port} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        } else {
            set line "L 4 -100 $y -80 $y {}"
            set text "T {$port} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        }
        set direction [expr {$port in $inputs ? "in" : ($port in $outputs ? "out" : "inout")}]
        lappend pinlines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
        lappend lines $line $text
    }
    lappend lines {*}$pinlines
    lappend lines "T {@symname} -40 [expr {$height - 10}] 0 0 0.25 0.25 {}"
    lappend lines "T {@name} -40 -35 0 0 0.25 0.25 {}"
    return "[join $lines \n]\n"
}

proc leerin::xschem::write_cell {folder cell ports devices} {
    leerin::design::put [file join $folder xschem $cell.sch] [cell_schematic $cell $ports $devices]
    leerin::design::put [file join $folder xschem $cell.sym] [cell_symbol $cell $ports]
}

# ----------------------------------------------------------------------------
# Batch netlist
# ----------------------------------------------------------------------------

# Create HOME/.xschem first and keep undo in memory: without either, runs
# started together exit 1 with no netlist or a cut hierarchical one. A cell
# is netlisted in xschem's LVS format, the only one in which xschem 3.4.7
# writes the top .subckt line.
proc leerin::xschem::netlist {folder cell target} {
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    set source [file join $folder xschem $cell.sch]
    set output [file join $folder [file dirname $target]]
    file mkdir $output
    set subckt [expr {[string match netlist/schematic/* $target] ? 1 : 0}]
    set directory [file normalize [file join $folder xschem]]
    set setup "set lvs_netlist $subckt; set undo_type memory; append XSCHEM_LIBRARY_PATH :$directory"
    if {[catch {exec xschem -n -s -q -x --rcfile [leerin::pdk::xschemrc] --tcl $setup \
            -o [file normalize $output] -N [file tail $target] $source 2>@1} log]} {
        return -code error "xschem failed on $cell.sch: [string trim $log]"
    }
    set written [file join $folder $target]
    if {![file exists $written] || [file size $written] == 0} {
        return -code error "xschem wrote no netlist for $cell.sch"
    }
    set channel [open $written r]
    set text [read $channel]
    close $channel
    if {$subckt && ![regexp -line "^\\.subckt $cell " $text]} {
        return -code error "xschem netlist of $cell has no .subckt $cell line"
    }
    if {![regexp -line {^\.end\s*$} $text] && ![regexp -line {^\.ends\s*$} $text]} {
        return -code error "xschem netlist of $cell ends early"
    }
    return $written
}
