# ============================================================================
# extract.tcl  Reduced R/C netlists of the drawn cells
# ============================================================================

namespace eval leerin::extract {

    # ------------------------------------------------------------------------
    # Reduction
    # ------------------------------------------------------------------------
    # Values held by the extraction study to signoff's full R/C netlist.
    # A signal net's pieces across less than the merge resistance, in ohms,
    # become one node. A rail keeps every piece: its sub-ohm pieces add up
    # along it, and joining them moved the settled output at ff and 85 C by
    # 0.19 mV. An inner node whose capacitance over its conductance lies
    # under tau is eliminated, if it has at most the degree's resistors,
    # and a mesh resistor under the share of the conductance at either end
    # is dropped; both keep the meshes sparse. A capacitor under the floor,
    # in farads, joins the largest one between the same two nets.
    variable merge  20
    variable tau    1e-12
    variable degree 16
    variable share  0.02
    variable floor  1e-17

    # Supply nets. A capacitor to a rail ends at the rail's own node, and a
    # body that is no other terminal is tied there: the wells carry little
    # but body current.
    variable rails  {VDD VSS}
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Cells of a design folder with a drawn layout, each newer than design.json.
proc leerin::extract::cells {folder} {
    set design [file join $folder design.json]
    if {![file exists $design]} {
        leerin::cli::fail "extract: no design.json in $folder: run leerin size first"
    }
    set layout [file join $folder layout]
    set cells {}
    foreach cell {ringamp bootsw} {
        if {[file exists [file join $layout $cell.gds]]} {
            lappend cells $cell
        }
    }
    if {[llength $cells] == 0} {
        leerin::cli::fail "extract: no layout in $layout: run leerin layout first"
    }
    foreach cell $cells {
        set gds [file join $layout $cell.gds]
        if {[file mtime $gds] < [file mtime $design]} {
            leerin::cli::fail "extract: $gds is older than $design: run leerin layout again"
        }
    }
    return $cells
}

# Each cell's reduced R/C netlist under netlist/rcx/, written whole or not
# at all.
proc leerin::extract::run {folder} {
    set cells  [cells $folder]
    set layout [file normalize [file join $folder layout]]
    set output [file normalize [file join $folder netlist rcx]]
    set work   [file join $output work]
    file delete -force $work
    file mkdir $work
    set written {}
    try {
        foreach cell $cells {
            set schematic [schematic_ports [file join $folder netlist schematic $cell.spice]]
            set raw    [file join $work flat_$cell.spice]
            set lumped [file join $work flat_${cell}_c.spice]
            # Run Magic without address randomisation, so that two runs in
            # one folder agree to the last digit; canonical covers the
            # numbering that moves from folder to folder.
            leerin::layout::run_magic rcx.tcl [list LEERIN_CELL $cell LEERIN_LAYOUT $layout \
                LEERIN_EXTRACT $work] [list $raw $lumped] {setarch -R}
            set text [reduce [leerin::netlist::read_file $raw] [leerin::netlist::read_file $lumped] \
                $cell $schematic]
            lappend written $cell $text
        }
    } on error {message options} {
        file delete -force $work
        if {[dict get $options -errorcode] eq {LEERIN USAGE}} {
            return -options $options $message
        }
        leerin::cli::fail "extract: $message"
    }
    file delete -force $work
    foreach {cell text} $written {
        set path [file join $output $cell.spice]
        leerin::design::put $path $text
        puts "extract $cell: [file join $folder netlist rcx $cell.spice]"
    }
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Port order of a cell's schematic netlist.
proc leerin::extract::schematic_ports {path} {
    if {![file exists $path]} {
        leerin::cli::fail "extract: no schematic netlist $path: run leerin size first"
    }
    foreach line [leerin::netlist::lines [leerin::netlist::read_file $path]] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    return -code error "no .subckt line in $path"
}

# Magic's flat netlist read as devices, resistors and capacitors, its
# nodes as Magic names them.
proc leerin::extract::parse {text cell} {
    set devices    {}
    set resistors  {}
    set capacitors {}
    set ports      {}
    foreach line [leerin::netlist::lines $text] {
        if {[regexp {^\*} $line] || [regexp -nocase {^\.ends} $line]} {
            continue
        }
        regsub {\s+\$.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            set ports [lrange $words 2 end]
            continue
        }
        switch -regexp -- [lindex $words 0] {
            {^[Xx]} {
                set split [lsearch -regexp $words {=}]
                if {$split < 0} {
                    set split [llength $words]
                }
                if {$split < 4} {
                    return -code error "device line with fewer than two nodes: $line"
                }
                lappend devices [list [lindex $words 0] [lrange $words 1 $split-2] [lrange $words $split-1 end]]
            }
            {^[Rr]} {
                lappend resistors [lrange [element $words $line resistor] 1 end]
            }
            {^[Cc]} {
                lappend capacitors [lrange [element $words $line capacitor] 1 end]
            }
            default {
                return -code error "unexpected line in Magic's netlist of $cell: $line"
            }
        }
    }
    if {[llength $ports] == 0} {
        return -code error "Magic's netlist of $cell has no .subckt line"
    }
    if {[llength $devices] == 0} {
        return -code error "Magic's netlist of $cell holds no device"
    }
    return [dict create ports $ports devices $devices resistors $resistors capacitors $capacitors]
}

# Pieces renamed in an order that Magic's memory layout does not set, and
# the elements sorted. Magic numbers a net's pieces in an order that moves
# with the folder and the environment, and the reduction follows the order
# of its input. A terminal piece takes the order of the devices, an inner
# piece the order of a walk from the net's own node and its terminals that
# takes neighbours by resistance.
proc leerin::extract::canonical {netlist} {
    set names [dict create]
    set counts [dict create]
    foreach device [dict get $netlist devices] {
        foreach node [lindex $device 1] {
            if {[string first . $node] >= 0 && ![dict exists $names $node]} {
                set net [net_of $node]
                dict set names $node "$net.t[expr {[dict exists $counts $net] ? [dict get $counts $net] : 0}]"
                dict incr counts $net
            }
        }
    }

    # walk each net from its own node and terminals
    set links [dict create]
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohms
        dict lappend links $a [list $b $ohms]
        dict lappend links $b [list $a $ohms]
    }
    set starts {}
    foreach node [lsort [dict keys $links]] {
        if {[string first . $node] < 0} {
            lappend starts $node
        }
    }
    lappend starts {*}[dict keys $names]
    set inner [dict create]
    foreach start $starts {
        set queue [list $start]
        while {[llength $queue] > 0} {
            set node  [lindex $queue 0]
            set queue [lrange $queue 1 end]
            if {![dict exists $links $node]} {
                continue
            }
            foreach link [lsort -real -index 1 [dict get $links $node]] {
                set other [lindex $link 0]
                if {[string first . $other] < 0 || [dict exists $names $other]} {
                    continue
                }
                set net [net_of $other]
                dict set names $other "$net.n[expr {[dict exists $inner $net] ? [dict get $inner $net] : 0}]"
                dict incr inner $net
                lappend queue $other
            }
        }
    }

    # elements renamed and sorted
    set rename {{map node} {expr {[dict exists $map $node] ? [dict get $map $node] : $node}}}
    dict set netlist devices [lmap device [dict get $netlist devices] {
        lassign $device name nodes rest
        list $name [lmap node $nodes {apply $rename $names $node}] $rest
    }]
    foreach key {resistors capacitors} {
        dict set netlist $key [lsort [lmap element [dict get $netlist $key] {
            lassign $element a b value
            list {*}[lsort [list [apply $rename $names $a] [apply $rename $names $b]]] $value
        }]]
    }
    return $netlist
}

# A two-terminal line's words, its value in SI.
proc leerin::extract::element {words line kind} {
    if {[llength $words] != 4} {
        return -code error "$kind line not of the form 'name a b value': $line"
    }
    if {[catch {leerin::units::parse [lindex $words 3]} value] || $value < 0} {
        return -code error "$kind value '[lindex $words 3]' is not a number: $line"
    }
    return [lreplace $words 3 3 $value]
}

# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

# The net a node belongs to: Magic names a net's pieces NET.piece.
proc leerin::extract::net_of {node} {
    return [lindex [split $node .] 0]
}

# Add to an entry of a two-level dict of node to node to value, both ways.
proc leerin::extract::add {table a b value} {
    upvar 1 $table links
    foreach {from to} [list $a $b $b $a] {
        if {[dict exists $links $from $to]} {
            dict set links $from $to [expr {[dict get $links $from $to] + $value}]
        } else {
            dict set links $from $to $value
        }
    }
}

# Eliminate every quick inner node: one that is no net's own node and no
# device terminal, whose capacitance over its conductance lies under the
# time constant, with at most the degree's resistors. Its resistors become
# a mesh between its neighbours, exact at DC, and each of its capacitors is
# shared among them by conductance (time-constant equilibration, TICER).
# Returns the conductances and capacitances left, as two-level dicts.
proc leerin::extract::eliminate {conductances capacitances kept tau degree} {
    # fewest resistors first, which keeps the meshes small
    for {set limit 1} {$limit <= $degree} {incr limit} {
        set queue [dict keys $conductances]
        while {[llength $queue] > 0} {
            set next {}
            foreach node $queue {
                if {[dict exists $kept $node] || ![dict exists $conductances $node]} {
                    continue
                }
                set neighbours [dict get $conductances $node]
                if {[dict size $neighbours] > $limit} {
                    continue
                }
                set total [tcl::mathop::+ 0.0 {*}[dict values $neighbours]]
                set loads [expr {[dict exists $capacitances $node] ? [dict get $capacitances $node] : {}}]
                if {[tcl::mathop::+ 0.0 {*}[dict values $loads]] >= $tau * $total} {
                    continue
                }

                # resistors into a mesh
                set pairs [dict keys $neighbours]
                dict unset conductances $node
                foreach neighbour $pairs {
                    dict unset conductances $neighbour $node
                }
                set count [llength $pairs]
                for {set i 0} {$i < $count} {incr i} {
                    set a [lindex $pairs $i]
                    for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
                        set b [lindex $pairs $k]
                        add conductances $a $b [expr {[dict get $neighbours $a] * [dict get $neighbours $b] / $total}]
                    }
                }

                # capacitors shared by conductance
                dict unset capacitances $node
                dict for {other value} $loads {
                    dict unset capacitances $other $node
                    foreach neighbour $pairs {
                        if {$neighbour ne $other} {
                            add capacitances $neighbour $other [expr {$value * [dict get $neighbours $neighbour] / $total}]
                        }
                    }
                }
                lappend next {*}$pairs
            }
            set queue [lsort -unique $next]
        }
    }
    return [list $conductances $capacitances]
}

# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

# A lumped netlist's node as the R/C netlist names the net: Magic marks an
# unnamed net with a trailing #.
proc leerin::extract::lumped_net {node} {
    set node [string trimright $node #]
    return [expr {$node eq "0" ? "VSS" : $node}]
}

# Each net's pieces with their shares of its capacitance. extresist hands
# every piece its share as a capacitor to the substrate node VSS; a net
# with no such capacitor is one piece.
proc leerin::extract::shares {capacitors} {
    set weights [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {$a eq "VSS"} {
            lassign [list $b $a] a b
        }
        if {$b ne "VSS" || [string first . $a] < 0} {
            continue
        }
        dict set weights [net_of $a] $a [expr {([dict exists $weights [net_of $a] $a] ? [dict get $weights [net_of $a] $a] : 0.0) + $farads}]
    }
    set shares [dict create]
    dict for {net pieces} $weights {
        set total [tcl::mathop::+ {*}[dict values $pieces]]
        if {$total <= 0} {
            continue
        }
        dict set shares $net [dict map {piece farads} $pieces {expr {$farads / $total}}]
    }
    return $shares
}

proc leerin::extract::pieces {shares net} {
    if {[dict exists $shares $net]} {
        return [dict get $shares $net]
    }
    return [dict create $net 1.0]
}

# The piece of a net with the largest share.
proc leerin::extract::heaviest {shares net} {
    set best $net
    set most -1.0
    dict for {piece share} [pieces $shares $net] {
        if {$share > $most} {
            set best $piece
            set most $share
        }
    }
    return $best
}

# The lumped netlist's capacitors spread over the pieces of the R/C
# netlist. A capacitor to a rail goes over the other net's pieces by share
# to the rail's own node; a coupling between signals goes half over each
# net's pieces to the other net's heaviest piece.
proc leerin::extract::place {lumped shares} {
    variable rails
    set placed {}
    foreach capacitor $lumped {
        lassign $capacitor a b farads
        set a [lumped_net $a]
        set b [lumped_net $b]
        if {$a eq $b || $farads == 0} {
            continue
        }
        if {[string toupper $a] in $rails && $b ne "VSS"} {
            lassign [list $b $a] a b
        }
        if {[string toupper $b] in $rails} {
            dict for {piece share} [pieces $shares $a] {
                lappend placed [list $piece $b [expr {$farads * $share}]]
            }
            continue
        }
        foreach {near far} [list $a $b $b $a] {
            set end [heaviest $shares $far]
            dict for {piece share} [pieces $shares $near] {
                lappend placed [list $piece $end [expr {$farads * $share / 2.0}]]
            }
        }
    }
    return $placed
}

# Magic's full R/C netlist reduced to the resistance that matters, as the
# cell's subcircuit: the schematic's ports in its order, a net's other
# pieces as NET__piece, the substrate on VSS.
# Couplings under the floor moved onto the largest coupling between the
# same two nets, which keeps every net pair's capacitance.
proc leerin::extract::gather {capacitances} {
    variable floor
    set largest [dict create]
    dict for {a row} $capacitances {
        dict for {b farads} $row {
            if {$a >= $b} {
                continue
            }
            set nets [lsort [list [net_of $a] [net_of $b]]]
            if {![dict exists $largest $nets] || $farads > [lindex [dict get $largest $nets] 2]} {
                dict set largest $nets [list $a $b $farads]
            }
        }
    }
    set gathered [dict create]
    dict for {a row} $capacitances {
        dict for {b farads} $row {
            if {$a >= $b} {
                continue
            }
            if {$farads < $floor} {
                lassign [dict get $largest [lsort [list [net_of $a] [net_of $b]]]] a b
            }
            add gathered $a $b $farads
        }
    }
    return $gathered
}

# Join the pieces of a signal net on either side of each resistor under the
# merge value to one node, a net's own node where the group holds it;
# extends a map of piece to node.
proc leerin::extract::join_short {resistors map} {
    variable merge
    variable rails
    set parent [dict create]
    foreach {node to} $map {
        dict set parent $node $to
    }
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$ohms >= $merge} {
            continue
        }
        if {[string toupper [net_of $a]] in $rails} {
            continue
        }
        set a [root parent $a]
        set b [root parent $b]
        if {$a eq $b} {
            continue
        }
        if {[string first . $b] < 0} {
            dict set parent $a $b
        } else {
            dict set parent $b $a
        }
    }
    set joined [dict create]
    foreach node [dict keys $parent] {
        dict set joined $node [root parent $node]
    }
    return $joined
}

# Root of a node in a forest of parents.
proc leerin::extract::root {table node} {
    upvar 1 $table parent
    while {[dict exists $parent $node]} {
        set node [dict get $parent $node]
    }
    return $node
}

# Drop each resistor of a mesh whose conductance is under the prune share
# of the conductance at either of its ends.
proc leerin::extract::prune {conductances} {
    variable share
    if {$share <= 0} {
        return $conductances
    }
    set totals [dict map {node row} $conductances {tcl::mathop::+ 0.0 {*}[dict values $row]}]
    set weak {}
    dict for {a row} $conductances {
        dict for {b siemens} $row {
            if {$a < $b && $siemens < $share * min([dict get $totals $a], [dict get $totals $b])} {
                lappend weak $a $b
            }
        }
    }
    foreach {a b} $weak {
        dict unset conductances $a $b
        dict unset conductances $b $a
    }
    return $conductances
}

# Each net's nodes, device terminals among them, still joined by its
# resistors.
proc leerin::extract::connected {conductances terminals cell} {
    set nets [dict create]
    foreach node [concat [dict keys $terminals] [dict keys $conductances]] {
        dict set nets [net_of $node] $node 1
    }
    dict for {net nodes} $nets {
        set start [lindex [dict keys $nodes] 0]
        set seen  [dict create $start 1]
        set queue [list $start]
        while {[llength $queue] > 0} {
            set node  [lindex $queue end]
            set queue [lrange $queue 0 end-1]
            if {![dict exists $conductances $node]} {
                continue
            }
            foreach next [dict keys [dict get $conductances $node]] {
                if {![dict exists $seen $next]} {
                    dict set seen $next 1
                    lappend queue $next
                }
            }
        }
        foreach node [dict keys $nodes] {
            if {![dict exists $seen $node]} {
                return -code error "the reduced netlist of $cell leaves $node apart from the rest of $net"
            }
        }
    }
}

proc leerin::extract::mapped {map node} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return $node
}

proc leerin::extract::reduce {text lumped cell ports} {
    variable rails
    variable merge
    variable tau
    variable degree
    variable share
    set netlist [canonical [parse $text $cell]]
    set lumped [lsort [lmap capacitor [dict get [parse $lumped $cell] capacitors] {
        lassign $capacitor a b farads
        list {*}[lsort [list [lumped_net $a] [lumped_net $b]]] $farads
    }]]
    set found [dict get $netlist ports]
    foreach port $ports {
        if {[lsearch -exact -nocase $found $port] < 0} {
            return -code error "Magic's netlist of $cell lacks the port $port: the layout has no label for it"
        }
    }

    # bodies to their rail's own node
    set terminals [dict create]
    set wells [dict create]
    foreach device [dict get $netlist devices] {
        set nodes [lindex $device 1]
        foreach node [lrange $nodes 0 2] {
            dict set terminals $node 1
        }
        if {[llength $nodes] == 4} {
            dict set wells [lindex $nodes 3] 1
        }
    }
    set tied [dict create]
    foreach node [dict keys $wells] {
        if {![dict exists $terminals $node] && [string toupper [net_of $node]] in $rails} {
            dict set tied $node [net_of $node]
        }
    }
    set tied [join_short [dict get $netlist resistors] $tied]
    dict set netlist devices [lmap device [dict get $netlist devices] {
        lassign $device name nodes rest
        list $name [lmap node $nodes {mapped $tied $node}] $rest
    }]

    # device terminals and the nets' own nodes stay
    set kept [dict create VSS 1]
    foreach device [dict get $netlist devices] {
        foreach node [lindex $device 1] {
            dict set kept $node 1
        }
    }
    set conductances [dict create]
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohms
        set a [mapped $tied $a]
        set b [mapped $tied $b]
        if {$a eq $b} {
            continue
        }
        if {[net_of $a] ne [net_of $b]} {
            return -code error "a resistor of Magic's netlist of $cell joins the nets [net_of $a] and [net_of $b]"
        }
        if {$ohms <= 0} {
            return -code error "a resistor of Magic's netlist of $cell has no resistance: $a $b $ohms"
        }
        foreach node [list $a $b] {
            if {[string first . $node] < 0} {
                dict set kept $node 1
            }
        }
        add conductances $a $b [expr {1.0 / $ohms}]
    }

    # lumped capacitance on the pieces
    set capacitances [dict create]
    foreach capacitor [place $lumped [shares [dict get $netlist capacitors]]] {
        lassign $capacitor a b farads
        set a [mapped $tied $a]
        set b [mapped $tied $b]
        foreach node [list $a $b] {
            if {![dict exists $kept $node] && ![dict exists $conductances $node]} {
                return -code error "the lumped netlist of $cell puts capacitance on $node, which its R/C netlist lacks"
            }
        }
        if {$a ne $b} {
            add capacitances $a $b $farads
        }
    }

    lassign [eliminate $conductances $capacitances $kept $tau $degree] conductances capacitances
    set conductances [prune $conductances]
    connected $conductances $kept $cell
    set capacitances [gather $capacitances]

    # the cell's subcircuit
    set body {}
    foreach device [dict get $netlist devices] {
        lassign $device name nodes rest
        lappend body [join [concat [list $name] [lmap node $nodes {node $node}] $rest] " "]
    }
    set resistors 0
    dict for {a row} $conductances {
        dict for {b siemens} $row {
            if {$a < $b} {
                lappend body [format "R%d %s %s %.6g" $resistors [node $a] [node $b] [expr {1.0 / $siemens}]]
                incr resistors
            }
        }
    }
    set capacitors 0
    dict for {a row} $capacitances {
        dict for {b farads} $row {
            if {$a < $b} {
                lappend body [format "C%d %s %s %.6gf" $capacitors [node $a] [node $b] [expr {$farads * 1e15}]]
                incr capacitors
            }
        }
    }
    set head [list \
        "* $cell, R/C extracted by Magic and reduced by leerin extract" \
        [format "* signal pieces under %g ohm joined, nodes under %g ps eliminated, meshes pruned at %g %%" \
            $merge [expr {$tau * 1e12}] [expr {$share * 100}]] \
        [format "* %d devices, %d resistors, %d capacitors" [llength [dict get $netlist devices]] $resistors $capacitors] \
        ".subckt $cell [join $ports { }]"]
    return [join [concat $head $body [list ".ends $cell"]] \n]\n
}

# A node's name in the reduced netlist.
proc leerin::extract::node {name} {
    if {$name eq "0"} {
        return VSS
    }
    return [string map {. __} $name]
}
