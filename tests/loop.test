# ----------------------------------------------------------------------------
# loop.test    Tests of the loop gain and closed-loop Q measures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches loop.tcl]

proc case_text {name} {
  set channel [open [file join $::cases $name]]
  set text [read $channel]
  close $channel
  return $text
}

# Runs a case network with the bench's own control text in a folder of its own
proc loop_figures {name body names} {
  set folder [makeDirectory run_$name]
  set deck "test $name\n[case_text $name]\n[bench::control $body]\n.end\n"
  bench::write [file join $folder $name.sp] $deck
  set status [catch {exec sh -c "cd '$folder' && ngspice -b '$name.sp' 2>&1"} log]
  removeDirectory run_$name
  if {$status} {
    error "ngspice failed on $name"
  }
  return [measure::figures $log $names]
}

proc within {value expected tolerance} {
  return [expr {abs($value - $expected) <= $tolerance}]
}

# ---------------------------------------------------------------- closed-loop Q

# Phase margins of Eq. 8 of the first reference for each Q
foreach {q margin} {0.5 76.35 0.707 65.54 1.19 44.98} {
  test known_q_$q "a second-order network of Q $q" -body {
    set figures [loop_figures known_q_$q.cir [loop::q_control vout] {q pm_q_deg}]
    list [within [dict get $figures q] $q [expr {0.005 * $q}]] [within [dict get $figures pm_q_deg] $margin 0.3]
  } -result {1 1}
}

test first_order {a response that never reaches -90 degrees gives no Q} -body {
  loop_figures first_order.cir [loop::q_control vout] {q}
} -returnCodes error -match glob -result {*no value for q*}

# ---------------------------------------------------------------- loop gain

# Margins and crossover frequencies of the return ratio of the case networks,
# gm * (Zo || (Rf + Zy)) * Zy / (Rf + Zy), solved outside ngspice
foreach {name margin crossover} {known_margin_30.cir 29.94 42.84 known_margin_56.cir 56.16 59.49} {
  test $name "the loop gain of a network of known margin" -body {
    set figures [loop_figures $name "[loop::q_control o]\n[loop::margin_control x vloop]" {pm_deg fc_mhz}]
    list [within [dict get $figures pm_deg] $margin 0.1] [within [dict get $figures fc_mhz] $crossover [expr {0.005 * $crossover}]]
  } -result {1 1}
}

test no_crossing {a loop gain that never reaches one gives no margin} -body {
  loop_figures no_crossing.cir "[loop::q_control o]\n[loop::margin_control x vloop]" {pm_deg}
} -returnCodes error -match glob -result {*no value for pm_deg*}

# ---------------------------------------------------------------- probe

test probe_schematic {only the input device's gate moves, inside the core alone} -body {
  set text [loop::insert_probe [case_text core_netlist.spice] core vin {fold_in} vin_loop]
  list [regexp {XM_pair_in fold_in vin_loop tail tail} $text] [regexp {XM_pair_ref fold_ref vref tail} $text] \
    [regexp {XM_switch top0 vin vin vss} $text] [regexp {XM1 vdd vin out out} $text] \
    [regexp {vloop vin_loop vin dc 0 ac \{loop_v\}\niloop 0 vin dc 0 ac \{loop_i\}\n\.ends} $text] \
    [regexp {\+ mult=1 m=1} $text]
} -result {1 1 1 1 1 1}

test probe_extracted {every finger moves, with drain and source either way} -body {
  set text [loop::insert_probe [case_text core_extracted.spice] core vin {fold_in} vin_loop]
  list [regexp {X0 tail vin_loop fold_in tail} $text] [regexp {X1 fold_in vin_loop tail tail} $text] \
    [regexp {X2 fold_ref vref tail tail} $text] [regexp {C0 vin vss 12f} $text]
} -result {1 1 1 1}

test probe_no_device {a core without the input device fails} -body {
  loop::insert_probe [case_text core_netlist.spice] core vin {fold_out} vin_loop
} -returnCodes error -match glob -result {*no device of core*}

test probe_no_subckt {a netlist without the core fails} -body {
  loop::insert_probe [case_text core_netlist.spice] amplifier vin {fold_in} vin_loop
} -returnCodes error -match glob -result {*no subcircuit amplifier*}

test probe_node_taken {a probe node that the core already has fails} -body {
  loop::insert_probe [case_text core_netlist.spice] core vin {fold_in} top0
} -returnCodes error -match glob -result {*already has a node top0*}

cleanupTests
