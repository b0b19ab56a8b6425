# ==============================================================================
# cdac.tcl    Common-centroid MIM array of the cdac
# ==============================================================================

# ---------------------------------------------------------------- grid (um)
# Offsets are from the generated unit's origin, 0.73 um right of its
# capacitor's centre. A plate gap of 1.2 um keeps every capacitor 1.34 um
# from a neighbour's metal3 (capm.11), which is wider than capm.2a asks.
set pitch_x          5.88
set pitch_y          3.60
set plate_left      -1.93
set plate_generated  1.93
set plate_right      2.75
set plate_half       1.20
set strap_left      -1.535
set strap_right      0.075
set strap_half       0.805
set strap_centre    -0.73

# Via2 landings beside the capacitor, on the plate's own metal3
set slots {0.55 0.97 2.05 2.47}

set rows    8
set columns 16

# ---------------------------------------------------------------- placement
# Physical columns run P N N P P N N P ..., so both sides share one centroid.
set sides {p n n p p n n p p n n p p n n p}

# Groups of logical columns c and 7 - c on each side. Each block fills rows
# 0 2 5 7 (first) or 1 3 4 6 (second) of both columns, so every group is
# point-symmetric about the array centre.
set pair_blocks {{0 1} {2 3} {4 5} {6 lsb}}
set first_rows  {0 2 5 7}

# The LSB block in the two centre columns: groups 7, 8, 9 and the dummy unit 10
set lsb_left    {1 7  3 9   4 8   6 7}
set lsb_right   {1 7  3 8   4 10  6 7}

proc group_of {c r} {
    global pair_blocks first_rows lsb_left lsb_right
    set pair [expr {min($c, 7 - $c)}]
    set block [lindex $pair_blocks $pair [expr {[lsearch $first_rows $r] >= 0 ? 0 : 1}]]
    if {$block ne "lsb"} {
        return $block
    }
    array set lsb [expr {$c == 3 ? $lsb_left : $lsb_right}]
    return $lsb($r)
}

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- unit
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]

cellname create cdac
load cdac
units microns

# Every unit, dummies included, carries the same plate extension that holds
# the via2 landings, so every unit has the same bottom-plate metal.
proc place_unit {k r} {
    global unit pitch_x pitch_y plate_generated plate_right plate_half
    set x [expr {$k * $pitch_x}]
    set y [expr {$r * $pitch_y}]
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    getcell $unit child 0 0
    rect m3 [expr {$x + $plate_generated}] [expr {$y - $plate_half}] [expr {$x + $plate_right}] [expr {$y + $plate_half}]
}

# ---------------------------------------------------------------- bottom-plate buses
set left_edge  [expr {-$pitch_x + $plate_left}]
set right_edge [expr {$columns * $pitch_x + $plate_right}]
set bus_top  -6.00
set bus_pitch 0.70
set bus_width 0.40
set nets {}
foreach side {p n} {
    for {set g 0} {$g <= 10} {incr g} {
        lappend nets b$side$g
    }
}
proc bus_centre {net} {
    global nets bus_top bus_pitch bus_width
    return [expr {$bus_top - [lsearch $nets $net] * $bus_pitch - $bus_width / 2.0}]
}

# One met3 bus a net below the ring, with its pin at the left edge. The
# buses go in first because the vias must be painted over them.
foreach net $nets {
    set y [bus_centre $net]
    rect m3 $left_edge [expr {$y - $bus_width / 2.0}] $right_edge [expr {$y + $bus_width / 2.0}]
    pin $net m3 $left_edge [expr {$y - $bus_width / 2.0}] [expr {$left_edge + 1.0}] [expr {$y + $bus_width / 2.0}]
}

# ---------------------------------------------------------------- active array
set logical(p) 0
set logical(n) 0
for {set k 0} {$k < $columns} {incr k} {
    set side [lindex $sides $k]
    set c $logical($side)
    incr logical($side)
    set x [expr {$k * $pitch_x}]

    # groups of this column, one met2 track each
    set groups {}
    for {set r 0} {$r < $rows} {incr r} {
        set g [group_of $c $r]
        if {[lsearch $groups $g] < 0} {
            lappend groups $g
        }
    }
    set groups [lsort -integer $groups]
    set top_y [expr {($rows - 1) * $pitch_y + 0.30}]
    foreach g $groups slot [lrange $slots 0 [expr {[llength $groups] - 1}]] {
        set tx [expr {$x + $slot}]
        set by [bus_centre b$side$g]
        rect m2 [expr {$tx - 0.14}] [expr {$by - 0.20}] [expr {$tx + 0.14}] $top_y
        rect via2 [expr {$tx - 0.14}] [expr {$by - 0.14}] [expr {$tx + 0.14}] [expr {$by + 0.14}]
        set track($g) $tx
    }

    for {set r 0} {$r < $rows} {incr r} {
        place_unit $k $r
        set y [expr {$r * $pitch_y}]
        set tx $track([group_of $c $r])
        rect via2 [expr {$tx - 0.14}] [expr {$y - 0.14}] [expr {$tx + 0.14}] [expr {$y + 0.14}]
    }

    # top-plate strap over the column
    rect m4 [expr {$x + $strap_left}] [expr {-$strap_half}] \
            [expr {$x + $strap_right}] [expr {($rows - 1) * $pitch_y + $strap_half}]
    set column_side($k) $side
    array unset track
}

# ---------------------------------------------------------------- top plates on met5
# The vias sit between rows, because a via4 drawn over a unit's MIM contact
# breaks Magic's contact rules. top_p runs between rows 4 and 5, top_n between
# rows 2 and 3, so both buses lie 3.6 um from the array centre.
foreach side {p n} row {4.5 2.5} {
    set y [expr {$row * $pitch_y}]
    rect m5 $left_edge [expr {$y - 0.80}] $right_edge [expr {$y + 0.80}]
    for {set k 0} {$k < $columns} {incr k} {
        if {$column_side($k) eq $side} {
            set vx [expr {$k * $pitch_x + $strap_centre}]
            rect via4 [expr {$vx - 0.59}] [expr {$y - 0.59}] [expr {$vx + 0.59}] [expr {$y + 0.59}]
        }
    }
    pin top_$side m5 $left_edge [expr {$y - 0.80}] [expr {$left_edge + 1.6}] [expr {$y + 0.80}]
}

# ---------------------------------------------------------------- dummy ring
# Both plates of a ring unit go to vss through a met4 bar onto the unit's
# own bottom-plate contact, and the ring's metal3 is joined all round.
set ring {}
for {set k -1} {$k <= $columns} {incr k} {
    lappend ring [list $k -1] [list $k $rows]
}
for {set r 0} {$r < $rows} {incr r} {
    lappend ring [list -1 $r] [list $columns $r]
}
foreach place $ring {
    lassign $place k r
    place_unit $k $r
    set x [expr {$k * $pitch_x}]
    set y [expr {$r * $pitch_y}]
    rect m4 $x [expr {$y - 0.30}] [expr {$x + 1.50}] [expr {$y + 0.30}]
}
for {set k -1} {$k < $columns} {incr k} {
    foreach r [list -1 $rows] {
        set x [expr {$k * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        rect m3 [expr {$x + $plate_right}] [expr {$y - $plate_half}] \
                [expr {$x + $pitch_x + $plate_left}] [expr {$y + $plate_half}]
    }
}
for {set r -1} {$r < $rows} {incr r} {
    foreach k [list -1 $columns] {
        set x [expr {$k * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        rect m3 [expr {$x + $plate_left}] [expr {$y + $plate_half}] \
                [expr {$x + $plate_right}] [expr {$y + $pitch_y - $plate_half}]
    }
}
pin vss m3 $left_edge [expr {-$pitch_y - $plate_half}] [expr {$left_edge + 1.0}] [expr {-$pitch_y + $plate_half}]

# ---------------------------------------------------------------- write
select top cell
file mkdir build/layout
gds write build/layout/cdac.gds
quit -noprompt
