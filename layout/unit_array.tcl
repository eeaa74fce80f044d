# ==============================================================================
# unit_array.tcl        unit current-source array in Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/unit_array.tcl

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Grid and tracks (um)
# ------------------------------------------------------------------------------
# Grid position (gi, gj) holds a device centred at (gi * pitch_x, -gj * pitch_y).
# Row 0, row 17, column 0 and column 17 are dummies. Each row has its n-well
# tap above the devices and its channel of Metal2 tracks below them.

set grid      18
set pitch_x   5.5
set pitch_y   8.7

set tap_bottom      1.85
set tap_top         2.45
set vbp_track       -1.85
set drain_track_0   -2.5
set drain_pitch     -0.65
set drain_width     0.3
set trunk_pitch     0.8
set trunk_width     0.4

set array_left   -3.0
set array_right  [expr {($grid - 1) * $pitch_x + 3.0}]
set array_top    2.8
set array_bottom [expr {-($grid - 1) * $pitch_y - 2.0}]

set vdda_left_x  {-8.0 -6.0}
set vbp_x        {-5.0 -4.0}
set vdda_right_x [list [expr {$array_right + 1.0}] [expr {$array_right + 3.0}]]
set trunk_x0     [expr {$array_right + 4.0}]

# ------------------------------------------------------------------------------
# Segment slots
# ------------------------------------------------------------------------------
# Slot (p, j) holds rows p and 15 - p and columns j, j + 4, 11 - j and 15 - j
# of the active 16 x 16 grid, so its centroid is the centre of the array and
# its linear gradient error is zero. Slot (7, 3) next to the centre holds the
# binary cells and the spare.

proc slot_units {p j} {
    set units {}
    foreach row [list $p [expr {15 - $p}]] {
        foreach column [list $j [expr {$j + 4}] [expr {11 - $j}] [expr {15 - $j}]] {
            lappend units [list $row $column]
        }
    }
    return $units
}

proc radius_squared {row column} {
    expr {($column - 7.5) ** 2 + ($row - 7.5) ** 2}
}

set slots {}
foreach p {0 1 2 3 4 5 6 7} {
    foreach j {0 1 2 3} {
        if {$p != 7 || $j != 3} { lappend slots [list $p $j] }
    }
}

set total 0.0
foreach slot $slots {
    set weight($slot) 0.0
    foreach unit [slot_units {*}$slot] {
        set weight($slot) [expr {$weight($slot) + [radius_squared {*}$unit]}]
    }
    set total [expr {$total + $weight($slot)}]
}
set mean_weight [expr {$total / [llength $slots]}]

# ------------------------------------------------------------------------------
# Switching order
# ------------------------------------------------------------------------------
# Greedy pick on the running quadratic error, then pairwise swaps that lower
# the worst running error. Both steps are deterministic.

proc order_cost {order} {
    global weight mean_weight
    set running 0.0
    set worst 0.0
    set squares 0.0
    foreach slot $order {
        set running [expr {$running + $weight($slot) - $mean_weight}]
        set worst [expr {max($worst, abs($running))}]
        set squares [expr {$squares + $running * $running}]
    }
    return [expr {$worst * 1e6 + $squares}]
}

set order {}
set remaining $slots
set running 0.0
while {[llength $remaining] > 0} {
    set best {}
    set best_error 1e30
    foreach slot $remaining {
        set error [expr {abs($running + $weight($slot) - $mean_weight)}]
        if {$error < $best_error - 1e-9} {
            set best_error $error
            set best $slot
        }
    }
    lappend order $best
    set running [expr {$running + $weight($best) - $mean_weight}]
    set remaining [lsearch -all -inline -not -exact $remaining $best]
}

set cost [order_cost $order]
set improved 1
while {$improved} {
    set improved 0
    set count [llength $order]
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set trial [lreplace $order $a $a [lindex $order $b]]
            set trial [lreplace $trial $b $b [lindex $order $a]]
            set trial_cost [order_cost $trial]
            if {$trial_cost < $cost} {
                set cost $trial_cost
                set order $trial
                set improved 1
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Unit map
# ------------------------------------------------------------------------------
# The arrays line, track and name are keyed by "row column" of the active grid.
# They hold the drain line, its track in the row's channel and the schematic's
# instance name without its x.

set lines {}
for {set k 1} {$k <= 31} {incr k} { lappend lines t$k }
lappend lines b2 b1 b0

for {set k 1} {$k <= 31} {incr k} {
    lassign [lindex $order [expr {$k - 1}]] p j
    set index 0
    foreach unit [slot_units $p $j] {
        set line($unit) t$k
        set track($unit) $j
        set name($unit) u_t${k}_[incr index]
    }
}

set binary_cells {
    {7 3}  b2 3 u_b2_1
    {7 12} b2 3 u_b2_2
    {8 3}  b2 3 u_b2_3
    {8 12} b2 3 u_b2_4
    {7 7}  b1 4 u_b1_1
    {8 8}  b1 4 u_b1_2
    {7 8}  b0 5 u_b0_1
    {8 7}  vdda {} u_spare
}
foreach {unit bit channel_track instance} $binary_cells {
    set line($unit) $bit
    set track($unit) $channel_track
    set name($unit) $instance
}

# ------------------------------------------------------------------------------
# Gradient check
# ------------------------------------------------------------------------------
# Endpoint INL over all 256 codes for three error surfaces of the unit
# current: 1 % across the active width in x, the same in y, and a bowl 1 %
# higher at the corner units than at the centre.

proc gradient_inl {surface} {
    global line
    foreach name [array names line] {
        lassign $name row column
        set x [expr {$column - 7.5}]
        set y [expr {7.5 - $row}]
        set current [expr {1.0 + [apply [list {x y} $surface] $x $y]}]
        set key $line($name)
        if {![info exists sum($key)]} { set sum($key) 0.0 }
        set sum($key) [expr {$sum($key) + $current}]
    }
    set levels {}
    for {set code 0} {$code < 256} {incr code} {
        set level 0.0
        for {set k 1} {$k <= $code / 8} {incr k} {
            set level [expr {$level + $sum(t$k)}]
        }
        foreach {bit weight} {b2 4 b1 2 b0 1} {
            if {$code % 8 & $weight} { set level [expr {$level + $sum($bit)}] }
        }
        lappend levels $level
    }
    set full [lindex $levels end]
    set worst 0.0
    set code 0
    foreach level $levels {
        set error [expr {abs($level - $code * $full / 255.0) / ($full / 255.0)}]
        set worst [expr {max($worst, $error)}]
        incr code
    }
    return $worst
}

puts "segment order (t1 first): row pair, column slot, radius^2 sum"
for {set k 1} {$k <= 31} {incr k} {
    set slot [lindex $order [expr {$k - 1}]]
    puts [format "  t%-3d rows %2d,%2d  columns %s  %5.0f" $k [lindex $slot 0] \
        [expr {15 - [lindex $slot 0]}] [lindex $slot 1] $weight($slot)]
}
puts [format "inl_linear_x_lsb  = %.4f" [gradient_inl {expr {0.01 * $x / 15.0}}]]
puts [format "inl_linear_y_lsb  = %.4f" [gradient_inl {expr {0.01 * $y / 15.0}}]]
puts [format "inl_quadratic_lsb = %.4f" \
    [gradient_inl {expr {0.01 * ($x * $x + $y * $y) / 112.5}}]]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {text layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Unit device
# ------------------------------------------------------------------------------
# No vias inside the device, so Metal2 above it stays free for the tracks. The
# poly contact is 40 % of the gate length to leave room for the drain strap.

set device [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w 2.2 l 4.2 nf 1 m 1 guard 0 topc 0 botc 1 polycov 40 \
    viasrc 0 viadrn 0 viagate 0]

load unit_array
units microns

proc unit_xy {gi gj} {
    global pitch_x pitch_y
    list [expr {$gi * $pitch_x}] [expr {-$gj * $pitch_y}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

for {set gj 0} {$gj < $grid} {incr gj} {
    for {set gi 0} {$gi < $grid} {incr gi} {
        lassign [unit_xy $gi $gj] x y
        set unit [list [expr {$gj - 1}] [expr {$gi - 1}]]
        if {[info exists name($unit)]} {
            set instance $name($unit)
        } else {
            set instance dummy_${gj}_${gi}
            set line($unit) vdda
        }
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $device child 0 0
        identify $instance

        # source to the tap strip, gate contact pad
        rect m1 [expr {$x + 2.14}] [expr {$y - 0.9}] [expr {$x + 2.44}] [expr {$y + 2.0}]
        rect m1 [expr {$x - 0.86}] [expr {$y - 1.33}] [expr {$x + 0.86}] [expr {$y - 1.12}]

        if {$line($unit) eq "vdda"} {
            # dummy: drain and gate strapped to the source
            rect m1 [expr {$x - 2.44}] [expr {$y - 1.33}] [expr {$x - 2.14}] [expr {$y + 2.0}]
            rect m1 [expr {$x + 2.14}] [expr {$y - 1.33}] [expr {$x + 2.44}] [expr {$y - 0.9}]
            rect m1 [expr {$x - 2.44}] [expr {$y - 1.33}] [expr {$x + 2.44}] [expr {$y - 1.12}]
            continue
        }

        # gate to vbp
        rect m1 [expr {$x - 0.15}] [expr {$y + $vbp_track - 0.15}] [expr {$x + 0.15}] [expr {$y - 1.2}]
        via via1 $x [expr {$y + $vbp_track}]

        # drain to its line
        set track_y [expr {$y + $drain_track_0 + $track($unit) * $drain_pitch}]
        rect m1 [expr {$x - 2.44}] [expr {$track_y - 0.15}] [expr {$x - 2.14}] [expr {$y - 0.9}]
        via via1 [expr {$x - 2.29}] $track_y
    }
}

# ------------------------------------------------------------------------------
# N-well and taps
# ------------------------------------------------------------------------------

rect nwell $array_left [expr {-($grid - 1) * $pitch_y - 1.6}] $array_right $array_top

for {set gj 0} {$gj < $grid} {incr gj} {
    set y [expr {-$gj * $pitch_y}]
    set tap_y [expr {$y + ($tap_bottom + $tap_top) / 2.0}]
    rect nsd [expr {$array_left + 0.3}] [expr {$y + $tap_bottom}] \
        [expr {$array_right - 0.3}] [expr {$y + $tap_top}]
    rect nsc [expr {$array_left + 0.4}] [expr {$tap_y - 0.1}] \
        [expr {$array_right - 0.4}] [expr {$tap_y + 0.1}]
    rect m1 [expr {[lindex $vdda_left_x 0] + 0.2}] [expr {$tap_y - 0.25}] \
        [expr {[lindex $vdda_right_x 1] - 0.2}] [expr {$tap_y + 0.25}]

    # tap strip to both vdda trunks
    foreach edge [list [lindex $vdda_left_x 0] [lindex $vdda_right_x 0]] {
        rect m2 [expr {$edge + 0.2}] [expr {$tap_y - 0.25}] [expr {$edge + 1.8}] [expr {$tap_y + 0.25}]
        via via1 [expr {$edge + 0.5}] $tap_y
        via via2 [expr {$edge + 1.5}] $tap_y
    }
}

# ------------------------------------------------------------------------------
# Gate tracks
# ------------------------------------------------------------------------------

set vbp_centre [expr {([lindex $vbp_x 0] + [lindex $vbp_x 1]) / 2.0}]
for {set gj 1} {$gj < $grid - 1} {incr gj} {
    set track_y [expr {-$gj * $pitch_y + $vbp_track}]
    rect m2 [expr {[lindex $vbp_x 0] + 0.2}] [expr {$track_y - 0.2}] \
        [expr {($grid - 2) * $pitch_x + 0.3}] [expr {$track_y + 0.2}]
    via via2 $vbp_centre $track_y
}

# ------------------------------------------------------------------------------
# Drain tracks and trunks
# ------------------------------------------------------------------------------
# One Metal2 track for each line and row, from its leftmost unit to the line's
# Metal3 trunk. Trunks run down to the bottom edge, where the lines are taken.

set trunk_index 0
foreach drain $lines {
    set trunk_x [expr {$trunk_x0 + $trunk_index * $trunk_pitch}]
    set tracks [dict create]
    foreach unit [array names line] {
        if {$line($unit) ne $drain} { continue }
        lassign $unit row column
        set gj [expr {$row + 1}]
        set start [expr {($column + 1) * $pitch_x - 2.44}]
        if {![dict exists $tracks $gj] || $start < [lindex [dict get $tracks $gj] 0]} {
            dict set tracks $gj [list $start $track($unit)]
        }
    }

    set highest $array_bottom
    dict for {gj entry} $tracks {
        lassign $entry start channel_track
        set track_y [expr {-$gj * $pitch_y + $drain_track_0 + $channel_track * $drain_pitch}]
        rect m2 $start [expr {$track_y - $drain_width / 2.0}] \
            [expr {$trunk_x + 0.25}] [expr {$track_y + $drain_width / 2.0}]
        via via2 $trunk_x $track_y
        set highest [expr {max($highest, $track_y + 0.25)}]
    }

    rect m3 [expr {$trunk_x - $trunk_width / 2.0}] $array_bottom \
        [expr {$trunk_x + $trunk_width / 2.0}] $highest
    incr trunk_index
}

# ------------------------------------------------------------------------------
# Supply and bias trunks
# ------------------------------------------------------------------------------

rect m3 [lindex $vdda_left_x 0] $array_bottom [lindex $vdda_left_x 1] $array_top
rect m3 [lindex $vdda_right_x 0] $array_bottom [lindex $vdda_right_x 1] $array_top
rect m3 [lindex $vbp_x 0] $array_bottom [lindex $vbp_x 1] $array_top

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Port order of the schematic: vdda vbp t1 .. t31 b2 b1 b0.

set port_bottom $array_bottom
set port_top [expr {$array_bottom + 0.4}]
port_label vdda m3 [lindex $vdda_left_x 0] $port_bottom [lindex $vdda_left_x 1] $port_top 1
port_label vbp m3 [lindex $vbp_x 0] $port_bottom [lindex $vbp_x 1] $port_top 2
set trunk_index 0
foreach drain $lines {
    set trunk_x [expr {$trunk_x0 + $trunk_index * $trunk_pitch}]
    port_label $drain m3 [expr {$trunk_x - $trunk_width / 2.0}] $port_bottom \
        [expr {$trunk_x + $trunk_width / 2.0}] $port_top [expr {$trunk_index + 3}]
    incr trunk_index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [box values] llx lly urx ury
puts [format "unit_array: %.2f x %.2f um" [expr {$urx - $llx}] [expr {$ury - $lly}]]
gds write $out_dir/unit_array.gds
quit -noprompt
