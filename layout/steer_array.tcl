# ==============================================================================
# steer_array.tcl       cascodes and switch pairs of the current cells
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/steer_array.tcl

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
# One cell a drain trunk of the unit array, in trunk order, with the number of
# units that it carries.

set cells {}
for {set k 1} {$k <= 31} {incr k} {
    lappend cells t$k
    set units(t$k) 8
}
lappend cells b2 b1 b0
array set units {b2 4 b1 2 b0 1}

# bus of each switch's drain
foreach cell $cells {
    set drain_bus($cell,out)  out
    set drain_bus($cell,dump) dump
}

# ------------------------------------------------------------------------------
# Grid and tracks (um)
# ------------------------------------------------------------------------------
# Cell k has its common node on the vertical x = k * cell_pitch. The out
# switch stands left of that line and the dump switch right of it, mirrored,
# with their sources joined on it. The cascode above has its drain on the
# line and a source one finger pitch to the left, and a segment's cascode a
# second source as far to the right. Heights are measured down from the top
# edge, which faces the unit array.

set cell_pitch     3.3
set switch_x       0.51
set finger_pitch   1.38

set well_top      -0.3
set tap_top_y     -1.0
set vbc_top       -1.6
set vbc_bottom    -2.0
set cascode_top   -2.14
set out_y        -13.8
set dump_y       -14.8
set bus_width      0.5
set switch_top   -15.8
set tap_bottom_y -25.6
set well_bottom  -26.3
set bottom_edge  -27.1

array set bus_y [list out $out_y dump $dump_y]

set last_x     [expr {([llength $cells] - 1) * $cell_pitch}]
set row_left   -2.5
set row_right  [expr {$last_x + 2.0}]
set vdda_left  [list [expr {$row_left - 2.5}] [expr {$row_left - 0.5}]]
set vdda_right [list [expr {$row_right + 0.5}] [expr {$row_right + 2.5}]]
set well_left  [expr {$row_left - 3.0}]
set well_right [expr {$row_right + 3.0}]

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

# An n-well tap along the row, joined to both vdda verticals
proc tap_strip {tap_y} {
    global well_left well_right vdda_left vdda_right
    rect nsd [expr {$well_left + 0.4}] [expr {$tap_y - 0.3}] [expr {$well_right - 0.4}] [expr {$tap_y + 0.3}]
    rect nsc [expr {$well_left + 0.5}] [expr {$tap_y - 0.1}] [expr {$well_right - 0.5}] [expr {$tap_y + 0.1}]
    rect m1 [lindex $vdda_left 0] [expr {$tap_y - 0.25}] [lindex $vdda_right 1] [expr {$tap_y + 0.25}]
    foreach edge [list [lindex $vdda_left 0] [lindex $vdda_right 0]] {
        rect m2 [expr {$edge + 0.2}] [expr {$tap_y - 0.25}] [expr {$edge + 1.8}] [expr {$tap_y + 0.25}]
        via via1 [expr {$edge + 0.5}] $tap_y
        via via2 [expr {$edge + 1.5}] $tap_y
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One device for each cascode and switch, with the fewest fingers allowed,
# because Magic extracts every finger as a device and every bench of the core
# evaluates each one at every Newton iteration. A cascode finger is at most
# 10.4 um wide, because the kit's model gives a finger over about 12 um a
# larger Vsg. A segment's cascode therefore has two fingers and every other
# device one. No vias inside, so the script owns every strap.
#
# Shape of a generator device with fingers of width w (um): its diffusion
# spans w, offset 0.095 from the origin away from the gate contact. The
# diffusion contacts stop 0.07 inside the diffusion, and their columns are
# centred on the origin, one finger pitch apart. The gate contact (0.16 tall)
# sits 0.14 beyond the diffusion, above it on a cascode and below it on a
# switch, and on two fingers a Metal1 bar joins both.

proc device_cell {w l fingers top bottom} {
    magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf $fingers m 1 \
        guard 0 topc $top botc $bottom conn_gates 1 viasrc 0 viadrn 0 viagate 0
}

foreach n {8 4 2 1} {
    set fingers($n) [expr {$n > 4 ? 2 : 1}]
    set cascode_cell($n) [device_cell [expr {$n * 2.6 / $fingers($n)}] 1 $fingers($n) 1 0]
    set switch_cell($n)  [device_cell [expr {$n * 1.0}] 0.13 1 0 1]
}

load steer_array
units microns

# ------------------------------------------------------------------------------
# Cell row
# ------------------------------------------------------------------------------
# Cascodes hang from the vbc rail and switches from a common top line, so
# every strap to a rail or a bus starts at the same height in each cell.

set switch_bottom_min 0.0
set index 0
foreach cell $cells {
    set x [expr {$index * $cell_pitch}]
    set count $fingers($units($cell))
    set finger_width [expr {$units($cell) * 2.6 / $count}]
    set switch_width [expr {$units($cell) * 1.0}]

    # cascode, drain on the line, gate contact under the vbc rail
    set cascode_bottom [expr {$cascode_top - $finger_width}]
    set y0 [expr {$cascode_top - $finger_width / 2.0 + 0.095}]
    set xc [expr {$x + ($count - 2) * $finger_pitch / 2.0}]
    box values ${xc}um ${y0}um ${xc}um ${y0}um
    getcell $cascode_cell($units($cell)) child 0 0
    identify cas_$cell

    # sources joined in Metal2, and up to the src port in Metal3
    set source_x [expr {$x - $finger_pitch}]
    set via1_y [expr {$cascode_top - 0.32}]
    set via2_y [expr {$via1_y + 0.5}]
    via via1 $source_x $via1_y
    if {$count == 2} {
        set second_x [expr {$x + $finger_pitch}]
        via via1 $second_x $via1_y
        rect m2 [expr {$source_x - 0.15}] [expr {$via1_y - 0.15}] [expr {$second_x + 0.15}] [expr {$via1_y + 0.15}]
    }
    rect m2 [expr {$source_x - 0.15}] [expr {$via1_y - 0.15}] [expr {$source_x + 0.15}] [expr {$via2_y + 0.15}]
    via via2 $source_x $via2_y
    rect m3 [expr {$source_x - 0.2}] [expr {$via2_y - 0.15}] [expr {$source_x + 0.2}] 0
    set src_x($cell) $source_x

    # switches
    set switch_bottom [expr {$switch_top - $switch_width}]
    set switch_bottom_min [expr {min($switch_bottom_min, $switch_bottom)}]
    set y0 [expr {$switch_top - $switch_width / 2.0 - 0.095}]
    foreach {side offset} [list out [expr {-$switch_x}] dump $switch_x] {
        set xs [expr {$x + $offset}]
        box values ${xs}um ${y0}um ${xs}um ${y0}um
        getcell $switch_cell($units($cell)) child 0 0
        identify sw[string index $side 0]_$cell

        # drain strap from the outer contact across both buses
        set drain_x [expr {$xs + ($offset < 0 ? -0.255 : 0.255)}]
        rect m1 [expr {$drain_x - 0.13}] [expr {$switch_top - 0.1}] \
            [expr {$drain_x + 0.13}] [expr {$out_y + 0.35}]
        via via1 $drain_x $bus_y($drain_bus($cell,$side))

        # gate down to its port in Metal2
        set via_y [expr {$switch_bottom - 0.5}]
        rect m1 [expr {$xs - 0.2}] [expr {$switch_bottom - 0.75}] [expr {$xs + 0.2}] [expr {$switch_bottom - 0.14}]
        via via1 $xs $via_y
        rect m2 [expr {$xs - 0.15}] $bottom_edge [expr {$xs + 0.15}] [expr {$via_y + 0.15}]
        set gate_x($side,$cell) $xs
    }

    # common node: both inner contacts and the cascode's drain
    rect m1 [expr {$x - 0.385}] [expr {$switch_bottom + 0.07}] [expr {$x + 0.385}] [expr {$switch_top - 0.07}]
    rect m1 [expr {$x - 0.13}] [expr {$switch_top - 0.1}] [expr {$x + 0.13}] [expr {$cascode_bottom + 0.1}]

    incr index
}

# ------------------------------------------------------------------------------
# Rails and buses
# ------------------------------------------------------------------------------
# The two buses have one width and one length, and each crosses both drain
# straps of every pair, so a switch pair sees the same wiring on either side.

rect m1 $row_left $vbc_bottom $row_right $vbc_top
foreach y [list $out_y $dump_y] {
    rect m2 $row_left [expr {$y - $bus_width / 2.0}] $row_right [expr {$y + $bus_width / 2.0}]
}

# ------------------------------------------------------------------------------
# N-well, taps and vdda
# ------------------------------------------------------------------------------
# A tap on either side of the devices keeps every diffusion well within
# 20 um of one (LU.a).

if {$switch_bottom_min - 0.75 < $tap_bottom_y + 0.45} {
    error "lower tap overlaps the gate vias"
}
rect nwell $well_left $well_bottom $well_right $well_top
tap_strip $tap_top_y
tap_strip $tap_bottom_y
foreach vertical [list $vdda_left $vdda_right] {
    rect m3 [lindex $vertical 0] $bottom_edge [lindex $vertical 1] 0
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Port order of the schematic: vdda vbc out dump, src, go and gd of t1 .. t31,
# b2, b1, b0. The src ports face the unit array, the gates the drivers.

port_label vdda m3 [lindex $vdda_left 0] -0.4 [lindex $vdda_left 1] 0 1
port_label vbc m1 $row_left $vbc_bottom [expr {$row_left + 0.4}] $vbc_top 2
port_label out m2 $row_left [expr {$out_y - $bus_width / 2.0}] \
    [expr {$row_left + 0.4}] [expr {$out_y + $bus_width / 2.0}] 3
port_label dump m2 $row_left [expr {$dump_y - $bus_width / 2.0}] \
    [expr {$row_left + 0.4}] [expr {$dump_y + $bus_width / 2.0}] 4

set index 5
foreach cell $cells {
    port_label src_$cell m3 [expr {$src_x($cell) - 0.2}] -0.4 [expr {$src_x($cell) + 0.2}] 0 $index
    incr index
}
foreach side {out dump} prefix {go gd} {
    foreach cell $cells {
        set x $gate_x($side,$cell)
        port_label ${prefix}_$cell m2 [expr {$x - 0.15}] $bottom_edge [expr {$x + 0.15}] \
            [expr {$bottom_edge + 0.4}] $index
        incr index
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [box values] llx lly urx ury
puts [format "steer_array: %.2f x %.2f um" [expr {$urx - $llx}] [expr {$ury - $lly}]]
gds write $out_dir/steer_array.gds
quit -noprompt
