# ----------------------------------------------------------------------------
# draw.tcl    Drawing procedures for the hilq core layout
# ----------------------------------------------------------------------------
# Coordinates are in um, absolute in the cell being drawn. Every value is
# snapped to the 5 nm grid.

namespace eval lay {
    variable out build/layout
    variable made {}
    variable level {li 0 m1 1 m2 2 m3 3 m4 4 m5 5}
    variable metal {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}
    variable cut   {1 mcon 2 via1 3 via2 4 via3 5 via4}
    # cut size, lower and upper enclosure of each contact, as Magic draws them
    variable cutsize {1 {0.17 0.0 0.06} 2 {0.26 0.03 0.03} 3 {0.28 0.045 0.045} 4 {0.32 0.06 0.06} 5 {1.18 0.0 0.0}}
    # least width of a wire on each layer
    variable minwidth {li 0.17 m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6}
}

# ---------------------------------------------------------------- units

proc lay::snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc lay::u {v} {
    return "[format %.3f [snap $v]]um"
}

proc lay::box4 {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [u $x1] [u $y1] [u $x2] [u $y2]
}

# ---------------------------------------------------------------- cells

proc lay::begin {name} {
    variable out
    file mkdir $out
    load $name -force
    cellname filepath $name $out
    select top cell
    catch {delete}
    box 0 0 0 0
}

# Saving under a path renames the cell in this Magic, so the path is set
# on the cell first and the save takes no argument.
proc lay::finish {name} {
    variable out
    load $name
    cellname filepath $name $out
    select top cell
    save
}

# ---------------------------------------------------------------- shapes

proc lay::rect {layer x1 y1 x2 y2} {
    variable metal
    if {[dict exists $metal $layer]} {set layer [dict get $metal $layer]}
    box4 $x1 $y1 $x2 $y2
    paint $layer
}

# a horizontal wire at height y, a vertical one at x
proc lay::hwire {layer y x1 x2 {w 0}} {
    variable minwidth
    if {$w == 0} {set w [expr {2 * [dict get $minwidth $layer]}]}
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc lay::vwire {layer x y1 y2 {w 0}} {
    variable minwidth
    if {$w == 0} {set w [expr {2 * [dict get $minwidth $layer]}]}
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# contacts from one layer to another, centred on (x, y)
proc lay::via {x y from to} {
    variable level
    variable metal
    variable cut
    variable cutsize
    set a [dict get $level $from]
    set b [dict get $level $to]
    if {$a > $b} {lassign [list $b $a] a b}
    for {set k [expr {$a + 1}]} {$k <= $b} {incr k} {
        lassign [dict get $cutsize $k] size below above
        set h [expr {$size / 2.0}]
        set lower [dict get $metal [lindex {li m1 m2 m3 m4} [expr {$k - 1}]]]
        set upper [dict get $metal [lindex {m1 m2 m3 m4 m5} [expr {$k - 1}]]]
        set e [expr {$h + $below}]
        rect $lower [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
        set e [expr {$h + $above}]
        rect $upper [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
        rect [dict get $cut $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    # mcon needs li reaching 0.08 past the cut on one axis
    if {$a == 0} {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

# a port: metal, label and port number, in the top cell
proc lay::pin {name layer x1 y1 x2 y2} {
    variable metal
    if {[dict exists $metal $layer]} {set layer [dict get $metal $layer]}
    rect $layer $x1 $y1 $x2 $y2
    box4 $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------- devices

# Draws a kit device once for each set of parameters, places it centred on
# (x, y) as instance inst, and returns its geometry in absolute um:
#   box   the device's fixed boundary, where neighbours abut
#   sd    m1 over each diffusion contact column, left to right {x y1 y2}
#   gtop  m1 over each gate contact above the channel {x1 y1 x2 y2}
#   gbot  the same below
#   tap   the guard ring's contacts {x1 y1 x2 y2}
#   rtop  each resistor strip's upper terminal, left to right; rbot the lower
#   ctop  a MIM's top plate on m4; cbot its bottom plate's m4 strap
proc lay::device {inst gencell params x y} {
    lassign [kit_cell $gencell $params] name shapes
    box 0 0 0 0
    getcell $name child 0 0 parent [u $x] [u $y]
    identify $inst
    select clear
    return [place_shapes $shapes $x $y]
}

# Generates a kit cell once for each set of parameters and returns its name
# and its shapes in um about its own origin.
proc lay::kit_cell {gencell params} {
    variable out
    variable made
    set key [list $gencell $params]
    if {![dict exists $made $key]} {
        set top [cellname list self]
        set name [magic::gencell_makecell sky130::$gencell {*}$params]
        load $name
        cellname filepath $name $out
        save
        load $top
        dict set made $key [list $name [read_shapes $out/$name.mag]]
    }
    return [dict get $made $key]
}

# the extent of a kit cell's drawn layers about its origin {x1 y1 x2 y2}
proc lay::extent {shapes} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    dict for {layer rects} $shapes {
        if {$layer in {fixed checkpaint properties ports}} continue
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]
            set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]
            set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc lay::read_shapes {file} {
    set shapes {}
    set ports {}
    set layer ""
    set unit 0.01
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set unit [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict set shapes fixed [list [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]]
        }
        if {[regexp {^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> metal a b c d name]} {
            dict lappend ports $name [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}] $metal]
        }
    }
    close $handle
    if {[dict size $ports]} {dict set shapes ports $ports}
    return $shapes
}

# The labelled ports of a saved cell: name {{x1 y1 x2 y2 layer} ...} ...
proc lay::ports {name} {
    variable out
    set shapes [read_shapes $out/$name.mag]
    if {![dict exists $shapes ports]} {error "$name has no labelled ports"}
    return [dict get $shapes ports]
}

proc lay::shift {rects x y} {
    set moved {}
    foreach r $rects {
        lassign $r a b c d
        lappend moved [list [snap [expr {$a + $x}]] [snap [expr {$b + $y}]] \
            [snap [expr {$c + $x}]] [snap [expr {$d + $y}]]]
    }
    return $moved
}

proc lay::get {shapes layers} {
    set all {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} {lappend all {*}[dict get $shapes $layer]}
    }
    return $all
}

proc lay::place_shapes {shapes x y} {
    set geometry [dict create box [lindex [shift [get $shapes fixed] $x $y] 0]]

    # diffusion columns: the m1 is the contact widened by 0.03 and 0.06
    set columns {}
    foreach r [shift [get $shapes {pdiffc ndiffc}] $x $y] {
        lassign $r a b c d
        lappend columns [list [snap [expr {($a + $c) / 2.0}]] [snap [expr {$b - 0.06}]] [snap [expr {$d + 0.06}]]]
    }
    dict set geometry sd [lsort -real -index 0 $columns]

    # gate contacts, split above and below the channel
    set top {}
    set bottom {}
    foreach r [shift [get $shapes polycont] $x $y] {
        lassign $r a b c d
        set pad [list [snap [expr {$a - 0.06}]] [snap [expr {$b - 0.03}]] [snap [expr {$c + 0.06}]] [snap [expr {$d + 0.03}]]]
        if {($b + $d) / 2.0 > $y} {lappend top $pad} else {lappend bottom $pad}
    }
    dict set geometry gtop [lsort -real -index 0 $top]
    dict set geometry gbot [lsort -real -index 0 $bottom]
    dict set geometry tap [shift [get $shapes {psubdiffcont nsubdiffcont}] $x $y]

    # resistor terminals: the m1 pad over each poly contact
    set top {}
    set bottom {}
    foreach r [shift [get $shapes xpolycontact] $x $y] {
        lassign $r a b c d
        if {($b + $d) / 2.0 > $y} {lappend top $r} else {lappend bottom $r}
    }
    dict set geometry rtop [lsort -real -index 0 $top]
    dict set geometry rbot [lsort -real -index 0 $bottom]

    # MIM plates: the top plate's contact and the bottom plate's via3 strap
    dict set geometry ctop [lindex [shift [get $shapes mimcapcontact] $x $y] 0]
    dict set geometry cbot [lindex [shift [get $shapes via3] $x $y] 0]
    return $geometry
}

# ---------------------------------------------------------------- drawn devices

# A MIM capacitor drawn from layers, centred on (x, y): capm, the top
# plate's contact and its metal4. The bottom plate's metal3 is left to the
# caller. Returns the metal4 over the contact {x1 y1 x2 y2}.
proc lay::mim {x y w l} {
    set a [expr {$w / 2.0}]
    set b [expr {$l / 2.0}]
    rect mimcap [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    set a [expr {$a - 0.2}]
    set b [expr {$b - 0.2}]
    rect metal4 [expr {$x - $a - 0.005}] [expr {$y - $b - 0.005}] [expr {$x + $a + 0.005}] [expr {$y + $b + 0.005}]
    rect mimcapcontact [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    return [list [snap [expr {$x - $a}]] [snap [expr {$y - $b}]] [snap [expr {$x + $a}]] [snap [expr {$y + $b}]]]
}

# A MOS generator cell placed by the lower-left corner of its box
proc lay::mos_at {inst gencell params x y} {
    set nf [dict get $params nf]
    set w  [dict get $params w]
    set width  [dict get {1 1.58 2 2.10 4 3.06} $nf]
    set height [expr {$w + ([string match *pfet* $gencell] ? 1.66 : 1.57)}]
    set geometry [device $inst $gencell $params [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
    lassign [dict get $geometry box] x1 y1
    if {abs($x1 - $x) > 0.006 || abs($y1 - $y) > 0.006} {
        error "$inst: box at $x1 $y1, wanted $x $y"
    }
    return $geometry
}

# ---------------------------------------------------------------- device wiring

# x of the diffusion columns picked by parity: even, odd or all
proc lay::columns {geometry parity} {
    set xs {}
    set k 0
    foreach column [dict get $geometry sd] {
        if {$parity eq "all" || ($parity eq "even" && $k % 2 == 0) || ($parity eq "odd" && $k % 2 == 1)} {
            lappend xs [lindex $column 0]
        }
        incr k
    }
    return $xs
}

# Ties the diffusion columns picked by parity to an m2 bar at height y, with
# a via1 on each. Returns the bar's extent in x.
proc lay::strap {geometry parity y {w 0.4}} {
    set xs [columns $geometry $parity]
    foreach x $xs {
        via $x $y m1 m2
    }
    set x1 [expr {[lindex [lsort -real $xs] 0] - 0.2}]
    set x2 [expr {[lindex [lsort -real $xs] end] + 0.2}]
    hwire m2 $y $x1 $x2 $w
    return [list $x1 $x2]
}

# ---------------------------------------------------------------- checks

proc lay::drc_count {} {
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes])"
        incr count [llength $boxes]
    }
    return $count
}
