# ==============================================================================
# load.tcl              out and dump load resistors in Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/load.tcl

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Row and ring (um)
# ------------------------------------------------------------------------------
# Four equal resistors stand side by side, centred about x = 0: a dummy, the
# out resistor, the dump resistor and a dummy. The pitch leaves 0.5 um between
# the SalBlock of neighbours, because separate instances do not merge it as
# the generator does for its own stripes. A p-substrate tap ring around the
# row carries vss.

set names   {dummy_left rout rdump dummy_right}
set pitch   2.9
set count   [llength $names]

# Shape of the generator's device, from its origin: half widths of the poly,
# SalBlock, pSD and Metal1 bar, ends of the body, the poly and the pSD, and
# the bottom and top of the Metal1 bar at the top head.
set poly_half   1.0
set sal_half    1.2
set psd_half    1.18
set bar_half    0.98
set body_end    7.6
set poly_end    8.03
set psd_end     8.21
set bar_bottom  7.695
set bar_top     7.985

set ring_gap    0.6
set ring_width  0.6
set stub_width  0.8

set row_half    [expr {($count - 1) * $pitch / 2.0 + $poly_half}]
set ring_x      [expr {$row_half + $ring_gap + $ring_width / 2.0}]
set ring_y      [expr {$poly_end + $ring_gap + $ring_width / 2.0}]
set edge_x      [expr {$ring_x + $ring_width / 2.0}]
set edge_y      [expr {$ring_y + $ring_width / 2.0}]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {text layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
    port make $index
}

# One side of the tap ring, centred on the line from (x1, y1) to (x2, y2)
proc tap_side {x1 y1 x2 y2} {
    global ring_width
    set half [expr {$ring_width / 2.0}]
    rect psd [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect psc [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect m1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# ------------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------------
# The schematic's size. Square contacts, because the bar contacts that the
# generator draws by default break CntB.h1.

set resistor_cell [magic::gencell_makecell sg13g2::rppd \
    w 2 l 15.2 m 1 nx 1 guard 0 bar 0]

load load
units microns

# ------------------------------------------------------------------------------
# Placement and heads
# ------------------------------------------------------------------------------
# Every bottom head and the dummies' top heads join the nearest side of the
# ring through a Metal1 strap of the bar's width. The out and dump heads leave
# through the generator's Metal2 pad, each on an equal Metal2 stub over the
# ring to the top edge.

set index 0
foreach name $names {
    set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
    set centre($name) $x
    box values ${x}um 0um ${x}um 0um
    getcell $resistor_cell child 0 0
    identify $name

    set left  [expr {$x - $bar_half}]
    set right [expr {$x + $bar_half}]
    rect m1 $left -$ring_y $right -$bar_bottom
    if {[string match dummy* $name]} {
        rect m1 $left $bar_bottom $right $ring_y
    } else {
        rect m2 [expr {$x - $stub_width / 2.0}] $bar_bottom [expr {$x + $stub_width / 2.0}] $edge_y
    }
    incr index
}

# ------------------------------------------------------------------------------
# Tap ring
# ------------------------------------------------------------------------------

tap_side -$ring_x -$ring_y $ring_x -$ring_y
tap_side -$ring_x $ring_y $ring_x $ring_y
tap_side -$ring_x -$ring_y -$ring_x $ring_y
tap_side $ring_x -$ring_y $ring_x $ring_y

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Port order of the schematic: out dump vss. Out and dump on Metal2 at the top
# edge, vss on the ring's Metal1 at the bottom edge.

set index 1
foreach {net name} {out rout dump rdump} {
    set x $centre($name)
    port_label $net m2 [expr {$x - $stub_width / 2.0}] [expr {$edge_y - 0.4}] \
        [expr {$x + $stub_width / 2.0}] $edge_y $index
    incr index
}
port_label vss m1 -1.0 [expr {-$ring_y - 0.25}] 1.0 [expr {-$ring_y + 0.25}] $index

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [box values] llx lly urx ury
puts [format "load: %.2f x %.2f um" [expr {$urx - $llx}] [expr {$ury - $lly}]]
gds write $out_dir/load.gds

# ------------------------------------------------------------------------------
# EXTBlock
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and without it the resistor is
# no device to the kit's decks, so it is added to the GDS here as the kit's
# own PCell draws it: over the SalBlock of the body and the pSD of each head.

set blocks {}
foreach name $names {
    set x $centre($name)
    lappend blocks [expr {$x - $sal_half}] -$body_end [expr {$x + $sal_half}] $body_end
    foreach sign {-1 1} {
        lappend blocks [expr {$x - $psd_half}] [expr {$sign * $body_end}] \
            [expr {$x + $psd_half}] [expr {$sign * $psd_end}]
    }
}

set add_blocks {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("load")
layer = layout.layer(111, 0)
values = [float(value) for value in sys.argv[2:]]
for start in range(0, len(values), 4):
    top.shapes(layer).insert(db.DBox(*values[start:start + 4]))
layout.write(sys.argv[1])
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c $add_blocks $out_dir/load.gds {*}$blocks

quit -noprompt
