# ----------------------------------------------------------------------------
# core_rf.tcl    Feedback and replica resistor row of the core
# ----------------------------------------------------------------------------
# Sourced after draw.tcl. Coordinates are in um.

# ---------------------------------------------------------------- row plan

namespace eval core_rf {
    variable device      sky130_fd_pr__res_high_po_5p73
    variable length      6.95
    variable half        2.84
    variable rf_units    46
    variable rp_units    47

    # Bands beyond a strip's ring, measured outward from its box edge:
    # a shield over the ring between a replica pad and an Rf track, the Rf
    # track on m1, a grounded m1 line and the replica track on m2 above it.
    # Grounded m2 patches reach out to lid_reach.
    variable shield      {-0.32 -0.02}
    variable inner       {0.28 0.58}
    variable ground      {0.88 1.78}
    variable outer       {1.33 1.73}
    variable side        0.115
    variable rf_stub     1.0
    variable rp_stub     0.4
    variable rp_cuts     {-0.3 0.3}
    variable patch       0.8
    variable lid_reach   1.15

    # vss rail along the cell's lower edge, ports above it
    variable rail        1.0
    variable rail_gap    0.35
    variable rail_pitch  2.0
    variable stacks      {-1.0 0.0 1.0}
    variable bar         0.4
    variable column      0.5
    variable port_width  1.0
    variable vin_patch   2.0
    variable vin_reach   0.4
    variable edges       {}
}

# Strip positions in the row, left to right: a dummy, then replica and Rf
# alternating (replica first and last, 47 + 46), then a dummy.
proc core_rf::replica_strip {k} {return [expr {2 * $k + 1}]}
proc core_rf::rf_strip {k}      {return [expr {2 * $k + 2}]}

# ---------------------------------------------------------------- wiring

proc core_rf::centre {rect} {
    lassign $rect a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# a band's heights at one end of the row {y1 y2}
proc core_rf::band {end pair} {
    variable edges
    lassign $pair a b
    set e [dict get $edges $end]
    set s [expr {$end eq "top" ? 1 : -1}]
    return [list [expr {$e + $s * $a}] [expr {$e + $s * $b}]]
}

# Rf jumper: m1 stubs from the pads out to the inner track
proc core_rf::rf_jumper {end left right} {
    variable inner
    variable rf_stub
    lassign [band $end $inner] y1 y2
    set h [expr {$rf_stub / 2.0}]
    foreach pad [list $left $right] {
        lassign [centre $pad] x y
        lay::rect m1 [expr {$x - $h}] $y [expr {$x + $h}] $y2
    }
    set x1 [lindex [centre $left] 0]
    set x2 [lindex [centre $right] 0]
    lay::rect m1 [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
}

# Replica jumper: via stacks on the pads, m3 stubs over the Rf track and
# down to the outer track on m2
proc core_rf::replica_jumper {end left right} {
    variable outer
    variable rp_stub
    variable rp_cuts
    lassign [band $end $outer] y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set h [expr {$rp_stub / 2.0}]
    foreach pad [list $left $right] {
        lassign [centre $pad] x middle
        foreach dy $rp_cuts {
            lay::via $x [expr {$middle + $dy}] m1 m3
        }
        set a [expr {$middle + [lindex $rp_cuts 0] - 0.2}]
        set b [expr {$middle + [lindex $rp_cuts end] + 0.2}]
        lay::rect m2 [expr {$x - $h}] $a [expr {$x + $h}] $b
        lay::rect m3 [expr {$x - $h}] $a [expr {$x + $h}] $b
        lay::rect m3 [expr {$x - $h}] $middle [expr {$x + $h}] $y
        lay::via $x $y m2 m3
    }
    set x1 [lindex [centre $left] 0]
    set x2 [lindex [centre $right] 0]
    lay::rect m2 [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
}

# Grounded m1 over a strip's ring side at one end, joined to the m1 on the
# ring's vertical sides: up to the ground line (full) or only as a shield
# under an Rf track (short). A dummy's pad is tied to it.
proc core_rf::cover {end box pad kind} {
    variable shield
    variable ground
    variable side
    lassign $box x1 - x2
    lassign [band $end $shield] y1 y2
    if {$kind ne "short"} {
        set y2 [lindex [band $end [list [lindex $ground 0] 0]] 0]
    }
    if {$kind eq "dummy"} {
        set y1 [lindex [centre $pad] 1]
    }
    lay::rect m1 [expr {$x1 - $side}] $y1 [expr {$x2 + $side}] $y2
    set reach [lindex [band $end {-0.8 0}] 0]
    foreach x [list $x1 $x2] {
        lay::rect m1 [expr {$x - $side}] $reach [expr {$x + $side}] $y1
    }
    if {$kind eq "short"} {
        crossing $end [lindex [centre $pad] 0]
    }
}

# Where a replica stub crosses an Rf track, a grounded m2 patch between
# them, tied to the shield below the track. Patch only the crossing: a lid
# along the whole track lowers the coupling from 10.6 to 7.0 fF but adds
# 66 fF from Rf to vss.
proc core_rf::crossing {end x} {
    variable shield
    variable patch
    variable lid_reach
    lassign [band $end $shield] y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set far [lindex [band $end [list $lid_reach 0]] 0]
    lay::rect m2 [expr {$x - $patch}] $y [expr {$x + $patch}] $far
    foreach dx {-0.5 0.0 0.5} {
        lay::via [expr {$x + $dx}] $y m1 m2
    }
}

# A port: via stacks on the pad, a column down to the cell's lower edge and
# a square pad there.
proc core_rf::port {name pad layer} {
    variable bar
    variable stacks
    variable column
    variable port_width
    lassign [centre $pad] x y
    foreach dx $stacks {
        lay::via [expr {$x + $dx}] $y m1 $layer
    }
    set x1 [expr {$x + [lindex $stacks 0] - 0.2}]
    set x2 [expr {$x + [lindex $stacks end] + 0.2}]
    foreach metal {m2 m3 m4} {
        lay::hwire $metal $y $x1 $x2 $bar
        if {$metal eq $layer} break
    }
    lay::vwire $layer $x 0 $y $column
    set h [expr {$port_width / 2.0}]
    lay::pin $name $layer [expr {$x - $h}] 0 [expr {$x + $h}] $port_width
    return [list $name [lay::snap [expr {$x - $h}]] 0 [lay::snap [expr {$x + $h}]] $port_width]
}

# a grounded m3 patch or line from the vss rail up to height y
proc core_rf::ground_m3 {x width y} {
    variable rail
    set h [expr {$width / 2.0}]
    lay::rect m3 [expr {$x - $h}] [expr {$rail / 2.0 - 0.2}] [expr {$x + $h}] $y
    lay::via $x [expr {$rail / 2.0}] m2 m3
}

# a grounded m2 lid over a port strip's covered end, tied to the cover
proc core_rf::lid {end box} {
    variable shield
    variable lid_reach
    variable side
    lassign $box x1 - x2
    lassign [band $end $shield] y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set far [lindex [band $end [list $lid_reach 0]] 0]
    lay::rect m2 [expr {$x1 + $side}] $y [expr {$x2 - $side}] $far
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 1.0}]} {
        lay::via $x $y m1 m2
    }
}

# ---------------------------------------------------------------- cell

proc draw_core_rf {} {
    set device $core_rf::device
    set strips [expr {$core_rf::rf_units + $core_rf::rp_units + 2}]

    # Keep the ring's side vias short of the corners: at full length they
    # meet the lower side's mcon row off its grid (mcon.1, mcon.2). The half
    # unit's right side has no contacts, since contacts that partly overlap
    # between two cells are refused and the dummy's side serves it. The top
    # and bottom sides carry no m1, so that stubs can leave the pads.
    set strip_params [list l $core_rf::length nx 1 viagl 90 viagr 90]
    set half_params  [list l $core_rf::half nx 1 grc 0]

    lay::begin core_rf

    # placement
    # Each strip has a ring of its own, at a pitch equal to the ring's box
    # so neighbours share their sides, and the m1 on a shared side stands
    # between an Rf pad and a replica pad. The half unit shares the first
    # dummy's left side, tops aligned.
    set strip_shapes [lindex [lay::kit_cell $device $strip_params] 1]
    set half_shapes  [lindex [lay::kit_cell $device $half_params] 1]
    lassign [lindex [dict get $strip_shapes fixed] 0] sx1 sy1 sx2 sy2
    lassign [lindex [dict get $half_shapes fixed] 0] hx1 hy1 hx2 hy2
    lassign [lay::extent $half_shapes] ex1
    lassign [lay::extent $strip_shapes] - - ex2

    set pitch [expr {$sx2 - $sx1}]
    set row_y [expr {$core_rf::rail + $core_rf::rail_gap + [lindex $core_rf::outer 1] - $sy1}]
    set half_x [expr {-$ex1}]
    set half_y [expr {$row_y + $sy2 - $hy2}]
    set first_x [expr {$half_x + $hx2 - $sx1}]
    set last_x [expr {$first_x + ($strips - 1) * $pitch}]
    set width [lay::snap [expr {$last_x + $ex2}]]
    set height [lay::snap [expr {$row_y + $sy2 + [lindex $core_rf::ground 1]}]]

    set top {}
    set bottom {}
    set boxes {}
    for {set i 0} {$i < $strips} {incr i} {
        set x [expr {$first_x + $i * $pitch}]
        set strip [lay::device xr$i $device $strip_params $x $row_y]
        lappend top [lindex [dict get $strip rtop] 0]
        lappend bottom [lindex [dict get $strip rbot] 0]
        lappend boxes [dict get $strip box]
    }
    set half [lay::device xhalf $device $half_params $half_x $half_y]
    set core_rf::edges [dict create top [lindex $boxes 0 3] bottom [lindex $boxes 0 1]]
    set pads [dict create top $top bottom $bottom]

    # jumpers
    # Rf enters its first unit at the bottom, the replica its first at the
    # top from the half unit, so both leave their last unit at the bottom.
    set spans [dict create top {} bottom {}]
    for {set k 0} {$k < $core_rf::rf_units - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
        dict lappend spans $end [list [core_rf::rf_strip $k] [core_rf::rf_strip [expr {$k + 1}]]]
    }
    dict for {end pairs} $spans {
        foreach pair $pairs {
            lassign $pair a b
            core_rf::rf_jumper $end [lindex [dict get $pads $end] $a] [lindex [dict get $pads $end] $b]
        }
    }
    for {set k 0} {$k < $core_rf::rp_units - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "bottom" : "top"}]
        set a [core_rf::replica_strip $k]
        set b [core_rf::replica_strip [expr {$k + 1}]]
        core_rf::replica_jumper $end [lindex [dict get $pads $end] $a] [lindex [dict get $pads $end] $b]
    }
    core_rf::replica_jumper top [lindex [dict get $half rtop] 0] [lindex $top [core_rf::replica_strip 0]]

    # grounded cover over every end without an Rf stub
    foreach end {top bottom} {
        for {set i 0} {$i < $strips} {incr i} {
            set kind full
            if {$i == 0 || $i == $strips - 1} {set kind dummy}
            foreach pair [dict get $spans $end] {
                lassign $pair a b
                if {$a < $i && $i < $b} {set kind short}
                if {$i == $a || $i == $b} {set kind none}
            }
            if {$kind ne "none"} {
                core_rf::cover $end [lindex $boxes $i] [lindex [dict get $pads $end] $i] $kind
            }
        }
    }

    # ground lines and vss rail
    # Below the row the ground line widens down to the rail.
    lassign [core_rf::band top $core_rf::ground] y1 y2
    lay::rect m1 0 $y1 $width $y2
    lassign [core_rf::band bottom $core_rf::ground] y1
    lay::rect m1 0 0 $width $y1
    lay::rect m2 0 0 $width $core_rf::rail
    set count [expr {int(($width - 1.0) / $core_rf::rail_pitch)}]
    set start [expr {($width - $count * $core_rf::rail_pitch) / 2.0}]
    for {set k 0} {$k <= $count} {incr k} {
        lay::via [expr {$start + $k * $core_rf::rail_pitch}] [expr {$core_rf::rail / 2.0}] m1 m2
    }

    # ports
    # vin drops across the replica's first lower jumper, so it runs on m4
    # over a grounded m3 patch there. The vin and vo strips get an m2 lid
    # over their lower ends and grounded m3 lines beside their columns.
    set ports {}
    set rf_last [core_rf::rf_strip [expr {$core_rf::rf_units - 1}]]
    set rp_last [core_rf::replica_strip [expr {$core_rf::rp_units - 1}]]
    set vin_pad [lindex $bottom [core_rf::rf_strip 0]]
    lassign [core_rf::band bottom $core_rf::outer] near
    core_rf::ground_m3 [lindex [core_rf::centre $vin_pad] 0] $core_rf::vin_patch [expr {$near + $core_rf::vin_reach}]
    lappend ports [core_rf::port vref [lindex [dict get $half rbot] 0] m3]
    lappend ports [core_rf::port vin $vin_pad m4]
    lappend ports [core_rf::port vo [lindex $bottom $rf_last] m3]
    lappend ports [core_rf::port vth [lindex $bottom $rp_last] m3]
    set pad_y [lindex [core_rf::centre $vin_pad] 1]
    foreach i [list [core_rf::rf_strip 0] $rf_last] {
        core_rf::lid bottom [lindex $boxes $i]
        lassign [lindex $boxes $i] x1 - x2
        core_rf::ground_m3 $x1 $core_rf::bar $pad_y
        core_rf::ground_m3 $x2 $core_rf::bar $pad_y
    }
    lay::pin vss m2 0 0 $width $core_rf::rail
    lappend ports [list vss 0 0 $width $core_rf::rail]

    lay::finish core_rf
    return [list size [list $width $height] ports $ports]
}
