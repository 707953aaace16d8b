# ----------------------------------------------------------------------------
# loop_q.test    Tests of the loop Q and phase margin measure
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches measure.tcl]

proc loop_figures {deck} {
  set status [catch {exec sh -c "cd '$::cases' && ngspice -b '$deck' 2>&1"} log]
  if {$status} {
    error "ngspice failed on $deck"
  }
  return [measure::figures $log {q pm_deg}]
}

proc within {value expected tolerance} {
  return [expr {abs($value - $expected) <= $tolerance}]
}

# Phase margins of Eq. 8 of the first reference for each Q
foreach {q margin} {0.5 76.35 0.707 65.54 1.19 44.98} {
  test known_q_$q "a second-order network of Q $q" -body {
    set figures [loop_figures known_q_$q.sp]
    list [within [dict get $figures q] $q [expr {0.005 * $q}]] [within [dict get $figures pm_deg] $margin 0.3]
  } -result {1 1}
}

test first_order {a loop that never reaches -90 degrees gives no Q} -body {
  loop_figures first_order.sp
} -returnCodes error -match glob -result {*q is 'failed', not a number*}

cleanupTests
