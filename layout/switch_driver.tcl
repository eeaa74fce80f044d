# ==============================================================================
# switch_driver.tcl     switch driver with its clocked latch in Magic
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/switch_driver.tcl

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Columns and tracks (um)
# ------------------------------------------------------------------------------
# Six columns, each a PMOS in the n-well row above its NMOS. The latch's four
# columns share the vddd well, and the two output columns stand in a vsh well
# of their own, 1.8 um of substrate away (NW.b1). Between the rows runs a
# channel of Metal3 tracks, and nets whose spans do not overlap share one.
# Every gate is a Metal1 run from the NMOS gate contact to the PMOS one, with
# a jog to its via stack beside the column, on the left in the output
# columns to keep q and qn short. Every drain is a Metal2 run from the
# NMOS drain via to the PMOS one, with a Via2 where it crosses its track.

set left_edge   -0.8
set right_edge  11.6

set rail_y      0.0
set n_gate_top  1.65
set p_gate_foot 4.0
set tap_y       5.85
set well_top    6.5

array set track_y {
    q    2.1
    clkn 2.6
    go   2.6
    d    3.1
    qn   3.1
    clk  3.6
    gd   3.6
}
set track_width 0.2
set jog_x       0.8

# The keeper's PMOS sets the end of the vddd well, and the first output
# column's PMOS well starts 1.8 um beyond it.
set vddd_well_right 6.48
set vsh_well_left   8.285

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Column x is the PMOS origin. The NMOS is placed so that its drain lies
# under the PMOS drain. The keeper's gate contacts cover part of the gate
# only (percent), because a full one comes within 0.18 um of the drain's
# Metal1. Sources on d are nets of the channel, the others run to their tap
# strip or to the vss rail.
#
#   name  type  w     l     cover  column gate  drain source

set devices {
    ckp   pmos  0.3   0.13  100    0.0    clk   clkn  vddd
    ckn   nmos  0.3   0.13  100    0.0    clk   clkn  vss
    tgp   pmos  0.9   0.13  100    1.6    clk   q     d
    tgn   nmos  0.3   0.13  100    1.6    clkn  q     d
    qp    pmos  0.8   0.13  100    3.2    q     qn    vddd
    qn    nmos  0.3   0.13  100    3.2    q     qn    vss
    kp    pmos  0.15  1     50     5.3    qn    q     vddd
    kn    nmos  0.15  2     70     5.3    qn    q     vss
    gop   pmos  0.6   0.13  100    9.0    q     go    vsh
    gon   nmos  0.6   0.13  100    9.0    q     go    vss
    gdp   pmos  0.6   0.13  100    10.6   qn    gd    vsh
    gdn   nmos  0.6   0.13  100    10.6   qn    gd    vss
}

# Shape of the generator's device, from its origin (um): x of the drain and
# source contacts, bottom and top of the contacts, and the edge of the gate
# contact that faces the channel (top on an NMOS, bottom on a PMOS).
array set shape {
    nmos_0.3_0.13  {-0.255 0.255 -0.175 -0.015  0.355}
    nmos_0.6_0.13  {-0.255 0.255 -0.325  0.135  0.505}
    nmos_0.15_2    {-1.22  1.22  -0.18  -0.02   0.285}
    pmos_0.3_0.13  {-0.255 0.255  0.015  0.175 -0.355}
    pmos_0.6_0.13  {-0.255 0.255 -0.135  0.325 -0.505}
    pmos_0.8_0.13  {-0.255 0.255 -0.235  0.425 -0.605}
    pmos_0.9_0.13  {-0.255 0.255 -0.285  0.475 -0.655}
    pmos_0.15_1    {-0.72  0.72   0.02   0.18  -0.285}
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

# x range that each track net reaches, widened as its vias are placed
proc reach {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# A Metal1 jog from a gate run to a via stack up to the net's track, on the
# side given (1 right, -1 left)
proc gate_jog {net x side} {
    global track_y jog_x
    set y $track_y($net)
    set pad_x [expr {$x + $side * $jog_x}]
    rect m1 [expr {min($x, $pad_x) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $pad_x) + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$pad_x - 0.2}] [expr {$y - 0.2}] [expr {$pad_x + 0.2}] [expr {$y + 0.2}]
    via via1 $pad_x $y
    via via2 $pad_x $y
    reach $net $pad_x
}

# A Metal2 run between the vias of an NMOS and a PMOS diffusion, and its Via2
# at the net's track
proc diffusion_run {net x bottom top} {
    global track_y
    rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    via via2 $x $track_y($net)
    reach $net $x
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Drain and source contacts of one finger hold too little Metal1 for M1.d, so
# each contact column that is not strapped to a rail gets 0.15 um more of it
# away from the gate.

load switch_driver
units microns

foreach {name type w l cover column gate drain source} $devices {
    set kind ${type}_${w}_${l}
    lassign $shape($kind) drain_dx source_dx contact_bottom contact_top gate_edge
    set variant $kind,$cover,$source
    if {![info exists cell($variant)]} {
        set source_via [expr {$source eq "d" ? 100 : 0}]
        if {$type eq "nmos"} {
            set contacts {topc 1 botc 0}
        } else {
            set contacts {topc 0 botc 1}
        }
        set cell($variant) [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $w l $l nf 1 m 1 guard 0 {*}$contacts polycov $cover \
            viasrc $source_via viadrn 100 viagate 0]
    }

    if {$type eq "pmos"} {
        set x $column
        set y [expr {$p_gate_foot - $gate_edge}]
        set drain_x($column) [expr {$x + $drain_dx}]
    } else {
        set x [expr {$drain_x($column) - $drain_dx}]
        set y [expr {$n_gate_top - $gate_edge}]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell($variant) child 0 0
    identify $name

    set bottom [expr {$y + $contact_bottom}]
    set top [expr {$y + $contact_top}]
    set column_of($name) $column
    set gate_of($name) $gate

    # contact columns: Metal1 away from the gate, or a run to the rail
    foreach {terminal dx net} [list drain $drain_dx $drain source $source_dx $source] {
        set cx [expr {$x + $dx}]
        if {$net in {vddd vsh}} {
            rect m1 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] $tap_y
        } elseif {$net eq "vss"} {
            rect m1 [expr {$cx - 0.13}] $rail_y [expr {$cx + 0.13}] $top
        } elseif {$type eq "nmos"} {
            rect m1 [expr {$cx - 0.15}] [expr {$bottom - 0.15}] [expr {$cx + 0.15}] $top
        } else {
            rect m1 [expr {$cx - 0.15}] $bottom [expr {$cx + 0.15}] [expr {$top + 0.15}]
        }
        set terminal_x($name,$terminal) $cx
        set net_of($name,$terminal) $net
        set end($name,$terminal) [expr {$type eq "nmos" ? $bottom : $top}]
    }
}

# ------------------------------------------------------------------------------
# Gates, drains and the transmission gate
# ------------------------------------------------------------------------------
# The transmission gate takes its two gates from separate tracks, clk above
# and clkn below, so its gate runs stop at their jogs. Its sources join d
# through a Metal2 run beside the drain run.

foreach {pmos nmos side} {ckp ckn 1 tgp tgn 1 qp qn 1 kp kn 1 gop gon -1 gdp gdn -1} {
    set x $column_of($pmos)
    set p_gate $gate_of($pmos)
    set n_gate $gate_of($nmos)
    if {$p_gate eq $n_gate} {
        rect m1 [expr {$x - 0.13}] $n_gate_top [expr {$x + 0.13}] $p_gate_foot
        gate_jog $p_gate $x $side
    } else {
        rect m1 [expr {$x - 0.13}] $track_y($p_gate) [expr {$x + 0.13}] $p_gate_foot
        rect m1 [expr {$x - 0.13}] $n_gate_top [expr {$x + 0.13}] $track_y($n_gate)
        gate_jog $p_gate $x $side
        gate_jog $n_gate $x $side
    }

    foreach terminal {drain source} {
        set net $net_of($pmos,$terminal)
        if {$net in {vddd vsh}} { continue }
        diffusion_run $net $terminal_x($pmos,$terminal) $end($nmos,$terminal) $end($pmos,$terminal)
    }
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# The ports run on to the edges, d and clk on the left, go and gd on the
# right, where they are labelled.

foreach net {d clk} { reach $net [expr {$left_edge + 0.15}] }
foreach net {go gd} { reach $net [expr {$right_edge - 0.15}] }

foreach net [array names span] {
    lassign $span($net) low high
    set y $track_y($net)
    rect m3 [expr {max($low - 0.25, $left_edge)}] [expr {$y - $track_width / 2.0}] \
        [expr {min($high + 0.25, $right_edge)}] [expr {$y + $track_width / 2.0}]
}

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------
# The vddd and vsh wells are apart, so that no junction can forward-bias into
# an unpowered vddd. Each has its own tap strip, and the substrate tap runs
# under the vss rail.

set well_bottom [expr {$p_gate_foot - 0.01}]
rect nwell $left_edge $well_bottom $vddd_well_right $well_top
rect nwell $vsh_well_left $well_bottom $right_edge $well_top

set strip(vddd) [list $left_edge $vddd_well_right]
set strip(vsh)  [list $vsh_well_left $right_edge]
foreach net {vddd vsh} {
    lassign $strip($net) low high
    rect nsd [expr {$low + 0.35}] [expr {$tap_y - 0.3}] [expr {$high - 0.35}] [expr {$tap_y + 0.3}]
    rect nsc [expr {$low + 0.45}] [expr {$tap_y - 0.1}] [expr {$high - 0.45}] [expr {$tap_y + 0.1}]
    rect m1 [expr {$low + 0.2}] [expr {$tap_y - 0.25}] [expr {$high - 0.2}] [expr {$tap_y + 0.25}]
}

rect psd [expr {$left_edge + 0.1}] [expr {$rail_y - 0.3}] [expr {$right_edge - 0.1}] [expr {$rail_y + 0.3}]
rect psc [expr {$left_edge + 0.2}] [expr {$rail_y - 0.1}] [expr {$right_edge - 0.2}] [expr {$rail_y + 0.1}]
rect m1 $left_edge [expr {$rail_y - 0.25}] $right_edge [expr {$rail_y + 0.25}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Port order of the schematic: d clk go gd vddd vsh vss.

set index 1
foreach net {d clk} {
    set y $track_y($net)
    port_label $net m3 $left_edge [expr {$y - $track_width / 2.0}] \
        [expr {$left_edge + 0.4}] [expr {$y + $track_width / 2.0}] $index
    incr index
}
foreach net {go gd} {
    set y $track_y($net)
    port_label $net m3 [expr {$right_edge - 0.4}] [expr {$y - $track_width / 2.0}] \
        $right_edge [expr {$y + $track_width / 2.0}] $index
    incr index
}
foreach net {vddd vsh} {
    set low [expr {[lindex $strip($net) 0] + 0.2}]
    port_label $net m1 $low [expr {$tap_y - 0.25}] [expr {$low + 0.4}] [expr {$tap_y + 0.25}] $index
    incr index
}
port_label vss m1 $left_edge [expr {$rail_y - 0.25}] [expr {$left_edge + 0.4}] [expr {$rail_y + 0.25}] $index

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [box values] llx lly urx ury
puts [format "switch_driver: %.2f x %.2f um" [expr {$urx - $llx}] [expr {$ury - $lly}]]
gds write $out_dir/switch_driver.gds
quit -noprompt
