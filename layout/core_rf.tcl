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

    # jumper tracks, offset from the terminal pad's centre toward the strip
    # (inner) or the ring (outer)
    variable track       0.65
    variable bar         0.3
    variable cuts        {-2.0 -1.0 0.0 1.0 2.0}

    # vss rail about the ring's lower side, port wires down to the cell's edge
    variable rail_below  0.7
    variable rail_above  0.3
    variable rail_pitch  2.0
    variable stacks      {-1.0 0.0 1.0}
    variable port_width  1.0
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

# the height of the inner or outer track over a terminal pad of a row
# centred at height middle
proc core_rf::track_y {pad which middle} {
    variable track
    lassign [centre $pad] x y
    set toward_ring [expr {$y > $middle ? 1 : -1}]
    if {$which eq "inner"} {set toward_ring [expr {-$toward_ring}]}
    return [expr {$y + $toward_ring * $track}]
}

# contacts on a pad at height y, from m1 up to the jumper's layer
proc core_rf::cuts {x y layer} {
    variable cuts
    foreach dx $cuts {
        lay::via [expr {$x + $dx}] $y m1 $layer
    }
}

# jumper between two pads, on a track at height y
proc core_rf::jumper {left right y layer} {
    variable cuts
    variable bar
    set x1 [lindex [centre $left] 0]
    set x2 [lindex [centre $right] 0]
    cuts $x1 $y $layer
    cuts $x2 $y $layer
    set reach [expr {[lindex $cuts end] + 0.15}]
    lay::hwire $layer $y [expr {$x1 - $reach}] [expr {$x2 + $reach}] $bar
}

# A port: via stacks on the pad at height y, an m3 wire down to the cell's
# lower edge and a square pad there.
proc core_rf::port {name pad y} {
    variable bar
    variable stacks
    variable port_width
    set x [lindex [centre $pad] 0]
    foreach dx $stacks {
        lay::via [expr {$x + $dx}] $y m1 m3
    }
    set x1 [expr {$x + [lindex $stacks 0] - 0.2}]
    set x2 [expr {$x + [lindex $stacks end] + 0.2}]
    lay::hwire m2 $y $x1 $x2 $bar
    lay::hwire m3 $y $x1 $x2 $bar
    lay::vwire m3 $x 0 $y $port_width
    set h [expr {$port_width / 2.0}]
    lay::pin $name m3 [expr {$x - $h}] 0 [expr {$x + $h}] $port_width
    return [list $name [expr {$x - $h}] 0 [expr {$x + $h}] $port_width]
}

# ---------------------------------------------------------------- cell

proc draw_core_rf {} {
    set device $core_rf::device
    set strips [expr {$core_rf::rf_units + $core_rf::rp_units + 2}]

    # Keep the ring's side vias short of the corners: at full length they
    # meet the lower side's mcon row off its grid (mcon.1, mcon.2). The half
    # unit's right side has no contacts, since contacts that partly overlap
    # between two cells are refused and the row's side serves it.
    set row_params  [list l $core_rf::length nx $strips viagl 90 viagr 90 viagb 100]
    set half_params [list l $core_rf::half nx 1 grc 0]

    lay::begin core_rf

    # placement
    # The half unit's ring shares the row ring's left side, tops aligned, so
    # its pads line up with the row's and its jumper is a straight bar.
    set row_shapes  [lindex [lay::kit_cell $device $row_params] 1]
    set half_shapes [lindex [lay::kit_cell $device $half_params] 1]
    lassign [lindex [dict get $row_shapes fixed] 0] rx1 ry1 rx2 ry2
    lassign [lindex [dict get $half_shapes fixed] 0] hx1 hy1 hx2 hy2
    lassign [lay::extent $half_shapes] ex1
    lassign [lay::extent $row_shapes] - - ex2 ey2

    set row_y [expr {$core_rf::rail_below - $ry1}]
    set half_y [expr {$row_y + $ry2 - $hy2}]
    set half_x [expr {-$ex1}]
    set row_x [expr {$half_x + $hx2 - $rx1}]
    set width [lay::snap [expr {$row_x + $ex2}]]
    set height [lay::snap [expr {$row_y + $ey2}]]

    set row  [lay::device xrow $device $row_params $row_x $row_y]
    set half [lay::device xhalf $device $half_params $half_x $half_y]
    set top    [dict get $row rtop]
    set bottom [dict get $row rbot]
    lassign [dict get $row box] bx1 by1 bx2 by2

    # dummies tied to the ring
    foreach pad [list [lindex $top 0] [lindex $bottom 0]] {
        lassign $pad a b c d
        lay::rect m1 $bx1 [expr {$b + 0.1}] [expr {$a + 0.1}] [expr {$d - 0.1}]
    }
    foreach pad [list [lindex $top end] [lindex $bottom end]] {
        lassign $pad a b c d
        lay::rect m1 [expr {$c - 0.1}] [expr {$b + 0.1}] $bx2 [expr {$d - 0.1}]
    }

    # Rf jumpers
    # At each end one string jumps on m2 and the other on m3, on tracks at
    # opposite edges of the pads. Two m2 jumpers side by side over the same
    # pads put 3.3 fF between neighbouring Rf and replica nodes, which kicked
    # the tap up by 5 % of the step as vo rose.
    set top_outer [core_rf::track_y [lindex $top 1] outer $row_y]
    set top_inner [core_rf::track_y [lindex $top 1] inner $row_y]
    set bottom_outer [core_rf::track_y [lindex $bottom 1] outer $row_y]
    set bottom_inner [core_rf::track_y [lindex $bottom 1] inner $row_y]
    for {set k 0} {$k < $core_rf::rf_units - 1} {incr k} {
        set left [core_rf::rf_strip $k]
        set right [core_rf::rf_strip [expr {$k + 1}]]
        if {$k % 2 == 0} {
            core_rf::jumper [lindex $top $left] [lindex $top $right] $top_outer m2
        } else {
            core_rf::jumper [lindex $bottom $left] [lindex $bottom $right] $bottom_inner m3
        }
    }

    # replica jumpers
    # The replica enters its first unit at the top, from the half unit, so
    # that it ends on a lower pad as Rf does.
    for {set k 0} {$k < $core_rf::rp_units - 1} {incr k} {
        set left [core_rf::replica_strip $k]
        set right [core_rf::replica_strip [expr {$k + 1}]]
        if {$k % 2 == 0} {
            core_rf::jumper [lindex $bottom $left] [lindex $bottom $right] $bottom_outer m2
        } else {
            core_rf::jumper [lindex $top $left] [lindex $top $right] $top_inner m3
        }
    }
    core_rf::jumper [lindex [dict get $half rtop] 0] [lindex $top [core_rf::replica_strip 0]] $top_inner m3

    # vss rail
    set rail_y1 [expr {$by1 - $core_rf::rail_below}]
    set rail_y2 [expr {$by1 + $core_rf::rail_above}]
    set rail_y [expr {($rail_y1 + $rail_y2) / 2.0}]
    lay::rect m1 $bx1 $rail_y1 $bx2 $rail_y2
    lay::rect m2 0 $rail_y1 $width $rail_y2
    set count [expr {int(($bx2 - $bx1 - 1.0) / $core_rf::rail_pitch)}]
    set start [expr {($bx1 + $bx2 - $count * $core_rf::rail_pitch) / 2.0}]
    for {set k 0} {$k <= $count} {incr k} {
        lay::via [expr {$start + $k * $core_rf::rail_pitch}] $rail_y m1 m2
    }

    # ports
    set ports {}
    set rf_last [core_rf::rf_strip [expr {$core_rf::rf_units - 1}]]
    set rp_last [core_rf::replica_strip [expr {$core_rf::rp_units - 1}]]
    set half_bottom [lindex [dict get $half rbot] 0]
    lappend ports [core_rf::port vref $half_bottom [lindex [core_rf::centre $half_bottom] 1]]
    lappend ports [core_rf::port vin [lindex $bottom [core_rf::rf_strip 0]] $bottom_inner]
    lappend ports [core_rf::port vo [lindex $bottom $rf_last] $bottom_inner]
    lappend ports [core_rf::port vth [lindex $bottom $rp_last] $bottom_inner]
    lay::pin vss m2 0 $rail_y1 $width $rail_y2
    lappend ports [list vss 0 $rail_y1 $width $rail_y2]

    lay::finish core_rf
    return [list size [list $width $height] ports $ports]
}
