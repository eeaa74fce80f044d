# ==============================================================================
# ref_mirror.tcl        reference mirror in Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ref_mirror.tcl

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Grid and tracks (um)
# ------------------------------------------------------------------------------
# Grid position (gi, gj) holds a unit centred at (gi * pitch_x, -gj * pitch_y).
# Rows 0 and 9 and columns 0 and 17 are dummies. The pitch and the channel are
# those of the unit array, so a unit here sees the same surroundings as the
# units that it sets. Each row has its n-well tap above the units and its
# channel of Metal2 tracks below them.

set columns   18
set rows      10
set pitch_x   5.5
set pitch_y   8.7

set tap_bottom      1.85
set tap_top         2.45
set vbp_track       -1.85
set drain_track_0   -2.5
set drain_pitch     -0.65
set drain_width     0.3

set array_left   -3.0
set array_right  [expr {($columns - 1) * $pitch_x + 3.0}]
set array_top    2.8
set array_bottom [expr {-($rows - 1) * $pitch_y - 1.495}]
set centre_x     [expr {($columns - 1) * $pitch_x / 2.0}]

# Metal3 verticals: x range of the supply and bias trunks, centre of the others
set vdda_left_x  {-8.0 -6.0}
set vbp_x        {-5.0 -4.0}
set vdda_right_x [list [expr {$array_right + 1.0}] [expr {$array_right + 3.0}]]

set vertical_width 0.4
array set vertical_x {
    ca_on   -9.0
    vbc     -9.8
    vss     -10.6
}
set index 0
foreach net {ca_mid ca_low sw_mid sw_low} {
    set vertical_x($net) [expr {$array_right + 4.0 + $index * 0.8}]
    incr index
}
set vertical_x(vbp)  [expr {([lindex $vbp_x 0] + [lindex $vbp_x 1]) / 2.0}]

# ------------------------------------------------------------------------------
# Group map
# ------------------------------------------------------------------------------
# The low group takes every position with row + column even. The others
# alternate along each row, in a phase that flips between the upper and lower
# halves. The map is point-symmetric about the centre, so each group's
# centroid is the centre, and the always-on and middle groups have equal sums
# of squared distance from it.

set lines {ca_on ca_mid ca_low}
array set track {ca_on 0 ca_mid 1 ca_low 2}

proc group_of {row column} {
    if {($row + $column) % 2 == 0} { return ca_low }
    set phase [expr {$row < 4 ? 0 : 1}]
    if {($column / 2 + $phase) % 2 == 0} { return ca_on }
    return ca_mid
}

# The arrays line and name are keyed by "row column" of the active grid. Names
# follow the schematic's groups of eight (on4_u8 is unit xu8 of xon4).
array set prefix {ca_on on ca_mid mid ca_low low}
array set count  {ca_on 0 ca_mid 0 ca_low 0}
for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 16} {incr column} {
        set group [group_of $row $column]
        set number $count($group)
        incr count($group)
        set unit [list $row $column]
        set line($unit) $group
        set name($unit) $prefix($group)[expr {$number / 8 + 1}]_u[expr {$number % 8 + 1}]
    }
}

# ------------------------------------------------------------------------------
# Centroid check
# ------------------------------------------------------------------------------
# Offset of each group's centroid from the centre, and the error of the two
# range ratios for three error surfaces of the unit current: 1 % across the
# active width in x, the same in y, and a bowl 1 % higher at the corner units
# than at the centre.

proc group_sums {surface} {
    global line
    foreach group {ca_on ca_mid ca_low} {
        set sum($group) 0.0
    }
    foreach unit [array names line] {
        lassign $unit row column
        set x [expr {$column - 7.5}]
        set y [expr {3.5 - $row}]
        set current [expr {1.0 + [apply [list {x y} $surface] $x $y]}]
        set sum($line($unit)) [expr {$sum($line($unit)) + $current}]
    }
    return [array get sum]
}

# zero without its sign
proc shown {value} {
    expr {abs($value) < 5e-5 ? 0.0 : $value}
}

proc ratio_errors {surface} {
    array set sum [group_sums $surface]
    set high $sum(ca_on)
    set mid  [expr {$high + $sum(ca_mid)}]
    set low  [expr {$mid + $sum(ca_low)}]
    list [shown [expr {100.0 * ($mid / $high / 2.0 - 1.0)}]] [shown [expr {100.0 * ($low / $mid / 2.0 - 1.0)}]]
}

foreach group $lines {
    set sum_x 0.0
    set sum_y 0.0
    set units 0
    foreach unit [array names line] {
        if {$line($unit) ne $group} { continue }
        lassign $unit row column
        set sum_x [expr {$sum_x + ($column - 7.5) * $pitch_x}]
        set sum_y [expr {$sum_y + (3.5 - $row) * $pitch_y}]
        incr units
    }
    puts [format "centroid_%-6s = %3d units, offset %.3f %.3f um" $group $units \
        [shown [expr {$sum_x / $units}]] [shown [expr {$sum_y / $units}]]]
}
foreach {label surface} {
    linear_x  {expr {0.01 * $x / 15.0}}
    linear_y  {expr {0.01 * $y / 7.0}}
    quadratic {expr {0.01 * ($x * $x + $y * $y) / 68.5}}
} {
    lassign [ratio_errors $surface] high_mid mid_low
    puts [format "ratio_error_%-9s = high/mid %.4f %%, mid/low %.4f %%" $label $high_mid $mid_low]
}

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

# A Metal2 run at y from a via at x to a Metal3 vertical, and its via there.
# Each vertical is drawn at the end over the heights recorded for it.
proc to_vertical {net x y width} {
    global vertical_x reached
    set end $vertical_x($net)
    set left [expr {min($x - 0.15, $end - 0.25)}]
    set right [expr {max($x + 0.15, $end + 0.25)}]
    rect m2 $left [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]
    via via2 $end $y
    lappend reached($net) $y
}

proc tap_strip {tap_y} {
    global array_left array_right vdda_left_x vdda_right_x
    rect nsd [expr {$array_left + 0.3}] [expr {$tap_y - 0.3}] \
        [expr {$array_right - 0.3}] [expr {$tap_y + 0.3}]
    rect nsc [expr {$array_left + 0.4}] [expr {$tap_y - 0.1}] \
        [expr {$array_right - 0.4}] [expr {$tap_y + 0.1}]
    rect m1 [expr {[lindex $vdda_left_x 0] + 0.2}] [expr {$tap_y - 0.25}] \
        [expr {[lindex $vdda_right_x 1] - 0.2}] [expr {$tap_y + 0.25}]
    foreach edge [list [lindex $vdda_left_x 0] [lindex $vdda_right_x 0]] {
        rect m2 [expr {$edge + 0.2}] [expr {$tap_y - 0.25}] [expr {$edge + 1.8}] [expr {$tap_y + 0.25}]
        via via1 [expr {$edge + 0.5}] $tap_y
        via via2 [expr {$edge + 1.5}] $tap_y
    }
}

# ------------------------------------------------------------------------------
# Unit device
# ------------------------------------------------------------------------------
# As in the unit array: no vias inside the device, and a poly contact of 40 %
# of the gate length to leave room for the drain strap.

set unit_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos \
    w 2.2 l 4.2 nf 1 m 1 guard 0 topc 0 botc 1 polycov 40 \
    viasrc 0 viadrn 0 viagate 0]

load ref_mirror
units microns

# ------------------------------------------------------------------------------
# Unit placement
# ------------------------------------------------------------------------------

for {set gj 0} {$gj < $rows} {incr gj} {
    for {set gi 0} {$gi < $columns} {incr gi} {
        set x [expr {$gi * $pitch_x}]
        set y [expr {-$gj * $pitch_y}]
        set unit [list [expr {$gj - 1}] [expr {$gi - 1}]]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $unit_cell child 0 0
        if {[info exists name($unit)]} {
            identify $name($unit)
        } else {
            identify dummy_${gj}_${gi}
        }

        # source to the tap strip, gate contact pad
        rect m1 [expr {$x + 2.14}] [expr {$y - 0.9}] [expr {$x + 2.44}] [expr {$y + 2.0}]
        rect m1 [expr {$x - 0.86}] [expr {$y - 1.33}] [expr {$x + 0.86}] [expr {$y - 1.12}]

        if {![info exists line($unit)]} {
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
        set track_y [expr {$y + $drain_track_0 + $track($line($unit)) * $drain_pitch}]
        rect m1 [expr {$x - 2.44}] [expr {$track_y - 0.15}] [expr {$x - 2.14}] [expr {$y - 0.9}]
        via via1 [expr {$x - 2.29}] $track_y
    }
}

# ------------------------------------------------------------------------------
# Array taps, gate tracks and drain tracks
# ------------------------------------------------------------------------------
# The always-on line is taken out on the left, the other two on the right,
# where their cascodes sit.

for {set gj 0} {$gj < $rows} {incr gj} {
    tap_strip [expr {-$gj * $pitch_y + ($tap_bottom + $tap_top) / 2.0}]
}

for {set gj 1} {$gj < $rows - 1} {incr gj} {
    set track_y [expr {-$gj * $pitch_y + $vbp_track}]
    rect m2 [expr {[lindex $vbp_x 0] + 0.2}] [expr {$track_y - 0.2}] \
        [expr {($columns - 2) * $pitch_x + 0.3}] [expr {$track_y + 0.2}]
    via via2 $vertical_x(vbp) $track_y

    foreach drain $lines {
        set drain_x {}
        foreach unit [array names line] {
            if {$line($unit) eq $drain && [lindex $unit 0] == $gj - 1} {
                lappend drain_x [expr {([lindex $unit 1] + 1) * $pitch_x - 2.29}]
            }
        }
        if {[llength $drain_x] == 0} { continue }
        set track_y [expr {-$gj * $pitch_y + $drain_track_0 + $track($drain) * $drain_pitch}]
        if {$drain eq "ca_on"} {
            set x [tcl::mathfunc::max {*}$drain_x]
        } else {
            set x [tcl::mathfunc::min {*}$drain_x]
        }
        to_vertical $drain $x $track_y $drain_width
    }
}

# ------------------------------------------------------------------------------
# Cascodes and range switches
# ------------------------------------------------------------------------------
# Each group's cascode and switch is one device of the kit's generator with
# few wide fingers, because Magic extracts every finger as a device of its
# own and every bench of the core simulates the extraction. The six devices
# stand in one row on one origin line, each switch beside its cascode. Their
# diffusion contacts run the full finger width, so every net is a Metal2
# strap across its devices on a track of its own, with vias to either the odd
# or the even diffusions. The even ones, the two outer among them, carry the
# node between cascode and switch, and that strap joins the pair directly.
# The odd ones carry ca_* on a cascode and vbp on a switch.
#
# Shape of the generator's device, from its origin (um): finger pitch, bottom
# and top of the diffusion contacts, centre of the gate bar, top of pSD.

array set shape {
    cascode    {1.38 -10.425 10.235 10.525 10.605}
    switch     {1.38  -4.025  3.835  4.125  4.205}
    switch_min {0.51  -4.025  3.835  4.125  4.205}
}

proc finger_cell {w l fingers} {
    magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf $fingers m 1 \
        guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0
}

set cascode_4 [finger_cell 20.8 1 4]
set cascode_8 [finger_cell 20.8 1 8]
set switch_on [finger_cell 8 0.13 4]
set switch_4  [finger_cell 8 1 4]
set switch_8  [finger_cell 8 1 8]

# Metal2 tracks from the origin line (um). The ca_on and ca_mid straps share
# a track, because they leave on opposite sides.
array set strap_y {
    vbc      10.525
    ca_on     7.0
    ca_mid    7.0
    vss       4.125
    sw_mid    4.125
    sw_low    2.0
    cd        0.0
    vbp      -2.5
    ca_low   -7.0
}
set strap_width 0.6
set device_gap  2.5

# Row, left to right: name, cell, shape, fingers, and the net of its odd
# diffusions
set devices [list \
    sw_on   $switch_on switch_min 4 vbp    \
    cas_on  $cascode_4 cascode    4 ca_on  \
    cas_mid $cascode_4 cascode    4 ca_mid \
    sw_mid  $switch_4  switch     4 vbp    \
    cas_low $cascode_8 cascode    8 ca_low \
    sw_low  $switch_8  switch     8 vbp]

set row_width [expr {-$device_gap}]
foreach {device cell kind fingers odd} $devices {
    set row_width [expr {$row_width + $fingers * [lindex $shape($kind) 0] + $device_gap}]
}

set cursor [expr {$array_bottom - 0.55}]
set tap_y [expr {$cursor - 0.3}]
tap_strip $tap_y
set y0 [expr {$tap_y - 0.85 - [lindex $shape(cascode) 4]}]

# Placement, and the x of each device's diffusion contacts
set x [expr {$centre_x - $row_width / 2.0}]
foreach {device cell kind fingers odd} $devices {
    set kind_of($device) $kind
    set pitch [lindex $shape($kind) 0]
    set xc [expr {$x + $fingers * $pitch / 2.0}]
    box values ${xc}um ${y0}um ${xc}um ${y0}um
    getcell $cell child 0 0
    identify $device
    set diffusion_x($device) {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend diffusion_x($device) [expr {$x + $k * $pitch}]
    }
    set x [expr {$x + $fingers * $pitch + $device_gap}]
}

# diffusion columns of one parity
proc diffusions {device parity} {
    global diffusion_x
    set picked {}
    for {set k $parity} {$k < [llength $diffusion_x($device)]} {incr k 2} {
        lappend picked [lindex $diffusion_x($device) $k]
    }
    return $picked
}

# A track outside a device's contacts stops the script here, sooner and more
# plainly than LVS would.
proc strap_vias {device parity net} {
    global y0 strap_y shape kind_of
    lassign $shape($kind_of($device)) pitch bottom top
    if {$strap_y($net) < $bottom + 0.3 || $strap_y($net) > $top - 0.3} {
        error "$net track outside the contacts of $device"
    }
    foreach x [diffusions $device $parity] {
        via via1 $x [expr {$y0 + $strap_y($net)}]
    }
}

# x of the via farthest from the net's vertical
proc far_end {net xs} {
    global vertical_x
    set xs [lsort -real $xs]
    expr {$vertical_x($net) < [lindex $xs 0] ? [lindex $xs end] : [lindex $xs 0]}
}

# odd diffusions: ca_* straps and the shared vbp strap
set switch_drains {}
foreach {device cell kind fingers odd} $devices {
    strap_vias $device 1 $odd
    if {$odd eq "vbp"} {
        lappend switch_drains {*}[diffusions $device 1]
        continue
    }
    to_vertical $odd [far_end $odd [diffusions $device 1]] [expr {$y0 + $strap_y($odd)}] $strap_width
}
to_vertical vbp [far_end vbp $switch_drains] [expr {$y0 + $strap_y(vbp)}] $strap_width

# even diffusions: one strap for each cascode and switch pair
foreach {cascode switch} {cas_on sw_on cas_mid sw_mid cas_low sw_low} {
    set y [expr {$y0 + $strap_y(cd)}]
    strap_vias $cascode 0 cd
    strap_vias $switch 0 cd
    set ends [concat $diffusion_x($cascode) $diffusion_x($switch)]
    rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] [expr {$y - $strap_width / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.15}] [expr {$y + $strap_width / 2.0}]
}

# A gate bar in Metal1 from x_end to a via at x_exit, jogging from the bar
# to the net's track where the two differ
proc gate_exit {net x_end x_exit bar_y} {
    global y0 strap_y
    set run_y [expr {$y0 + $strap_y($net)}]
    rect m1 [expr {min($x_end, $x_exit)}] [expr {$bar_y - 0.08}] \
        [expr {max($x_end, $x_exit)}] [expr {$bar_y + 0.08}]
    rect m1 [expr {$x_exit - 0.2}] [expr {min($bar_y, $run_y) - 0.2}] \
        [expr {$x_exit + 0.2}] [expr {max($bar_y, $run_y) + 0.2}]
    via via1 $x_exit $run_y
    to_vertical $net $x_exit $run_y 0.3
}

# gates: one vbc bar over the three cascodes, each switch on its own
set bar_y [expr {$y0 + [lindex $shape(cascode) 3]}]
gate_exit vbc [lindex $diffusion_x(cas_low) end] [expr {[lindex $diffusion_x(cas_on) 0] - 0.9}] $bar_y

set bar_y [expr {$y0 + [lindex $shape(switch) 3]}]
gate_exit vss [lindex $diffusion_x(sw_on) end] [expr {[lindex $diffusion_x(sw_on) 0] - 0.9}] $bar_y
foreach device {sw_mid sw_low} {
    gate_exit $device [lindex $diffusion_x($device) 0] [expr {[lindex $diffusion_x($device) end] + 0.9}] $bar_y
}

set cursor [expr {$y0 - [lindex $shape(cascode) 4] - 0.55}]

# ------------------------------------------------------------------------------
# Range buffers
# ------------------------------------------------------------------------------
# Four inverters in a row, PMOS in the well above, NMOS below. Each gate joins
# its input through a Metal1 jog to the right, each drain (the generator's
# left contact) its output through Metal2. The first stage's output reaches
# the second stage's input in Metal3, and the second stage's output rises to
# a Metal2 track above the buffers.

set output_y(sw_mid) [expr {$cursor - 0.3}]
set output_y(sw_low) [expr {$cursor - 1.0}]
set buffer_tap_y [expr {$cursor - 1.8}]
tap_strip $buffer_tap_y
set pmos_y [expr {$buffer_tap_y - 0.85 - 0.905}]
set nmos_y [expr {$pmos_y - 3.0}]
set input_y [expr {$nmos_y + 1.0}]
set link_y  [expr {$nmos_y + 1.8}]
set rail_y  [expr {$nmos_y - 1.2}]
set bottom_y [expr {$rail_y - 0.8}]

proc buffer_cell {type w l top bottom} {
    magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 guard 0 \
        topc $top botc $bottom viasrc 0 viadrn 100 viagate 0
}

set weak_pmos   [buffer_cell pmos 0.3 0.5 0 1]
set strong_pmos [buffer_cell pmos 1 0.13 0 1]
set pull_down   [buffer_cell nmos 0.5 0.13 1 0]

# PMOS shape from its origin: gate pad top, drain Metal2 left and right edge,
# top of the drain via's Metal2, source contact x range and top
array set pmos_shape {
    weak   {-0.195 -0.54 -0.34 0.24 0.31 0.57 0.175}
    strong {-0.545 -0.355 -0.155 0.565 0.125 0.385 0.525}
}

set buffer_x0 [expr {$array_right - 14.5}]
set stage 0
foreach {chain input output} {mid mid_n sw_mid low low_n sw_low} {
    foreach {pmos strength} [list $weak_pmos weak $strong_pmos strong] {
        set xc [expr {$buffer_x0 + $stage * 3.0}]
        lassign $pmos_shape($strength) pad_top drain_left drain_right drain_top \
            source_left source_right source_top
        box values ${xc}um ${pmos_y}um ${xc}um ${pmos_y}um
        getcell $pmos child 0 0
        identify ${chain}_${strength}_p
        box values ${xc}um ${nmos_y}um ${xc}um ${nmos_y}um
        getcell $pull_down child 0 0
        identify ${chain}_${strength}_n

        # sources to the tap strip and the vss rail
        rect m1 [expr {$xc + $source_left}] [expr {$pmos_y + $source_top - 0.1}] \
            [expr {$xc + $source_right}] [expr {$buffer_tap_y - 0.25}]
        rect m1 [expr {$xc + 0.125}] [expr {$rail_y + 0.25}] [expr {$xc + 0.385}] [expr {$nmos_y - 0.175}]

        # gate, and its input pad
        rect m1 [expr {$xc - 0.13}] [expr {$nmos_y + 0.355}] [expr {$xc + 0.13}] [expr {$pmos_y + $pad_top}]
        rect m1 [expr {$xc - 0.13}] [expr {$input_y - 0.2}] [expr {$xc + 0.95}] [expr {$input_y + 0.2}]
        via via1 [expr {$xc + 0.75}] $input_y
        rect m2 [expr {$xc + 0.55}] [expr {$input_y - 0.2}] [expr {$xc + 0.95}] [expr {$input_y + 0.2}]
        via via2 [expr {$xc + 0.75}] $input_y

        # drains
        set left [expr {$xc + min($drain_left, -0.405)}]
        set right [expr {$xc + max($drain_right, -0.105)}]
        if {$strength eq "weak"} {
            # The generator's Metal1 under this drain via is short of the minimum area.
            rect m1 [expr {$xc - 0.59}] [expr {$pmos_y - 0.01}] [expr {$xc - 0.29}] [expr {$pmos_y + 0.35}]
            rect m2 $left [expr {$nmos_y - 0.315}] $right [expr {$pmos_y + $drain_top}]
            set link_x [expr {($left + $right) / 2.0}]
            via via2 $link_x $link_y
            set input_x [expr {$xc + 0.75}]
            rect m3 [expr {$input_x - 0.2}] $bottom_y [expr {$input_x + 0.2}] [expr {$input_y + 0.2}]
            set span($input) [list [expr {$input_x - 0.2}] [expr {$input_x + 0.2}]]
        } else {
            rect m2 $left [expr {$nmos_y - 0.315}] $right [expr {$output_y($output) + 0.15}]
            to_vertical $output $left $output_y($output) 0.3
            rect m3 [expr {$link_x - 0.15}] [expr {$link_y - 0.15}] [expr {$xc + 0.9}] [expr {$link_y + 0.15}]
            rect m3 [expr {$xc + 0.6}] [expr {$input_y - 0.15}] [expr {$xc + 0.9}] [expr {$link_y + 0.15}]
        }
        incr stage
    }
}

# p-substrate tap and the vss rail
rect psd [expr {$buffer_x0 - 1.5}] [expr {$rail_y - 0.3}] [expr {$buffer_x0 + 10.5}] [expr {$rail_y + 0.3}]
rect psc [expr {$buffer_x0 - 1.4}] [expr {$rail_y - 0.1}] [expr {$buffer_x0 + 10.4}] [expr {$rail_y + 0.1}]
rect m1 [expr {$vertical_x(vss) - 0.3}] [expr {$rail_y - 0.25}] [expr {$buffer_x0 + 10.5}] [expr {$rail_y + 0.25}]
rect m2 [expr {$vertical_x(vss) - 0.3}] [expr {$rail_y - 0.25}] [expr {$vertical_x(vss) + 0.9}] [expr {$rail_y + 0.25}]
via via1 [expr {$vertical_x(vss) + 0.6}] $rail_y
via via2 $vertical_x(vss) $rail_y
lappend reached(vss) $rail_y

# ------------------------------------------------------------------------------
# N-well
# ------------------------------------------------------------------------------

rect nwell $array_left [expr {$pmos_y - 0.715}] $array_right $array_top

# ------------------------------------------------------------------------------
# Metal3 verticals
# ------------------------------------------------------------------------------
# Port nets run on to the bottom edge, where they are labelled.

foreach net {vbc vss sw_mid sw_low} {
    lappend reached($net) $bottom_y
    set span($net) [list [expr {$vertical_x($net) - 0.2}] [expr {$vertical_x($net) + 0.2}]]
}
foreach net [array names reached] {
    if {$net eq "vbp"} { continue }
    set heights $reached($net)
    set x $vertical_x($net)
    rect m3 [expr {$x - $vertical_width / 2.0}] [expr {[tcl::mathfunc::min {*}$heights] - 0.25}] \
        [expr {$x + $vertical_width / 2.0}] [expr {[tcl::mathfunc::max {*}$heights] + 0.25}]
}
rect m3 [lindex $vdda_left_x 0] $bottom_y [lindex $vdda_left_x 1] $array_top
rect m3 [lindex $vdda_right_x 0] [expr {$buffer_tap_y - 0.25}] [lindex $vdda_right_x 1] $array_top
rect m3 [lindex $vbp_x 0] $bottom_y [lindex $vbp_x 1] $array_top

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Port order of the schematic: vdda vss vbp vbc mid_n low_n sw_mid sw_low.

set span(vdda) $vdda_left_x
set span(vbp)  $vbp_x
set index 1
foreach net {vdda vss vbp vbc mid_n low_n sw_mid sw_low} {
    port_label $net m3 [lindex $span($net) 0] $bottom_y [lindex $span($net) 1] [expr {$bottom_y + 0.4}] $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [box values] llx lly urx ury
puts [format "ref_mirror: %.2f x %.2f um" [expr {$urx - $llx}] [expr {$ury - $lly}]]
gds write $out_dir/ref_mirror.gds
quit -noprompt
