# ----------------------------------------------------------------------------
# logic.test    Tests of the logic bench's output reading
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches logic.tcl]

proc case_text {name} {
  set channel [open [file join $::cases $name]]
  set text [read $channel]
  close $channel
  return $text
}

# ---------------------------------------------------------------- known counts

test clean "a clean run counts no failure" -body {
  logic::count [case_text logic_clean.log] failures FAIL
} -result 0

test failures "each failed check is counted" -body {
  logic::count [case_text logic_failures.log] failures FAIL
} -result 3

test unknown "the reset test's count goes with its own finding lines" -body {
  logic::count [case_text reset_unknown.log] unknown_outputs UNKNOWN
} -result 2

test other_count "a count of another name is not taken" -body {
  logic::count [case_text reset_unknown.log] failures FAIL
} -returnCodes error -match glob -result {no 'failures = N' line*}

# ---------------------------------------------------------------- broken output

test garbled "a count that is not a number fails" -body {
  logic::count [case_text logic_garbled.log] failures FAIL
} -returnCodes error -match glob -result {failures is '1e', not a count}

test miscount "a count that disagrees with the finding lines fails" -body {
  logic::count [case_text logic_miscount.log] failures FAIL
} -returnCodes error -match glob -result {failures is 1 but 3 lines*}

test missing "a run stopped before its count fails" -body {
  logic::count [case_text logic_missing.log] failures FAIL
} -returnCodes error -match glob -result {the simulation reported 'FATAL:*}

test empty "an empty output fails" -body {
  logic::count "" failures FAIL
} -returnCodes error -match glob -result {no 'failures = N' line*}

# ---------------------------------------------------------------- simulator runs

test no_compile "a testbench that does not compile fails" -body {
  set folder [makeDirectory run_broken]
  logic::simulate $folder broken {tests/cases/logic_broken.sv} {}
} -cleanup {
  removeDirectory run_broken
} -returnCodes error -match glob -result {iverilog failed on broken*}

test fatal "a testbench that stops on a fatal error fails after its count" -body {
  set folder [makeDirectory run_fatal]
  logic::simulate $folder fatal {tests/cases/logic_fatal.sv} {}
} -cleanup {
  removeDirectory run_fatal
} -returnCodes error -match glob -result {vvp failed on fatal*}

cleanupTests
