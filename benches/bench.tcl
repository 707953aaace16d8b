# ----------------------------------------------------------------------------
# bench.tcl    Deck writing and ngspice runs for command benches
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

namespace eval bench {}

proc bench::setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set: run this bench through signoff"
  }
  return $::env($name)
}

proc bench::text {name} {
  global root
  set channel [open [file join $root benches $name]]
  set text [read $channel]
  close $channel
  return $text
}

proc bench::write {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# A control block run on one thread, since several runs share the cores
proc bench::control {body} {
  return ".control\nset num_threads=1\n$body\n.endc\n"
}

# ---------------------------------------------------------------- runs

proc bench::contents {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc bench::run {folder name text} {
  set deck [file join $folder $name.sp]
  set log [file join $folder $name.log]
  set messages [file join $folder $name.err]
  write $deck $text
  # The shell's times builtin gives the CPU time of the ngspice run. Its
  # messages go to a file of their own, since written into the log they can
  # split a printed line.
  set script "cd '$folder' && ngspice -b '$name.sp' >'$name.log' 2>'$name.err'; status=\$?; times >'$name.cpu'; exit \$status"
  if {[catch {exec -ignorestderr sh -c $script} message]} {
    error "ngspice failed on $deck: $message (see $log and $messages)"
  }
  set printed [contents $log]
  foreach path [list $log $messages] text [list $printed [contents $messages]] {
    foreach line [split $text \n] {
      if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such vector|failed!} $line]} {
        error "ngspice reported '[string trim $line]' in $path"
      }
    }
  }
  return $printed
}

# User and system time of the children, the second line of the shell's times
proc bench::cpu_seconds {folder name} {
  set channel [open [file join $folder $name.cpu]]
  set lines [split [string trim [read $channel]] \n]
  close $channel
  if {[llength $lines] != 2 || ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines 1] -> um us sm ss]} {
    error "no CPU time in $name.cpu"
  }
  return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

proc bench::report {figures} {
  dict for {name value} $figures {
    puts [format "%-22s = %.6g" $name $value]
  }
}
