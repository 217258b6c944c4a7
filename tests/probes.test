# ============================================================================
# probes.test  Booster probe scripts on small cases
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require leerin

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root doc probes booster_stress.tcl]
source [file join $root doc probes booster_fit.tcl]

set cells {.subckt ringamp VDD VSS EN ENB
X1 VDD gateap boostap boostap sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
X2 gateap ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 boostap EN sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 a b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends ringamp}
set run "* deck\nxdut vdd 0 en enb ringamp\n.control\ntran 1n 10n\n.endc\n.end\n"

# ----------------------------------------------------------------------------
# Stress deck
# ----------------------------------------------------------------------------

test probes-1 {transistors on boosted nets and the nets, capacitors left out} -body {
    lassign [probe::devices $cells] devices nets
    list [lmap device $devices {dict get $device name}] $nets
} -result {{X1 X2} {boostap gateap}}

test probes-2 {a transistor of three terminals and a cell without boosted nets fail} -body {
    list [catch {probe::devices [string map {"X2 gateap ENB VSS VSS" "X2 gateap ENB VSS"} $cells]} message] \
         $message \
         [catch {probe::devices [string map {gateap line boostap node} $cells]} other] $other
} -result {1 {X2 has 3 terminals, not four} 1 {the ringamp has no device on a boosted net}}

test probes-3 {ports take the nets that xdut ties to them, ground reads 0} -body {
    set ports {VDD VSS EN ENB}
    set outer {vdd 0 en enb}
    lmap net {VDD VSS ENB gateap} {probe::vector $net $ports $outer}
} -result {v(vdd) 0 v(enb) v(xdut.gateap)}

test probes-4 {read-outs go before the one .endc} -body {
    set deck [probe::deck $run $cells]
    list [regexp {let stress_x1_gs = vecmax\(abs\(v\(xdut.gateap\) - v\(xdut.boostap\)\)\)} $deck] \
         [regexp {let stress_x2_gd = vecmax\(abs\(v\(enb\) - v\(xdut.gateap\)\)\)} $deck] \
         [regexp {meas tran level_gateap find v\(xdut.gateap\) at=1038e-9\n} $deck] \
         [regexp {print [^\n]*stress_x2_gb[^\n]*\n\.endc} $deck]
} -result {1 1 1 1}

test probes-5 {a deck without xdut, with a port short or with two .endc fails} -body {
    list [catch {probe::deck [string map {xdut xref} $run] $cells} a] $a \
         [catch {probe::deck [string map {"enb ringamp" ringamp} $run] $cells} b] $b \
         [catch {probe::deck [string map {.endc ".endc\n.endc"} $run] $cells} c] $c
} -result {1 {the deck has no xdut line of the ringamp} 1 {xdut ties 3 nets to 4 ports} 1 {the deck has not one .endc}}

# ----------------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------------

test probes-6 {the greatest read-out of a kind, in both orders} -body {
    set log "stress_x1_gs = 1.70\nstress_x2_gd = 1.71\npeak_gateap = 1.9\n"
    set reversed "stress_x2_gd = 1.71\nstress_x1_gs = 1.70\n"
    list [probe::worst [probe::figures $log] stress_] [probe::worst [probe::figures $reversed] stress_]
} -result {{stress_x2_gd 1.71} {stress_x2_gd 1.71}}

test probes-7 {a run that printed no read-out of a kind fails} -body {
    list [catch {probe::worst [probe::figures "peak_gateap = 1.9\nstress_x1 = garbled\n"] stress_} message] $message
} -result {1 {the run printed no stress_ figure}}

# ----------------------------------------------------------------------------
# Allowance fit
# ----------------------------------------------------------------------------

# Booster 50 fF, reservoir 40 fF, coupling 5 fF, channel 7 fF: the peak
# 1.669565 V needs 60 fF on the node, 20 fF besides the reservoir; the
# level 1.510078 V needs 12 fF on the line, 10.929 fF besides the two
# switch gates of 8.5 fF/um2 * 0.063 um2 each.
test probes-8 {allowances that put the equations on a peak and a level} -body {
    set design {derived {booster {cboost 50e-15 creservoir 40e-15 coupling 5e-15 channel 7e-15}}}
    lassign [fit::allowances $design 1.669565 1.510078] node gate
    list [near $node 20e-15 1e-4] [near $gate 10.929e-15 1e-4] \
         [catch {fit::allowances $design 1.2 1.5}] [catch {fit::allowances $design 1.6 1.19}]
} -result {1 1 1 1}

cleanupTests
