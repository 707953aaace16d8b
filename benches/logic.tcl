# ----------------------------------------------------------------------------
# logic.tcl    Calibration logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval logic {
  variable model_sources {rtl/cal.sv model/hilq_frontend.sv model/hilq_model.sv benches/logic_tb.sv}
  variable reset_sources {rtl/cal.sv benches/reset_tb.sv}
  variable params        model/tt.params
}

# ---------------------------------------------------------------- output

# The count that a testbench prints last, which must equal the number of
# lines it printed for each finding
proc logic::count {output name prefix} {
  set values {}
  set findings 0
  foreach line [split $output \n] {
    if {[regexp {^\s*(FATAL|ERROR)\y} $line]} {
      error "the simulation reported '[string trim $line]'"
    }
    if {[regexp "^$name\\s*=(.*)\$" $line -> value]} {
      lappend values [string trim $value]
    } elseif {[string match "$prefix *" $line]} {
      incr findings
    }
  }
  if {![llength $values]} {
    error "no '$name = N' line in the output"
  }
  if {[llength $values] > 1} {
    error "[llength $values] lines of $name in the output"
  }
  set value [lindex $values 0]
  if {![regexp {^\d+$} $value]} {
    error "$name is '$value', not a count"
  }
  set value [scan $value %d]
  if {$value != $findings} {
    error "$name is $value but $findings lines begin with $prefix"
  }
  return $value
}

# ---------------------------------------------------------------- runs

proc logic::simulate {folder name sources plusargs} {
  global root
  set image [file join $folder $name.vvp]
  set log [file join $folder $name.log]
  set paths [lmap source $sources {file join $root $source}]
  if {[catch {exec iverilog -g2012 -o $image {*}$paths >[file join $folder $name.compile.log] 2>@1} message]} {
    error "iverilog failed on $name: $message (see $name.compile.log)"
  }
  set status [catch {exec vvp -n $image {*}$plusargs >$log 2>@1} message]
  set channel [open $log]
  set output [read $channel]
  close $channel
  if {$status} {
    error "vvp failed on $name: $message (see $log)"
  }
  return $output
}

proc logic::main {} {
  global root
  variable model_sources
  variable reset_sources
  variable params
  set folder [bench::setting SIGNOFF_DIR]
  set params_path [file join $root $params]
  if {![file readable $params_path]} {
    error "no model parameters at $params_path"
  }
  cd $folder

  set output [simulate $folder logic_tb $model_sources [list +params=$params_path]]
  set failures [count $output failures FAIL]
  set output [simulate $folder reset_tb $reset_sources {}]
  set unknown [count $output unknown_outputs UNKNOWN]

  bench::report [dict create failures $failures unknown_outputs $unknown]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {logic::main} message]} {
    puts stderr "logic: $message"
    exit 1
  }
}
