# ----------------------------------------------------------------------------
# whole.tcl    Whole-circuit bench: calibration, step, ac and noise
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

namespace eval whole {
  variable istep   20e-6
  variable trst    1e-6
  variable tstep   3.2e-6
  variable tend    4e-6
  variable rest_tolerance 5e-3

  # core devices whose noise the bench reports
  variable noise_groups {
    pair  {^onoise\.m\.x1\.xcore\.xm_pair_(in|ref)\.m[^.]*$}
    sinks {^onoise\.m\.x1\.xcore\.xm_sink_(in|ref)\.m[^.]*$}
    load  {^onoise\.m\.x1\.xcore\.xm_(load|pcas)_(in|ref)\.m[^.]*$}
    rf    {^onoise_r\.x1\.xcore\.xr_f[0-9]+\.(rbody|rhead)$}
  }
}

proc whole::setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set: run this bench through signoff"
  }
  return $::env($name)
}

# ---------------------------------------------------------------- decks

proc whole::text {name} {
  global root
  set channel [open [file join $root benches $name]]
  set text [read $channel]
  close $channel
  return $text
}

# An empty temperature keeps the corner's own
proc whole::deck {mode stimulus temperature} {
  global root
  set line [expr {$temperature eq "" ? "* temperature of the corner" : ".temp $temperature"}]
  return [string map [list \
    @MODE@        $mode \
    @HEADER@      [setting SIGNOFF_HEADER] \
    @NETLIST@     [setting SIGNOFF_NETLIST] \
    @ROOT@        $root \
    @TEMPERATURE@ $line \
    @CPD@         [setting SIGNOFF_CPD] \
    @STIMULUS@    $stimulus] [text whole_deck.tpl]]
}

proc whole::run {folder name text} {
  set deck [file join $folder $name.sp]
  set log [file join $folder $name.log]
  set channel [open $deck w]
  puts $channel $text
  close $channel
  # The shell's times builtin gives the CPU time of the ngspice run.
  set script "cd '$folder' && ngspice -b '$name.sp' >'$name.log' 2>&1; status=\$?; times >'$name.cpu'; exit \$status"
  set status [catch {exec -ignorestderr sh -c $script} message]
  set channel [open $log]
  set output [read $channel]
  close $channel
  if {$status} {
    error "ngspice failed on $deck: $message (see $log)"
  }
  foreach line [split $output \n] {
    if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such vector|failed!} $line]} {
      error "ngspice reported '[string trim $line]' in $log"
    }
  }
  return $output
}

# User and system time of the children, the second line of the shell's times
proc whole::cpu_seconds {folder name} {
  set channel [open [file join $folder $name.cpu]]
  set lines [split [string trim [read $channel]] \n]
  close $channel
  if {[llength $lines] != 2 || ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines 1] -> um us sm ss]} {
    error "no CPU time in $name.cpu"
  }
  return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# ---------------------------------------------------------------- transient

proc whole::first_after {times time} {
  foreach candidate $times {
    if {$candidate > $time} {
      return $candidate
    }
  }
  return ""
}

proc whole::trials {table vdd} {
  variable tstep
  set half [expr {$vdd / 2.0}]
  set rises [measure::crossings $table v(inj) $half rise 0 $tstep]
  set releases [measure::crossings $table v(rst_cmp) $half fall 0 $tstep]
  set resets [measure::crossings $table v(rst_cmp) $half rise 0 $tstep]
  if {[llength $rises] != 5} {
    error "the calibration ran [llength $rises] trials, not 5"
  }
  set result {}
  set number 0
  foreach rise $rises {
    incr number
    set release [first_after $releases $rise]
    set reset [first_after $resets $rise]
    if {$release eq "" || $reset eq ""} {
      error "trial $number has no latch release or no latch reset"
    }
    set code [measure::code $table {v(sel0) v(sel1) v(sel2) v(sel3) v(sel4)} $rise $half]
    set before [measure::mean $table v(x1.vo) [expr {$rise - 20e-9}] [expr {$rise - 1e-9}]]
    set settled [measure::mean $table v(x1.vo) [expr {$reset - 40e-9}] $reset]
    set threshold [measure::mean $table v(x1.vth) [expr {$reset - 40e-9}] $reset]
    set step [expr {$settled - $before}]
    set crossed [expr {[measure::extreme $table v(cmp) $release $reset max] > $half}]
    dict set result $number [dict create \
      code       $code \
      step_mv    [expr {1e3 * $step}] \
      margin_pct [expr {100.0 * ($threshold - $settled) / $step}] \
      release_mv [expr {1e3 * ([measure::at $table v(x1.vo) $release] - [measure::at $table v(x1.vth) $release])}] \
      crossed    $crossed]
  }
  return $result
}

# With a code the logic runs in manual mode and holds it; without one it
# calibrates.
proc whole::transient {folder name code temperature} {
  variable istep
  variable trst
  variable tstep
  variable tend
  variable rest_tolerance

  set code_in {}
  for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend code_in [expr {$code ne "" && ($code >> $bit) & 1 ? "vdd" : "0"}]
  }
  set stimulus [string map [list @CODE_IN@ [join $code_in] @CAL_EN@ [expr {$code eq "" ? "vdd" : "0"}] \
    @TABLE@ $name.txt] [text whole_tran.inc]]
  run $folder $name [deck transient $stimulus $temperature]
  set table [measure::read_table [file join $folder $name.txt]]
  set vdd [setting SIGNOFF_VDD]
  set half [expr {$vdd / 2.0}]

  set released [measure::first_crossing $table v(rst_buf) $half rise 0 $tstep]
  set done [measure::first_crossing $table v(done) $half rise $released $tstep]
  set step [measure::step $table v(vout) $tstep $tend]
  set core_step [measure::step $table v(x1.vo) $tstep $tend]
  set input_step [measure::step $table v(vin) $tstep $tend]

  set figures [dict create \
    code          [measure::code $table {v(code0) v(code1) v(code2) v(code3) v(code4)} [expr {$tstep - 50e-9}] $half] \
    t_cal_us      [expr {1e6 * ($done - $released)}] \
    step_kohm     [expr {[dict get $step height] / $istep / 1e3}] \
    overshoot_pct [dict get $step overshoot_pct] \
    startup_us    [expr {1e6 * [measure::settling $table v(x1.vo) 0 $trst $rest_tolerance]}] \
    idd_ma        [expr {-1e3 * [measure::mean $table i(vsupply) [expr {$tstep - 300e-9}] [expr {$tstep - 50e-9}]]}] \
    vo_rest       [dict get $core_step before] \
    vout_rest     [dict get $step before] \
    rf_tran_kohm  [expr {([dict get $core_step height] - [dict get $input_step height]) / $istep / 1e3}] \
    pair_gm_ms    [expr {-1e3 * $istep / [dict get $input_step height]}] \
    cpu_tran_s    [cpu_seconds $folder $name]]
  if {$code ne ""} {
    return $figures
  }

  set trials [trials $table $vdd]
  set margins {}
  set releases {}
  dict for {number trial} $trials {
    dict for {name value} $trial {
      dict set figures trial${number}_$name $value
    }
    dict set margins $number [dict get $trial margin_pct]
    dict set releases $number [dict get $trial release_mv]
  }
  dict set figures margin_min_pct [lindex [measure::worst $margins min] 1]
  dict set figures margin_max_pct [lindex [measure::worst $margins max] 1]
  dict set figures release_max_mv [lindex [measure::worst $releases max] 1]
  return $figures
}

# ---------------------------------------------------------------- ac and noise

# Input-referred noise of groups of devices from the output noise of each
# device that .noise prints, each scaled by the total's input-to-output ratio
proc whole::noise_groups {log groups} {
  set values {}
  foreach line [split $log \n] {
    if {[regexp {^\s*(onoise\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
      dict set values [string tolower $name] $value
    }
  }
  set input [dict get [measure::figures $log {in_10meg}] in_10meg]
  if {![dict exists $values onoise_spectrum]} {
    error "the log has no total output noise"
  }
  set output [dict get $values onoise_spectrum]
  if {![string is double -strict $output] || $output <= 0} {
    error "the total output noise is '$output'"
  }
  set result {}
  dict for {group pattern} $groups {
    set power 0.0
    set count 0
    dict for {name value} $values {
      if {[regexp -- $pattern $name]} {
        if {![string is double -strict $value]} {
          error "noise of $name is '$value', not a number"
        }
        set power [expr {$power + $value ** 2}]
        incr count
      }
    }
    if {!$count} {
      error "no device of the group $group is in the noise output"
    }
    dict set result $group [expr {sqrt($power) * $input / $output}]
  }
  return $result
}

proc whole::small_signal {folder name code temperature} {
  set vdd [setting SIGNOFF_VDD]
  set levels {}
  for {set bit 0} {$bit < 5} {incr bit} {
    lappend levels @SEL$bit@ [expr {($code >> $bit) & 1 ? $vdd : 0}]
  }
  set log [run $folder $name [deck "small signal" [string map $levels [text whole_small.inc]] $temperature]]
  set values [measure::figures $log {zt_db rf_ohm vo_mid vout_mid f3db in_10meg tail_vsd}]
  set figures [dict with values {
    dict create \
      zt_dbohm    $zt_db \
      bw_mhz      [expr {$f3db / 1e6}] \
      noise_pa    [expr {$in_10meg * 1e12}] \
      rf_ac_kohm  [expr {$rf_ohm / 1e3}] \
      buffer_gain [expr {$vout_mid / $vo_mid}] \
      tail_vsd    $tail_vsd \
      cpu_small_s [cpu_seconds $folder $name]
  }]
  dict for {group noise} [noise_groups $log $::whole::noise_groups] {
    dict set figures noise_${group}_pa [expr {$noise * 1e12}]
  }
  return $figures
}

# ---------------------------------------------------------------- main

# The drift run calibrates at the corner, then holds the code and runs the
# step, ac and noise at the other end of the temperature range.
proc whole::main {mode} {
  global root
  set folder [setting SIGNOFF_DIR]
  exec iverilog -g2012 -o [file join $folder cal_cosim.vvp] \
    [file join $root rtl cal.sv] [file join $root benches cal_cosim.sv]

  set figures [transient $folder whole_tran "" ""]
  set code [dict get $figures code]
  switch -- $mode {
    calibrate {
      set figures [dict merge $figures [small_signal $folder whole_small $code ""]]
    }
    drift {
      set temperature [expr {[setting SIGNOFF_TEMP] < 27 ? 85 : -40}]
      set held [transient $folder drift_tran $code $temperature]
      set figures [dict create code $code temperature $temperature \
        step_kohm     [dict get $held step_kohm] \
        overshoot_pct [dict get $held overshoot_pct] \
        cpu_tran_s    [expr {[dict get $figures cpu_tran_s] + [dict get $held cpu_tran_s]}]]
      set figures [dict merge $figures [small_signal $folder drift_small $code $temperature]]
    }
    default {
      error "unknown mode $mode: calibrate or drift"
    }
  }
  dict set figures cpu_s [expr {[dict get $figures cpu_tran_s] + [dict get $figures cpu_small_s]}]

  dict for {name value} $figures {
    puts [format "%-18s = %.6g" $name $value]
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {whole::main [expr {$argc ? [lindex $argv 0] : "calibrate"}]} message]} {
    puts stderr "whole: $message"
    exit 1
  }
}
