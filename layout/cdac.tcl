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

# ---------------------------------------------------------------- edges
set left_edge  [expr {-$pitch_x + $plate_left}]
set right_edge [expr {$columns * $pitch_x + $plate_right}]

# ---------------------------------------------------------------- bottom-plate buses
# Each group's units join on a met2 track a column, and the tracks of a
# group on one met3 bus below the array. A bus runs only as far as its
# group's tracks, because a full-width bus added 30 to 40 fF to every net,
# two to three times the plate of the smallest groups (note 'DAC bottom-plate
# buses'). A met4 drop from each bus carries it to its pin on the bottom
# edge, where the drive's switches sit below their group.
#
# Bus rows, top to bottom. No two neighbours swing against each other in
# one step: bp_g and bn_g always move apart, groups 7 and 8 of a side at c3,
# groups 8 and 9 at c4; groups 0 to 6 move only at c2, and the dummies
# (10) never.
set nets {bp0 bp1 bp2 bp3 bp4 bp5 bp10 bn0 bn1 bn2 bn3 bn4 bn5 bn10 bp6 bp9 bn8 bp7 bn9 bp8 bn7 bn6}
set bus_top   -6.00
set bus_pitch  1.00
set bus_width  0.40
set drop_width 0.40
set pad_half   0.30
set drop_pitch 1.00
set bus_bottom [expr {$bus_top - [llength $nets] * $bus_pitch}]
set pin_y      [expr {$bus_bottom - 1.00}]

proc bus_centre {net} {
    global nets bus_top bus_pitch bus_width
    return [expr {$bus_top - [lsearch $nets $net] * $bus_pitch - $bus_width / 2.0}]
}

# Track slot of each group within a column. Two-group columns take slots
# 1.5 um apart; in the centre columns the tracks at 0.14 um spacing pair
# groups that never move in the same step (6 with 8, 7 with 9 or 10).
array set slot_of {0 0.55 1 2.05 2 0.55 3 2.05 4 0.55 5 2.05 6 0.55 7 2.05 8 0.97 9 2.47 10 2.47}

# First pass: each column's side, logical column and tracks (net, x and
# group), the x of every net's tracks, and the highest row of each group in
# each column.
set logical(p) 0
set logical(n) 0
for {set k 0} {$k < $columns} {incr k} {
    set side [lindex $sides $k]
    set column_side($k) $side
    set column_logical($k) $logical($side)
    incr logical($side)
    for {set r 0} {$r < $rows} {incr r} {
        set g [group_of $column_logical($k) $r]
        if {![info exists top($k,$g)]} {
            set tx [expr {$k * $pitch_x + $slot_of($g)}]
            lappend column_tracks($k) [list b$side$g $tx $g]
            lappend track_xs(b$side$g) $tx
        }
        set top($k,$g) $r
    }
}

# Drops: each as near its bus's centre as the drops already placed and the
# bus's own via2 landings allow, nets taken bottom row first.
set placed {}
foreach net [lreverse $nets] {
    set xs $track_xs($net)
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    set centre [expr {($lo + $hi) / 2.0}]
    for {set i 0} {$i < 200} {incr i} {
        set offset [expr {(($i + 1) / 2) * 0.5 * ($i % 2 ? 1 : -1)}]
        set x [expr {$centre + $offset}]
        set clear 1
        foreach other $placed {
            if {abs($x - $other) < $drop_pitch} {
                set clear 0
            }
        }
        foreach other $xs {
            if {abs($x - $other) < 0.60} {
                set clear 0
            }
        }
        if {$clear} {
            break
        }
    }
    if {!$clear} {
        error "no room for the drop of $net"
    }
    set drop($net) $x
    lappend placed $x
    set span_lo($net) [expr {min($lo, $x) - $pad_half}]
    set span_hi($net) [expr {max($hi, $x) + $pad_half}]
}

# The buses, drops and pins go in first because the vias must be painted
# over them.
foreach net $nets {
    set y [bus_centre $net]
    set x $drop($net)
    rect m3 $span_lo($net) [expr {$y - $bus_width / 2.0}] $span_hi($net) [expr {$y + $bus_width / 2.0}]
    rect m3 [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
    rect m4 [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
    rect m4 [expr {$x - $drop_width / 2.0}] $pin_y [expr {$x + $drop_width / 2.0}] $y
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    pin $net m4 [expr {$x - $drop_width / 2.0}] $pin_y [expr {$x + $drop_width / 2.0}] [expr {$pin_y + 0.60}]
}

# ---------------------------------------------------------------- active array
for {set k 0} {$k < $columns} {incr k} {
    set c $column_logical($k)
    set x [expr {$k * $pitch_x}]

    # one met2 track a group, from its bus up to the group's highest unit
    # in this column
    foreach t $column_tracks($k) {
        lassign $t net tx g
        set by [bus_centre $net]
        set top_y [expr {$top($k,$g) * $pitch_y + 0.30}]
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
