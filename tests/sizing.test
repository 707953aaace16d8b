# ----------------------------------------------------------------------------
# sizing.test    Tests of the feedback capacitance sizing script
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts cf_sizing.tcl]
source $script

proc sizing {args} {
  return [cf_sizing::main $args]
}

proc within {value expected tolerance} {
  return [expr {abs($value - $expected) <= $tolerance}]
}

proc run_script {args} {
  set status [catch {exec tclsh $::script {*}$args 2>@1} output]
  return [list $status $output]
}

# ---------------------------------------------------------------- published example
# First reference, Table 1: 2.2 GHz, 4 pF, 4 kOhm, infinite gain.

test crossover_rule {crossover rule gives 269 fF} -body {
  set result [sizing -cin 4p -rf 4k -fgbw 2.2g -q 0.707]
  within [dict get $result crossover_ff] 269 1
} -result 1

test q_rule_45_degrees {Q = 1.19 gives 226 fF at 45 degrees} -body {
  set result [sizing -cin 4p -rf 4k -fgbw 2.2g -q 1.19 -av inf]
  list [within [dict get $result cf_ff] 226 1] [within [dict get $result pm_deg] 45 0.1]
} -result {1 1}

test q_rule_76_degrees {Q = 0.50 gives 538 fF at 76.3 degrees} -body {
  set result [sizing -cin 4p -rf 4k -fgbw 2.2g -q 0.50]
  list [within [dict get $result cf_ff] 538 1] [within [dict get $result pm_deg] 76.3 0.1]
} -result {1 1}

test finite_gain {finite gain takes Cin/Av off the Cf} -body {
  set ideal [dict get [sizing -cin 4p -rf 4k -fgbw 2.2g -q 0.707] cf_ff]
  set real  [dict get [sizing -cin 4p -rf 4k -fgbw 2.2g -q 0.707 -av 100] cf_ff]
  within [expr {$ideal - $real}] 40 0.01
} -result 1

# ---------------------------------------------------------------- transconductor form

test transconductor_case {gm 2.5 mS, Co 0.45 pF, Cin 3.35 pF, Rf 21.2 kOhm} -body {
  set result [sizing -gm 2.5m -co 0.45p -cin 3.35p -rf 21.2k -q 0.707]
  within [dict get $result cf_ff] 227.5 2.275
} -result 1

test transconductor_code {that Cf needs code 6 of 150 fF plus 14 fF units} -body {
  dict get [sizing -gm 2.5m -co 0.45p -cin 3.35p -rf 21.2k -q 0.707] code
} -result 6

test code_clamped {codes stop at 0 and 31} -body {
  list [cf_sizing::code 100e-15 150e-15 14e-15 5] [cf_sizing::code 1e-12 150e-15 14e-15 5]
} -result {0 31}

test code_rounds_up {the search keeps the first code that reaches Cf} -body {
  list [cf_sizing::code 164e-15 150e-15 14e-15 5] [cf_sizing::code 164.5e-15 150e-15 14e-15 5]
} -result {1 2}

# ---------------------------------------------------------------- bad inputs

test missing_input {a missing input is rejected} -body {
  run_script -rf 4k -fgbw 2.2g -q 0.707
} -match glob -result {1 {*-cin is missing*}}

test negative_input {a negative input is rejected} -body {
  run_script -cin 4p -rf -4k -fgbw 2.2g -q 0.707
} -match glob -result {1 {*-rf*must be positive*}}

test zero_input {a zero input is rejected} -body {
  run_script -cin 4p -rf 4k -fgbw 0 -q 0.707
} -match glob -result {1 {*-fgbw*must be positive*}}

test text_input {a word in place of a number is rejected} -body {
  run_script -cin 4p -rf four -fgbw 2.2g -q 0.707
} -match glob -result {1 {*not a number*}}

test swapped_cin_rf {Cin and Rf given in each other's place are caught} -body {
  run_script -cin 4k -rf 4p -fgbw 2.2g -q 0.707
} -match glob -result {1 {*-cin*outside*}}

test command_output {the command prints Cf and the code} -body {
  run_script -gm 2.5m -co 0.45p -cin 3.35p -rf 21.2k -q 0.707
} -match regexp -result {^0 .*cf_ff += 227\.5.*code += 6}

cleanupTests
