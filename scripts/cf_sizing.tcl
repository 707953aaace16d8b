#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# cf_sizing.tcl    Feedback capacitance by the Q rule
# ----------------------------------------------------------------------------

namespace eval cf_sizing {
  variable pi [expr {acos(-1)}]

  # Plausible range of each input in SI units. A value outside its range is
  # taken as a wrong unit or two inputs given in each other's place.
  variable ranges {
    cin   {1e-15 1e-9}
    rf    {1.0   1e8}
    fgbw  {1e3   1e12}
    av    {1.0   1e9}
    gm    {1e-7  1.0}
    co    {1e-16 1e-9}
    q     {0.1   10.0}
    fixed {0.0   1e-9}
    unit  {1e-16 1e-9}
    bits  {1     8}
  }
}

# ---------------------------------------------------------------- numbers

proc cf_sizing::number {name text} {
  set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
  set lower [string tolower [string trim $text]]
  if {$lower eq "inf"} {
    return Inf
  }
  if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|t|g|k|m|u|n|p|f)?[a-z]*$} $lower -> mantissa suffix]} {
    error "-$name: '$text' is not a number"
  }
  set value [expr {double($mantissa)}]
  if {$suffix ne ""} {
    set value [expr {$value * [dict get $scales $suffix]}]
  }
  return $value
}

proc cf_sizing::check {name value} {
  variable ranges
  if {$value eq "Inf"} {
    if {$name ne "av"} {
      error "-$name: only -av may be infinite"
    }
    return
  }
  if {$value <= 0 && $name ne "fixed"} {
    error "-$name: $value must be positive"
  }
  lassign [dict get $ranges $name] low high
  if {$value < $low || $value > $high} {
    error "-$name: $value lies outside $low to $high, so it has a wrong unit or belongs to another input"
  }
}

# ---------------------------------------------------------------- rules

# Eq. 6 of the first reference in its usual approximate form
proc cf_sizing::crossover {cin rf fgbw} {
  variable pi
  return [expr {sqrt($cin / (2.0 * $pi * $fgbw * $rf))}]
}

# Eq. 11: Q rule with an opamp of gain-bandwidth fgbw and gain av
proc cf_sizing::q_rule {cin rf fgbw av q} {
  set loss [expr {$av eq "Inf" ? 0.0 : $cin / $av}]
  return [expr {[crossover $cin $rf $fgbw] / $q - $loss}]
}

# Phase margin of Eq. 8 for a closed loop of quality factor q
proc cf_sizing::phase_margin {q} {
  variable pi
  set zeta [expr {1.0 / (2.0 * $q)}]
  set root [expr {sqrt(-2.0 * $zeta**2 + sqrt(1.0 + 4.0 * $zeta**4))}]
  return [expr {atan(2.0 * $zeta / $root) * 180.0 / $pi}]
}

# A transconductor loaded by Co, with Rf and Cf in series with Cin. Its
# gain-bandwidth falls as Cf grows, so the Q rule is iterated on Cf.
proc cf_sizing::q_rule_gm {gm co cin rf q} {
  variable pi
  set av [expr {$gm * $rf * $cin / ($cin + $co)}]
  set cf [expr {$cin / $av}]
  for {set step 0} {$step < 200} {incr step} {
    set fgbw [expr {$gm / (2.0 * $pi * ($co + $cf * (1.0 + $co / $cin)))}]
    set next [q_rule $cin $rf $fgbw $av $q]
    if {abs($next - $cf) < 1e-19} {
      return $next
    }
    set cf $next
  }
  error "the Q rule did not converge for gm $gm, Co $co, Cin $cin, Rf $rf"
}

# Smallest code whose capacitance reaches cf, as the search keeps it
proc cf_sizing::code {cf fixed unit bits} {
  set top [expr {(1 << $bits) - 1}]
  set needed [expr {int(ceil(($cf - $fixed) / $unit - 1e-9))}]
  return [expr {min($top, max(0, $needed))}]
}

# ---------------------------------------------------------------- command

proc cf_sizing::main {arguments} {
  set usage "usage: cf_sizing.tcl -cin F -rf OHM -q Q (-fgbw HZ \[-av GAIN|inf\] | -gm S -co F) \[-fixed F -unit F -bits N\]"
  if {[llength $arguments] % 2} {
    error "$usage\nevery option takes a value"
  }
  set given [dict create fixed 150f unit 14f bits 5]
  foreach {option text} $arguments {
    set name [string range $option 1 end]
    if {[string index $option 0] ne "-" || ![dict exists $cf_sizing::ranges $name]} {
      error "$usage\nunknown option $option"
    }
    dict set given $name $text
  }
  foreach name {cin rf q} {
    if {![dict exists $given $name]} {
      error "$usage\n-$name is missing"
    }
  }
  set transconductor [expr {[dict exists $given gm] || [dict exists $given co]}]
  set needed [expr {$transconductor ? {gm co} : {fgbw}}]
  foreach name $needed {
    if {![dict exists $given $name]} {
      error "$usage\n-$name is missing"
    }
  }
  if {![dict exists $given av]} {
    dict set given av inf
  }
  set values {}
  dict for {name text} $given {
    set value [number $name $text]
    check $name $value
    dict set values $name $value
  }
  dict with values {
    set bits [expr {int($bits)}]
    if {$transconductor} {
      set cf [q_rule_gm $gm $co $cin $rf $q]
      set av [expr {$gm * $rf * $cin / ($cin + $co)}]
      set fgbw [expr {$gm / (2.0 * $cf_sizing::pi * ($co + $cf * (1.0 + $co / $cin)))}]
    } else {
      set cf [q_rule $cin $rf $fgbw $av $q]
    }
    set cross [crossover $cin $rf $fgbw]
    set result [dict create \
      cf_ff        [expr {$cf * 1e15}] \
      crossover_ff [expr {$cross * 1e15}] \
      fgbw_ghz     [expr {$fgbw / 1e9}] \
      pm_deg       [phase_margin $q] \
      code         [code $cf $fixed $unit $bits]]
  }
  if {[dict get $result cf_ff] <= 0} {
    error "no positive Cf gives Q = [dict get $values q]: the loop is already that damped"
  }
  return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {cf_sizing::main $argv} result]} {
    puts stderr "cf_sizing: $result"
    exit 1
  }
  dict for {name value} $result {
    puts [format "%-13s = %.6g" $name $value]
  }
}
