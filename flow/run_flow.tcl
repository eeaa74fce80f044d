#!/usr/bin/env tclsh
# ==============================================================================
# run_flow.tcl          decoder through ORFS, and its sign-off figures
# ==============================================================================

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Run a command with its output in a log, and stop with the log's end if it fails.
proc run_logged {label log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file readable $log]} {
            puts stderr [join [lrange [read_lines $log] end-30 end] \n]
        }
        fail "$label failed ($message), see $log"
    }
}

# CPU seconds of every child waited for (cutime and cstime of /proc/self/stat).
proc child_cpu_seconds {} {
    set stat [join [read_lines /proc/self/stat]]
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

if {[llength $argv] != 1} {
    fail "usage: tclsh flow/run_flow.tcl OUTDIR"
}

set flow_dir [file dirname [file normalize [info script]]]
set out_dir  [file normalize [lindex $argv 0]]
set start    [clock milliseconds]

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------

foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

foreach {name fallback} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists env($name)] || $env($name) eq ""} { set env($name) $fallback }
}
set makefile [file join $env(FLOW_HOME) Makefile]
set rules    [file join $env(FLOW_HOME) platforms ihp-sg13g2 IHP_rcx_patterns.rules]
set libs     [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

# Corner, Liberty and capacitance scale of the nominal extraction rules
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib 1.12
    fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.88
}

set needed [list $makefile $rules]
foreach {corner liberty rc_scale} $corners { lappend needed [file join $libs $liberty] }
foreach path $needed {
    if {![file readable $path]} { fail "cannot read $path" }
}

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

# Every step runs again, so that no result of an earlier run is reused.
foreach folder {logs objects reports results figures home} {
    file delete -force [file join $out_dir $folder]
}
file mkdir [file join $out_dir home] [file join $out_dir figures]
cd $out_dir

# The tools keep their settings under HOME, so it is moved into the run
# folder. abc hangs when TMPDIR is a long path.
set env(HOME)   [file join $out_dir home]
set env(TMPDIR) /tmp

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

run_logged "ORFS" [file join $out_dir flow.log] \
    make --no-print-directory -f $makefile \
    DESIGN_CONFIG=[file join $flow_dir config.mk] \
    WORK_HOME=$out_dir FLOW_VARIANT=base finish

set stage   ihp-sg13g2/thermo_decoder/base
set results [file join $out_dir results $stage]
set logs    [file join $out_dir logs $stage]
set reports [file join $out_dir reports $stage]
set odb     [file join $results 6_final.odb]
if {![file readable $odb]} { fail "the flow left no $odb" }

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

set route_log  [file join $logs 5_2_route.log]
set violations ""
set complete   0
foreach line [read_lines $route_log] {
    regexp {Number of violations = (\d+)} $line -> violations
    if {[string match {*DRT-0198*Complete detail routing*} $line]} { set complete 1 }
}
if {!$complete || $violations eq ""} {
    fail "no final violation count in $route_log"
}

# The router's report lists each violation left, and is empty when none is.
set drc_report [file join $reports 5_route_drc.rpt]
set listed 0
foreach line [read_lines $drc_report] {
    if {[string match {*violation type:*} $line]} { incr listed }
}
if {$listed != $violations} {
    fail "$route_log counts $violations violations, $drc_report lists $listed"
}

# ------------------------------------------------------------------------------
# Timing and area
# ------------------------------------------------------------------------------

# One corner in each session, because a session holding both corners mixes
# their clock latencies.
set env(FIGURES_ODB)   $odb
set env(FIGURES_SDC)   [file join $flow_dir constraint.sdc]
set env(FIGURES_RULES) $rules

set figures {}
foreach {corner liberty rc_scale} $corners {
    set prefix [file join $out_dir figures $corner]
    set env(FIGURES_LIBERTY)  [file join $libs $liberty]
    set env(FIGURES_RC_SCALE) $rc_scale
    set env(FIGURES_PREFIX)   $prefix
    file delete $prefix.txt
    run_logged "timing at the $corner corner" $prefix.log \
        openroad -exit -no_init -threads 1 [file join $flow_dir final_figures.tcl]

    foreach line [read_lines $prefix.txt] {
        if {$line eq ""} continue
        lassign $line name value
        if {![string is double -strict $value]} {
            fail "$prefix.txt: $name reads '$value'"
        }
        dict lappend figures $name $value
    }
}

foreach name {setup_slack_ns hold_slack_ns area_um2 cell_area_um2 cell_count} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 2} {
        fail "$name is missing from a corner's figures"
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set setup [tcl::mathfunc::min {*}[dict get $figures setup_slack_ns]]
set hold  [tcl::mathfunc::min {*}[dict get $figures hold_slack_ns]]

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "route_violations = %d" $violations]
puts [format "area_um2 = %.1f" [lindex [dict get $figures area_um2] 0]]
puts [format "cell_area_um2 = %.1f" [lindex [dict get $figures cell_area_um2] 0]]
puts [format "cell_count = %d" [lindex [dict get $figures cell_count] 0]]

set wall [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "run time: %.0f s wall, %.0f s CPU" $wall [child_cpu_seconds]]
