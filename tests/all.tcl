# ----------------------------------------------------------------------------
# all.tcl    Runs every test file of the project
# ----------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -directory $here *.test]] {
  set status [catch {exec tclsh $file 2>@1} output]
  puts $output
  if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
    puts "[file tail $file]: no summary line, counted as failed"
    incr failed
    continue
  }
  if {$total == 0 || $skip > 0} {
    puts "[file tail $file]: ran $total tests and skipped $skip, counted as failed"
    incr failed
  }
  incr passed $pass
  incr failed $fail
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
