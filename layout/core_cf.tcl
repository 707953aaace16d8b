# ----------------------------------------------------------------------------
# core_cf.tcl    Feedback capacitor array and its switches
# ----------------------------------------------------------------------------

namespace eval cf {
    # unit array: pitch of the capm squares, first unit's centre
    variable unit    2.5
    variable pitchx  3.4
    variable pitchy  3.62
    variable arrayx  11.96
    variable arrayy  6.5

    # groups of the inner 7 x 5 units, bottom row first; d is a dummy
    variable pattern {
        {4 4 4 1 4 4 4}
        {3 2 3 d 3 2 3}
        {4 4 d 0 d 4 4}
        {3 2 3 d 3 2 3}
        {4 4 4 1 4 4 4}
    }
    # group each inner row ties down and up
    variable down {4 3 4 3 4}
    variable up   {1 2 0 2 1}

    # switch sizes by group: nfet width, pfet width, fingers
    variable swn {5 7 14 28 56}
    variable swp {1 2 4 8 16}
    variable nf  {1 1 1 2 4}

    # rows, rails and buses
    variable vddrail {1.4 2.4}
    variable vssrail {2.8 3.8}
    variable vinbus  {30.9 31.9}
    variable vobus   {0.2 1.0}
    variable drivery 4.6
    variable switchy 9.6
    variable busx    42.3
    variable hopx    47.3
    variable columnx 48.3
}

# ---------------------------------------------------------------- array

proc cf::centre {column row} {
    variable arrayx
    variable arrayy
    variable pitchx
    variable pitchy
    return [list [expr {$arrayx + $column * $pitchx}] [expr {$arrayy + $row * $pitchy}]]
}

# Draws the ring and the inner units, ties the dummies to the bottom plate and
# returns, for each channel between rows, the groups on its lower and upper
# track with the x where each track starts.
proc cf::draw_array {} {
    variable unit
    variable pitchx
    variable pitchy
    variable pattern
    variable down
    variable up

    # unit grid with the dummy ring
    set grid {}
    for {set row 0} {$row < 7} {incr row} {
        set line {}
        for {set column 0} {$column < 9} {incr column} {
            if {$row == 0 || $row == 6 || $column == 0 || $column == 8} {
                lappend line d
            } else {
                lappend line [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
            }
        }
        lappend grid $line
    }

    # units; dummies tie their top plate to metal3 in the gap on their left
    set tracks {}
    for {set row 0} {$row < 7} {incr row} {
        for {set column 0} {$column < 9} {incr column} {
            lassign [centre $column $row] x y
            set group [lindex $grid $row $column]
            set top [lay::mim $x $y $unit $unit]
            if {$group eq "d"} {
                set xv [expr {$x - $unit / 2.0 - ($pitchx - $unit) / 2.0}]
                lay::via $xv $y m3 m4
                lay::rect m4 [expr {$xv - 0.22}] [expr {$y - 0.22}] [lindex $top 0] [expr {$y + 0.22}]
                continue
            }

            # stub into the channel below (lower row's upper track) or above
            set inner [expr {$row - 1}]
            if {$group == [lindex $down $inner]} {
                set channel [expr {$row - 1}]
                set side upper
                set ytrack [expr {$y - $pitchy / 2.0 + 0.3}]
                lay::rect m4 [expr {$x - 0.5}] [lindex $top 1] [expr {$x + 0.5}] [expr {$ytrack - 0.15}]
            } else {
                set channel $row
                set side lower
                set ytrack [expr {$y + $pitchy / 2.0 - 0.3}]
                lay::rect m4 [expr {$x - 0.5}] [lindex $top 3] [expr {$x + 0.5}] [expr {$ytrack + 0.15}]
            }
            set key [list $channel $side]
            if {![dict exists $tracks $key]} {
                dict set tracks $key [list $group [expr {$x - 0.5}] $ytrack]
            }
        }
    }
    return $tracks
}

# ---------------------------------------------------------------- switches

# One group's transmission gate, inverter and driver, from x. Returns the
# points where the group's other nets land: top plate strap, sel pad centre.
proc cf::draw_column {k x} {
    variable swn
    variable swp
    variable nf
    variable drivery
    variable switchy
    variable vddrail
    variable vinbus

    set fingers [lindex $nf $k]
    set wn [expr {[lindex $swn $k] / double($fingers)}]
    set wp [expr {[lindex $swp $k] / double($fingers)}]
    set width [dict get {1 1.58 2 2.10 4 3.06} $fingers]
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # places: switch pair, gate wires between them
    set xn  $x
    set xa  [expr {$x + $width + 0.35}]
    set xb  [expr {$xa + 0.8}]
    set xp  [expr {$x + $width + 1.5}]
    set xr  [expr {$xp + $width}]
    set y0  $drivery
    set ysn $switchy
    set ysp [expr {$switchy + 1.0}]

    # devices
    set invn [lay::mos_at XM_inv_n$k $nfet {w 0.42 l 0.15 nf 1} $xn $y0]
    set drvn [lay::mos_at XM_drv_n$k $nfet {w 0.65 l 0.15 nf 1 viagl 100} $xn [expr {$y0 + 1.99}]]
    set invp [lay::mos_at XM_inv_p$k $pfet {w 0.84 l 0.15 nf 1} [expr {$xr - 1.58}] $y0]
    set drvp [lay::mos_at XM_drv_p$k $pfet {w 1.3 l 0.15 nf 1 viagr 100} [expr {$xr - 1.58}] [expr {$y0 + 2.5}]]
    set gn [lay::mos_at XM_swn$k ${nfet}_lvt [list w $wn l 0.15 nf $fingers viagl 100] $xn $ysn]
    set gp [lay::mos_at XM_swp$k $pfet [list w $wp l 0.15 nf $fingers viagr 100] $xp $ysp]

    # one n-well over the driver stack and the switch
    lay::rect nwell [expr {$xr - 1.58 - 0.265}] [expr {$y0 + 5.3}] [expr {$xr + 0.265}] [expr {$ysp + 0.3}]

    # sources to the rings; the stacked devices share one ring side of metal1,
    # as contacts on both would collide where the rings overlap
    lay::rect m1 [expr {$xn - 0.115}] [expr {$y0 + 0.4}] [expr {$xn + 0.115}] [expr {$y0 + 2.5}]
    lay::rect m1 [expr {$xr - 0.115}] [expr {$y0 + 0.4}] [expr {$xr + 0.115}] [expr {$y0 + 3.0}]
    foreach geometry [list $invn $drvn] {
        lassign [lindex [dict get $geometry sd] 0] xs y1 y2
        set ym [expr {($y1 + $y2) / 2.0}]
        lay::rect m1 $xn [expr {$ym - 0.1}] $xs [expr {$ym + 0.1}]
    }
    foreach geometry [list $invp $drvp] {
        lassign [lindex [dict get $geometry sd] 1] xs y1 y2
        set ym [expr {($y1 + $y2) / 2.0}]
        lay::rect m1 $xs [expr {$ym - 0.1}] $xr [expr {$ym + 0.1}]
    }

    # vss spine on metal3 at the left rings, vdd spine on metal2 at the right
    lay::vwire m3 $xn 3.3 [expr {$ysn + 1.0}] 0.4
    foreach y [list [expr {$y0 + 1.0}] [expr {$y0 + 3.1}] [expr {$ysn + 0.8}]] {
        lay::via $xn $y m1 m3
    }
    set yvdd [expr {([lindex $vddrail 0] + [lindex $vddrail 1]) / 2.0}]
    lay::vwire m2 $xr $yvdd [expr {$ysp + 1.0}] 0.3
    lay::via $xr $yvdd m2 m3
    foreach y [list [expr {$y0 + 1.2}] [expr {$y0 + 3.9}] [expr {$ysp + 0.8}]] {
        lay::via $xr $y m1 m2
    }

    # unused upper gate pads widened to the least metal1 area
    foreach geometry [list $invn $drvn $invp $drvp $gn $gp] {
        if {$fingers > 1 && ($geometry eq $gn || $geometry eq $gp)} continue
        lassign [lindex [dict get $geometry gtop] 0] x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        lay::rect m1 [expr {$xm - 0.2}] $y1 [expr {$xm + 0.2}] $y2
    }

    # inverter: gates to sel, drains to off
    set padn [lindex [dict get $invn gbot] 0]
    set padp [lindex [dict get $invp gbot] 0]
    lay::rect m1 [lindex $padn 0] [lindex $padn 1] [lindex $padp 2] [lindex $padn 3]
    set ysel [expr {([lindex $padn 1] + [lindex $padn 3]) / 2.0}]
    lay::via $xa $ysel m1 m2
    lay::vwire m2 $xa 0 $ysel 0.3
    set xd1 [lindex [dict get $invn sd] 1 0]
    set xd2 [lindex [dict get $invp sd] 0 0]
    set yoff [expr {$y0 + 1.0}]
    lay::via $xd1 $yoff m1 m2
    lay::via $xd2 $yoff m1 m2
    lay::hwire m2 $yoff [expr {$xd1 - 0.2}] [expr {$xd2 + 0.2}] 0.34
    lay::via $xb $yoff m2 m3

    # driver: gates to off, drains to on
    set padn [lindex [dict get $drvn gbot] 0]
    set padp [lindex [dict get $drvp gbot] 0]
    lay::rect m1 [lindex $padn 0] [lindex $padn 1] [expr {$xb + 0.115}] [lindex $padn 3]
    lay::rect m1 [expr {$xb - 0.115}] [lindex $padp 1] [lindex $padp 2] [lindex $padp 3]
    lay::rect m1 [expr {$xb - 0.115}] [lindex $padn 1] [expr {$xb + 0.115}] [lindex $padp 3]
    lay::via $xb [expr {([lindex $padn 1] + [lindex $padn 3]) / 2.0}] m1 m3
    set xd1 [lindex [dict get $drvn sd] 1 0]
    set xd2 [lindex [dict get $drvp sd] 0 0]
    set yon1 [expr {$y0 + 3.1}]
    set yon2 [expr {$y0 + 3.9}]
    lay::via $xd1 $yon1 m1 m2
    lay::via $xd2 $yon2 m1 m2
    lay::hwire m2 $yon1 [expr {$xd1 - 0.15}] [expr {$xa + 0.15}] 0.3
    lay::hwire m2 $yon2 [expr {$xa - 0.15}] [expr {$xd2 + 0.15}] 0.3

    # switch gates: on to the nfet, off to the pfet, both gate rows
    set pads [dict get $gn gbot]
    set ygate [expr {([lindex $pads 0 1] + [lindex $pads 0 3]) / 2.0}]
    lay::rect m1 [lindex $pads 0 0] [lindex $pads 0 1] [expr {$xa + 0.115}] [lindex $pads 0 3]
    lay::vwire m2 $xa $yon1 $ygate 0.3
    lay::via $xa $ygate m1 [expr {$fingers > 1 ? "m3" : "m2"}]
    set pads [dict get $gp gbot]
    set ypgate [expr {([lindex $pads 0 1] + [lindex $pads 0 3]) / 2.0}]
    lay::rect m1 [expr {$xb - 0.115}] [lindex $pads 0 1] [lindex $pads end 2] [lindex $pads 0 3]
    lay::via $xb $ypgate m1 m3
    set ytop $ypgate
    if {$fingers > 1} {
        set pads [dict get $gn gtop]
        set y [expr {([lindex $pads 0 1] + [lindex $pads 0 3]) / 2.0}]
        lay::rect m1 [lindex $pads 0 0] [lindex $pads 0 1] [expr {$xa + 0.115}] [lindex $pads 0 3]
        lay::via $xa $y m1 m3
        lay::vwire m3 $xa $ygate $y 0.3
        set pads [dict get $gp gtop]
        set ytop [expr {([lindex $pads 0 1] + [lindex $pads 0 3]) / 2.0}]
        lay::rect m1 [expr {$xb - 0.115}] [lindex $pads 0 1] [lindex $pads end 2] [lindex $pads 0 3]
        lay::via $xb $ytop m1 m3
    }
    lay::vwire m3 $xb $yoff $ytop 0.3

    # channel straps: even columns to vin, odd to the top plates
    set ytopk [expr {$ysp + 1.08 + 0.75 * $k}]
    set yvin  [expr {$ysp + [lindex {1.60 2.50 4.60 4.60 4.60} $k]}]
    set a [lay::strap $gn odd $ytopk 0.34]
    set b [lay::strap $gp odd $ytopk 0.34]
    lay::hwire m2 $ytopk [lindex $a 0] [lindex $b 1] 0.34
    set a [lay::strap $gn even $yvin 0.34]
    set b [lay::strap $gp even $yvin 0.34]
    lay::hwire m2 $yvin [lindex $a 0] [lindex $b 1] 0.34

    # vin riser over the pfet, top plate landing over the nfet
    set xv [lindex [dict get $gp sd] 0 0]
    set ybus [expr {([lindex $vinbus 0] + [lindex $vinbus 1]) / 2.0}]
    lay::via $xv $yvin m2 m3
    lay::vwire m3 $xv $yvin $ybus 0.4
    lay::via $xv $ybus m3 m4
    set xt [lindex [dict get $gn sd] 1 0]
    lay::via $xt $ytopk m2 m4
    lay::hwire m3 $ytopk [expr {$xt - 0.4}] [expr {$xt + 0.4}] 0.4

    return [list $xt $ytopk $xa [expr {$xr + 0.15}]]
}

# ---------------------------------------------------------------- cell

proc draw_core_cf {} {
    variable cf::busx
    variable cf::hopx
    variable cf::columnx
    variable cf::vddrail
    variable cf::vssrail
    variable cf::vinbus
    variable cf::vobus

    lay::begin core_cf

    # switch columns
    set x $columnx
    set lands {}
    for {set k 0} {$k < 5} {incr k} {
        lassign [cf::draw_column $k $x] xt ytopk xsel x
        lappend lands [list $xt $ytopk]
        lay::pin sel$k m2 [expr {$xsel - 0.5}] 0 [expr {$xsel + 0.5}] 1.0
        set x [expr {$x + 1.2}]
    }
    set width [expr {$x + 0.2}]

    # unit array and the fixed capacitor on one bottom plate
    set tracks [cf::draw_array]
    lassign [cf::centre 0 6] x y
    set fixed [lay::mim [expr {$x - 1.25 - 1.2 - 4.255}] [expr {$y + 1.25 - 4.255}] 8.51 8.51]
    lassign [cf::centre 8 6] x y
    lay::rect m3 0.6 4.25 [expr {$x + 2.15}] [expr {$y + 1.65}]

    # tracks to one metal3 bus per group
    set ends {}
    dict for {key track} $tracks {
        lassign $key channel side
        lassign $track group x1 y
        set xbus [expr {$busx + $group}]
        lay::hwire m4 $y $x1 [expr {$xbus + 0.22}] 0.3
        set yvia [expr {$side eq "lower" ? $y - 0.08 : $y + 0.08}]
        lay::via $xbus $yvia m3 m4
        dict lappend ends $group $yvia
    }

    # buses to the switches: metal2 past the buses, then metal4
    for {set k 0} {$k < 5} {incr k} {
        set xbus [expr {$busx + $k}]
        lassign [lindex $lands $k] xt y
        set ys [lsort -real [concat [dict get $ends $k] $y]]
        lay::vwire m3 $xbus [expr {[lindex $ys 0] - 0.22}] [expr {[lindex $ys end] + 0.22}] 0.44
        lay::via $xbus $y m2 m3
        lay::hwire m2 $y $xbus $hopx 0.3
        lay::via $hopx $y m2 m4
        lay::hwire m3 $y [expr {$hopx - 0.4}] [expr {$hopx + 0.4}] 0.4
        lay::hwire m4 $y $hopx $xt 0.3
    }

    # vin: fixed capacitor, risers and both pins on the top bus
    lassign $vinbus y1 y2
    set ybus [expr {($y1 + $y2) / 2.0}]
    lay::rect m4 0.6 $y1 $width $y2
    lay::rect m4 [expr {[lindex $fixed 0] + 1.0}] [lindex $fixed 3] [expr {[lindex $fixed 2] - 1.0}] $y1
    foreach x {1.5 2.5} {
        lay::via $x $ybus m3 m4
    }
    lay::via [expr {$width - 0.6}] $ybus m3 m4
    lay::pin vin m3 1.0 $y1 3.0 $y2
    lay::pin vin m3 [expr {$width - 1.2}] $y1 $width $y2

    # vo: plate to a metal4 run along the bottom
    lassign $vobus y1 y2
    set ybus [expr {($y1 + $y2) / 2.0}]
    for {set x 4.0} {$x < 40.0} {set x [expr {$x + 3.0}]} {
        lay::via $x 4.65 m3 m4
    }
    lay::hwire m4 4.65 3.78 37.22 0.44
    lay::vwire m4 36.5 $y1 4.87 1.0
    lay::rect m4 36.0 $y1 $width $y2
    lay::via [expr {$width - 0.6}] $ybus m3 m4
    lay::pin vo m3 [expr {$width - 1.2}] 0 $width $y2

    # supplies
    lay::pin vdd m3 0 [lindex $vddrail 0] $width [lindex $vddrail 1]
    lay::pin vss m3 0 [lindex $vssrail 0] $width [lindex $vssrail 1]

    lay::finish core_cf
}
