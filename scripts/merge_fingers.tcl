# ----------------------------------------------------------------------------
# merge_fingers.tcl    Merges parallel transistor fingers of an extraction
# ----------------------------------------------------------------------------
# Usage: tclsh merge_fingers.tcl EXTRACTED.spice OUT.spice
#
# Fingers of one kit transistor that share drain, gate, source, body, model,
# width and length become one device of their summed width with nf fingers,
# as the schematic writes it, so the kit's mismatch still scales with the
# whole device. Junction areas and perimeters are summed, and each finger's
# drain and source are matched to the merged device's by net. Every other
# line is kept as it is.

namespace eval merge {}

proc merge::parameters {words} {
    set values {}
    foreach word $words {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> name value]} {
            error "unreadable parameter '$word'"
        }
        dict set values [string tolower $name] [number $value]
    }
    return $values
}

# SPICE numbers with the scale suffixes that Magic writes
proc merge::number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "unreadable number '$text'"
    }
    if {![string is double -strict $mantissa]} {
        error "unreadable number '$text'"
    }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

proc merge::netlist {text} {
    set devices {}
    set order {}
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {set inside 1}
        if {$first eq ".ends"} {
            if {!$inside} {error "an .ends without its .subckt"}
            foreach key $order {lappend kept [device_line [dict get $devices $key]]}
            set order {}
            set devices {}
            set inside 0
        }
        if {$inside && [string match x* $first] && [string match -nocase *fet* [lindex $words 5]]} {
            if {[llength $words] < 7} {error "a transistor line without sizes: $line"}
            lassign $words name drain gate source body model
            set values [parameters [lrange $words 6 end]]
            foreach required {w l ad as pd ps} {
                if {![dict exists $values $required]} {error "$name has no $required"}
            }
            set fingers [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]

            # drain and source in net order, with their areas
            if {[string compare $drain $source] > 0} {
                lassign [list $source $drain] drain source
                foreach {a b} {ad as pd ps} {
                    set swap [dict get $values $a]
                    dict set values $a [dict get $values $b]
                    dict set values $b $swap
                }
            }
            set key [list $drain $gate $source $body $model \
                [format %.4f [expr {[dict get $values w] / $fingers}]] [format %.4f [dict get $values l]]]
            if {![dict exists $devices $key]} {
                lappend order $key
                dict set devices $key [dict create name $name nets [list $drain $gate $source $body] \
                    model $model w 0.0 l [dict get $values l] nf 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            }
            dict with devices $key {
                set w  [expr {$w + [dict get $values w]}]
                set nf [expr {$nf + $fingers}]
                foreach size {ad as pd ps} {
                    set $size [expr {[set $size] + [dict get $values $size]}]
                }
            }
            continue
        }
        lappend kept $line
    }
    if {$inside} {error "a .subckt without its .ends"}
    return [join $kept \n]
}

proc merge::device_line {device} {
    dict with device {
        return [format "%s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $name [join $nets] $model $w $l $nf $ad $as $pd $ps]
    }
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: merge_fingers.tcl EXTRACTED.spice OUT.spice"
    }
    lassign $arguments source target
    set channel [open $source]
    set text [read $channel]
    close $channel
    set merged [netlist $text]
    set channel [open $target w]
    puts $channel "* merged from [file tail $source] by merge_fingers.tcl"
    puts -nonewline $channel $merged
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
