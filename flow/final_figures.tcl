# ==============================================================================
# final_figures.tcl     slack and area of the routed decoder at one corner
# ==============================================================================

foreach name {FIGURES_ODB FIGURES_SDC FIGURES_LIBERTY FIGURES_RULES
              FIGURES_RC_SCALE FIGURES_PREFIX} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set prefix $::env(FIGURES_PREFIX)

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(FIGURES_LIBERTY)
read_db $::env(FIGURES_ODB)

# The platform's extraction rules are nominal only. Every capacitance is
# scaled for the corner (1.12 slow, 0.88 fast), about the 11 % spread of the
# kit's wiring corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FIGURES_RULES)
adjust_rc -cc_factor $::env(FIGURES_RC_SCALE) -gndc_factor $::env(FIGURES_RC_SCALE)
write_spef $prefix.spef
read_spef $prefix.spef

# The SDC sets the port delays against the built tree.
set ::clock_tree_built 1
read_sdc $::env(FIGURES_SDC)

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

# An endpoint that no constraint reaches would be missing from the slack.
if {![check_setup -verbose > $prefix.check]} {
    error "check_setup finds unconstrained or ambiguous timing, see $prefix.check"
}

set figures {}
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained $side path: worst slack reads $slack"
    }
    dict set figures $name $slack
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
    -digits 3 > $prefix.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
    -digits 3 >> $prefix.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $prefix.rpt

# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

set block [ord::get_db_block]
set scale [expr {double([$block getDbUnitsPerMicron])}]
set die   [$block getDieArea]
dict set figures area_um2 [expr {[$die dx] * [$die dy] / $scale / $scale}]

set cell_area  0.0
set cell_count 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $scale / $scale}]
    incr cell_count
}
dict set figures cell_area_um2 $cell_area
dict set figures cell_count    $cell_count

set out [open $prefix.txt w]
dict for {name value} $figures { puts $out "$name $value" }
close $out
