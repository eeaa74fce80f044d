# ==============================================================================
# synth_spice.tcl       decoder RTL to sg13g2_stdcell SPICE
# ==============================================================================

set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir spice_netlist.tcl]

# ------------------------------------------------------------------------------
# Paths and ports
# ------------------------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set"
}
set root      [file dirname $flow_dir]
set cell_dir  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty   [file join $cell_dir lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_spice [file join $cell_dir spice sg13g2_stdcell.spice]
set rtl       [file join $root rtl thermo_decoder.sv]
set build     [file join $root build decoder]
set stubs     [file join $build sg13g2_stubs.v]
set raw       [file join $build thermo_decoder.raw.spice]
set netlist   [file join $build thermo_decoder.spice]
set top       thermo_decoder

set inputs  {clk rst_n range1 range0}
set outputs {}
for {set bit 7} {$bit >= 0} {incr bit -1} { lappend inputs code$bit }
for {set k 1} {$k <= 31} {incr k} { lappend outputs t$k }
lappend outputs b2 b1 b0 en_mid en_low

foreach path [list $liberty $kit_spice $rtl] {
    if {![file readable $path]} {
        error "cannot read $path"
    }
}
file mkdir $build
file delete -force $netlist $raw

# ------------------------------------------------------------------------------
# Cell stubs
# ------------------------------------------------------------------------------

set subckts    [kit_subckt_pins $kit_spice]
set directions [liberty_directions $liberty]
set devices    [kit_device_counts $kit_spice]
write_cell_stubs $stubs $subckts $directions

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

yosys read_slang $rtl --top $top
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# ------------------------------------------------------------------------------
# Names, constants and port aliases
# ------------------------------------------------------------------------------

yosys splitnets -ports
set port_file [file join $build ports.txt]
yosys cd $top
yosys select -write $port_file x:*
foreach name [split [string trim [read_file_text $port_file]] \n] {
    regsub {^[^/]*/} $name {} name
    if {[regexp {^(\w+)\[(\d+)\]$} $name -> base bit]} {
        yosys rename $name $base$bit
    }
}
yosys rename -hide w:*
yosys cd ..
yosys opt_clean -purge

yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys select -assert-none {t:$*}
yosys tee -q -o [file join $build stat.txt] stat -liberty $liberty

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

yosys read_verilog -lib $stubs
yosys hierarchy -check -top $top
yosys cd $top
yosys add -inout vddd 1
yosys add -inout vss 1

set cell_file [file join $build cells.txt]
yosys select -write $cell_file t:sg13g2_*
foreach name [split [string trim [read_file_text $cell_file]] \n] {
    regsub {^[^/]*/} $name {} name
    yosys connect -port $name VDD vddd
    yosys connect -port $name VSS vss
}
yosys cd ..
yosys check -assert

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# write_spice writes the top module without a .subckt card
yosys setattr -mod -unset top $top
yosys write_spice -neg CONST0 -pos CONST1 -nc_prefix NC_ $raw
lassign [finish_netlist $raw $netlist $top $inputs $outputs $subckts $directions $devices] \
    cells transistors
puts "$netlist: $cells cells, $transistors transistors"
