# ==============================================================================
# run_decoder.tcl       decoder testbenches as a command bench
# ==============================================================================
# tclsh tb/run_decoder.tcl OUTDIR

proc fail {message} {
    puts stderr "run_decoder: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh tb/run_decoder.tcl OUTDIR"
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file normalize [lindex $argv 0]]
set rtl  [file join $root rtl thermo_decoder.sv]

# testbench, reported figure, figure that must be positive
set benches {
    thermo_decoder_tb       failures        cycles
    thermo_decoder_reset_tb unknown_outputs checks
}

# ------------------------------------------------------------------------------
# Tools and sources
# ------------------------------------------------------------------------------

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found on PATH"
    }
}
foreach {bench figure guard} $benches {
    set source [file join $root tb $bench.sv]
    if {![file readable $source]} {
        fail "cannot read $source"
    }
}
if {![file readable $rtl]} {
    fail "cannot read $rtl"
}
if {[catch {file mkdir $out} message]} {
    fail "cannot make $out: $message"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Both streams of a tool go to its log, because exec would otherwise take any
# text on stderr (such as the Icarus "sorry" notes) for a failure.
proc run_logged {log command} {
    if {[catch {exec {*}$command >$log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "[lindex $command 0] exited with status [lindex $code 2], see $log"
        }
        fail "[lindex $command 0] failed: $message"
    }
}

proc read_figures {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                fail "$name printed twice in $log"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc count_figure {figures name log} {
    if {![dict exists $figures $name]} {
        fail "no $name line in $log"
    }
    set value [dict get $figures $name]
    if {![regexp {^[0-9]+$} $value]} {
        fail "$name = '$value' in $log is not a count"
    }
    return [scan $value %d]
}

set report {}
foreach {bench figure guard} $benches {
    set image     [file join $out $bench.vvp]
    set build_log [file join $out $bench.build.log]
    set run_log   [file join $out $bench.log]
    file delete -force $image $run_log

    run_logged $build_log [list iverilog -g2012 -o $image \
        [file join $root tb $bench.sv] $rtl]
    if {![file exists $image]} {
        fail "iverilog wrote no $image, see $build_log"
    }

    cd $out
    run_logged $run_log [list vvp -n $image]

    set figures [read_figures $run_log]
    if {[count_figure $figures $guard $run_log] == 0} {
        fail "$bench made no checks ($guard = 0)"
    }
    lappend report $figure [count_figure $figures $figure $run_log]
}

foreach {figure value} $report {
    puts "$figure = $value"
}
