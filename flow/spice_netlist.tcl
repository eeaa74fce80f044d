# ==============================================================================
# spice_netlist.tcl     kit cell pins and netlist clean-up
# ==============================================================================

# ------------------------------------------------------------------------------
# Kit views
# ------------------------------------------------------------------------------

proc read_file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Pin order of every .subckt, power included
proc kit_subckt_pins {path} {
    set pins [dict create]
    foreach line [split [read_file_text $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            if {[dict exists $pins $cell]} {
                error "$path: .subckt $cell defined twice"
            }
            dict set pins $cell [regexp -all -inline {\S+} $rest]
        }
    }
    if {[dict size $pins] == 0} {
        error "$path: no .subckt found"
    }
    return $pins
}

# Transistors in every .subckt
proc kit_device_counts {path} {
    set counts [dict create]
    set cell ""
    foreach line [split [read_file_text $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> cell]} {
            dict set counts $cell 0
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^\s*[xm]\S*\s.*sg13_lv_[np]mos} $line]} {
            dict incr counts $cell
        }
    }
    return $counts
}

# Signal pin directions of every Liberty cell
proc liberty_directions {path} {
    set directions [dict create]
    set cell ""
    set pin ""
    foreach line [split [read_file_text $path] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
            dict set directions $cell [dict create]
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
            if {$direction ne "internal"} {
                dict set directions $cell $pin $direction
            }
            set pin ""
        }
    }
    if {[dict size $directions] == 0} {
        error "$path: no cell found"
    }
    return $directions
}

# Pins that the Liberty view lacks are taken as inout (VDD, VSS)
proc pin_direction {directions cell pin} {
    if {[dict exists $directions $cell $pin]} {
        return [dict get $directions $cell $pin]
    }
    return inout
}

# ------------------------------------------------------------------------------
# Blackbox stubs in SPICE pin order
# ------------------------------------------------------------------------------

proc write_cell_stubs {path subckts directions} {
    set text "// Generated from the kit SPICE .subckt lines and Liberty pin directions\n\n"
    dict for {cell pins} $subckts {
        append text "(* blackbox *)\nmodule $cell ([join $pins {, }]);\n"
        foreach pin $pins {
            append text "    [pin_direction $directions $cell $pin] $pin;\n"
        }
        append text "endmodule\n\n"
    }
    write_file_text $path $text
}

# Liberty and SPICE must list the same signal pins for a used cell
proc check_cell_views {cells subckts directions} {
    foreach cell $cells {
        if {![dict exists $subckts $cell]} {
            error "cell $cell has no kit .subckt"
        }
        if {![dict exists $directions $cell]} {
            error "cell $cell has no Liberty view"
        }
        set spice_pins {}
        foreach pin [dict get $subckts $cell] {
            if {$pin ni {VDD VSS}} {
                lappend spice_pins $pin
            }
        }
        set liberty_pins [dict keys [dict get $directions $cell]]
        if {[lsort $spice_pins] ne [lsort $liberty_pins]} {
            error "cell $cell: SPICE pins {$spice_pins} differ from Liberty pins {$liberty_pins}"
        }
    }
}

# ------------------------------------------------------------------------------
# Netlist clean-up and checks
# ------------------------------------------------------------------------------

# Estimated wire load of a decoder net in fF. clk is left out, because the
# core's estimate covers its whole tree. Outputs run on to the switch drivers.
set ::wire_base_ff      1.0
set ::wire_per_load_ff  0.5
set ::wire_output_ff    5.0

proc wire_load_ff {net loads outputs} {
    set count 0
    if {[dict exists $loads $net]} {
        set count [llength [dict get $loads $net]]
    }
    set load [expr {$::wire_base_ff + $::wire_per_load_ff * $count}]
    if {$net in $outputs} {
        set load [expr {$load + $::wire_output_ff}]
    }
    return [format %.1f $load]
}

# Reorders the subckt ports, keeps only X lines and fails on anything that
# the benches could not simulate as written.
proc finish_netlist {raw_path final_path top inputs outputs subckts directions devices} {
    set ports [concat $inputs $outputs vddd vss]
    set lines {}
    foreach line [split [read_file_text $raw_path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$raw_path: continuation line without a card"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    # Card structure
    set header ""
    set instances {}
    set ended 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            if {$header ne "" || [lindex $words 1] ne $top} {
                error "$raw_path: unexpected subckt card: $line"
            }
            set header [lrange $words 2 end]
        } elseif {$card eq ".ends"} {
            if {$header eq "" || $ended} {
                error "$raw_path: unexpected .ends"
            }
            set ended 1
        } elseif {[string match x* $card] && $header ne "" && !$ended} {
            lappend instances $words
        } else {
            error "$raw_path: line is not a cell instance: $line"
        }
    }
    if {$header eq "" || !$ended} {
        error "$raw_path: no complete .subckt $top"
    }
    if {[lsort $header] ne [lsort $ports]} {
        error "$raw_path: ports {$header} differ from {$ports}"
    }
    if {[llength $instances] == 0} {
        error "$raw_path: no cell instances"
    }

    # Pin counts and connectivity
    set used {}
    foreach words $instances {
        lappend used [lindex $words end]
    }
    check_cell_views [lsort -unique $used] $subckts $directions

    set drivers [dict create]
    set loads [dict create]
    set cell_inputs [dict create]
    foreach port $inputs {
        dict set drivers $port [list port $port]
    }
    foreach words $instances {
        set name [lindex $words 0]
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        set pins [dict get $subckts $cell]
        dict set cell_inputs $name {}
        if {[llength $nets] != [llength $pins]} {
            error "$name: $cell has [llength $nets] pins, its .subckt has [llength $pins]"
        }
        foreach pin $pins net $nets {
            switch -- $pin {
                VDD { set want vddd }
                VSS { set want vss }
                default { set want "" }
            }
            if {$want ne ""} {
                if {$net ne $want} {
                    error "$name: $pin is on $net, not $want"
                }
                continue
            }
            if {$net in {vddd vss}} {
                error "$name: signal pin $pin is on supply $net"
            }
            switch -- [pin_direction $directions $cell $pin] {
                output {
                    if {[dict exists $drivers $net]} {
                        error "$name: net $net has a second driver"
                    }
                    dict set drivers $net [list $cell $pin $name]
                }
                input {
                    dict lappend loads $net "$name.$pin"
                    dict lappend cell_inputs $name $net
                }
                default {
                    error "$name: pin $pin of $cell has no usable direction"
                }
            }
        }
    }
    dict for {net users} $loads {
        if {![dict exists $drivers $net]} {
            error "net $net drives [join $users {, }] but has no driver"
        }
    }
    dict for {net driver} $drivers {
        if {[string match sg13g2_tie* [lindex $driver 0]]
                && ![dict exists $loads $net] && $net ni $outputs} {
            error "tie cell output $net is unconnected"
        }
    }

    # Outputs from flops and tie cells through logic only. An input port
    # with a path to an output that bypasses the flops would move the switch
    # gates while their latches are open.
    foreach port $outputs {
        if {![dict exists $drivers $port]} {
            error "output $port has no driver"
        }
        set pending [list $port]
        set seen [dict create]
        while {[llength $pending] > 0} {
            set pending [lassign $pending net]
            if {[dict exists $seen $net]} {
                continue
            }
            dict set seen $net 1
            lassign [dict get $drivers $net] cell pin name
            if {$cell eq "port"} {
                error "output $port has a path from input $pin that bypasses the flops"
            }
            if {[string match sg13g2_df* $cell] || [string match sg13g2_tie* $cell]} {
                continue
            }
            lappend pending {*}[dict get $cell_inputs $name]
        }
    }

    # Final text
    set counts [dict create]
    set transistors 0
    foreach words $instances {
        set cell [lindex $words end]
        dict incr counts $cell
        incr transistors [dict get $devices $cell]
    }
    set text "* [file tail $final_path]  $top on sg13g2_stdcell, generated by Yosys\n*\n"
    append text "* [llength $instances] cells, $transistors transistors\n"
    foreach cell [lsort [dict keys $counts]] {
        append text [format "*   %-18s %3d\n" $cell [dict get $counts $cell]]
    }
    append text "\n.subckt $top [join $ports]\n"
    foreach words $instances {
        append text "[join $words]\n"
    }

    # Wire-load estimates
    # A net without wiring has only the tiny gate and junction charge of
    # its pins, which drove ngspice to very small time steps on clock edges.
    append text "\n"
    foreach net [lsort -dictionary [dict keys $drivers]] {
        if {$net eq "clk"} {
            continue
        }
        append text "xwire_$net $net vss cparasitic c=[wire_load_ff $net $loads $outputs]f\n"
    }
    append text ".ends $top\n"

    foreach pattern {{[][\\]} {(?n)^\s*\.(include|inc|lib|end)\M}} {
        if {[regexp -nocase $pattern $text match]} {
            error "$final_path would contain '$match'"
        }
    }
    write_file_text $final_path $text
    return [list [llength $instances] $transistors]
}
