# ----------------------------------------------------------------------------
# whole.test    Tests of the code-0 feedback capacitance measure
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches whole.tcl]

proc cf0_of {name} {
  set channel [open [file join $::cases $name]]
  set circuit [read $channel]
  close $channel
  set folder [makeDirectory run_$name]
  set log [bench::run $folder cf0 "test $name\n$circuit\n[whole::cf0_control 1e6]\n.end\n"]
  removeDirectory run_$name
  return [dict get [measure::figures $log {cf0_ff}] cf0_ff]
}

# ---------------------------------------------------------------- known answers

foreach {name expected} {known_cf_100f.cir 100 known_cf_250f.cir 250} {
  test $name "the capacitance across a held input and a driven output" -body {
    expr {abs([cf0_of $name] - $expected) < 0.01 * $expected}
  } -result 1
}

# ---------------------------------------------------------------- broken input

test unprobed "a network without the probe source fails" -body {
  cf0_of unprobed_cf.cir
} -returnCodes error -match glob -result {ngspice reported*}

cleanupTests
