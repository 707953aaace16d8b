# ----------------------------------------------------------------------------
# merge.test    Tests of the finger merge of the extracted core
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts merge_fingers.tcl]

proc merged {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return [merge::netlist $text]
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {return $line}
    }
    return ""
}

# ---------------------------------------------------------------- known answers

test three_fingers "three fingers, one of them turned round, become one device" -body {
    device [merged fingers.spice] X0
} -result {X0 d1 g1 s vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=0.7 as=0.9 pd=6.4 ps=7.8}

test other_length "a finger of another length stays a device of its own" -body {
    list [device [merged fingers.spice] X3] [device [merged fingers.spice] X4]
} -result {{X3 d2 g2 s vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.3 as=0.2 pd=2.6 ps=1.8} {X4 d2 g2 s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.3 as=0.2 pd=2.6 ps=1.8}}

test others_kept "resistors, capacitors and the subcircuit lines are kept" -body {
    set text [merged fingers.spice]
    list [llength [regexp -all -inline -line {^X\d+ } $text]] \
        [expr {[device $text X5] ne ""}] [expr {[device $text C0] ne ""}] \
        [regexp -line {^\.ends$} [lindex [split [string trim $text] \n] end]]
} -result {4 1 1 1}

# ---------------------------------------------------------------- broken input

test garbled "an unreadable width fails" -body {
    merged fingers_garbled.spice
} -returnCodes error -result {unreadable number '2x'}

test unterminated "a subcircuit without its end fails" -body {
    merge::netlist ".subckt a x y\nX0 x y x y sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n"
} -returnCodes error -result {a .subckt without its .ends}

cleanupTests
