# ==========================================================================
# dynamic.tcl    Dynamic-mode phase timing of the routed block
# ==========================================================================

# CORNER=typ_1p20V_25C PHASE=evaluate openroad -exit -no_splash block/dynamic.tcl
#   PHASE  evaluate   static Liberty, evaluate edges from clk rising
#          precharge  precharge Liberty, precharge edges from clk falling
#   LIB    TUMOL Liberty (precharge: build/dynamic/tumol_precharge_CORNER.lib)
#   SPEF   parasitics that block/sta.tcl wrote for the corner
#   OUT    report

set design  wakeup_match
set corners {typ_1p20V_25C slow_1p08V_125C}
set phases  {evaluate precharge}
set started [clock milliseconds]

source [file join [file dirname [info script]] common.tcl]

# --------------------------------------------------------------------------
# Block structure
# --------------------------------------------------------------------------

proc ref {instance} {
    return [get_property $instance ref_name]
}

# 'A' or 'B' for a TUMOL cell, '' for a kit cell
proc dml_type {instance} {
    if {[regexp {^tumol_[a-z0-9]+?([ab])_\d+$} [ref $instance] -> kind]} {
        return [string toupper $kind]
    }
    return ""
}

proc pin_of {instance name} {
    set pin [get_pins -quiet [get_full_name $instance]/$name]
    if {$pin eq ""} {
        fail "[get_full_name $instance] ([ref $instance]) has no pin $name"
    }
    return $pin
}

proc driver {pin} {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq ""} {
        fail "pin [get_full_name $pin] is not connected"
    }
    set drivers [get_pins -quiet -of_objects $net -filter "direction==output"]
    if {[llength $drivers] != 1} {
        fail "net [get_full_name $net] has [llength $drivers] cell drivers"
    }
    return [lindex $drivers 0]
}

proc data_pins {instance} {
    set found {}
    foreach pin [get_pins -of_objects $instance -filter "direction==input"] {
        if {[get_property $pin lib_pin_name] ne "CLK"} {
            lappend found $pin
        }
    }
    return $found
}

# Level of a pin whose net a kit tie cell drives, through buffers; '' for
# any other driver
proc tie_level {pin} {
    set net [get_nets -quiet -of_objects $pin]
    while {$net ne ""} {
        set drivers [get_pins -quiet -of_objects $net -filter "direction==output"]
        if {[llength $drivers] != 1} {
            return ""
        }
        set cell [get_cells -of_objects [lindex $drivers 0]]
        switch -regexp -- [ref $cell] {
            {^sg13g2_tiehi$}    { return 1 }
            {^sg13g2_tielo$}    { return 0 }
            {^sg13g2_buf_\d+$}  { set net [get_nets -quiet -of_objects [pin_of $cell A]] }
            default             { return "" }
        }
    }
    return ""
}

# Output edges: a DML output precharges Y high in Type A and low in Type B
proc precharge_edge {kind} {
    return [expr {$kind eq "A" ? "rise" : "fall"}]
}

proc evaluate_edge {kind} {
    return [expr {$kind eq "A" ? "fall" : "rise"}]
}

# The kit gates that drive DML data pins, with the input on a DML clock
proc evaluation_gates {dml} {
    set gates [dict create]
    foreach instance $dml {
        foreach pin [data_pins $instance] {
            if {[tie_level $pin] ne ""} {
                continue
            }
            set source [driver $pin]
            set gate [get_cells -of_objects $source]
            if {[dml_type $gate] ne ""} {
                continue
            }
            set clocked {}
            set data {}
            foreach input [get_pins -of_objects $gate -filter "direction==input"] {
                if {[get_property $input clocks] ne ""} {
                    lappend clocked $input
                } else {
                    lappend data $input
                }
            }
            if {[llength $clocked] != 1 || [llength $data] != 1} {
                fail "[get_full_name $gate] ([ref $gate]) drives DML pin [get_full_name $pin] with\
                      [llength $clocked] clocked and [llength $data] data inputs, one of each expected"
            }
            dict set gates [get_full_name $gate] [list $gate [lindex $clocked 0] [lindex $data 0] \
                                                      $source [dml_type [get_cells -of_objects $pin]]]
        }
    }
    return $gates
}

# Registers whose D comes from a cell, not from a port through buffers
proc capture_pins {} {
    set found {}
    foreach pin [all_registers -data_pins] {
        if {[get_property $pin lib_pin_name] ne "D"} {
            continue
        }
        set net [get_nets -of_objects $pin]
        while {1} {
            set drivers [get_pins -quiet -of_objects $net -filter "direction==output"]
            if {$drivers eq ""} {
                break
            }
            set cell [get_cells -of_objects [lindex $drivers 0]]
            if {![regexp {^sg13g2_(buf_\d+|dlygate4sd\d_1)$} [ref $cell]]} {
                lappend found $pin
                break
            }
            set net [get_nets -of_objects [pin_of $cell A]]
        }
    }
    return $found
}

# --------------------------------------------------------------------------
# Report rows
# --------------------------------------------------------------------------

# A pin that no path reaches reads -inf or inf, which Tcl takes for a double.
proc time_of {pin edge kind} {
    set value [get_property $pin arrival_${kind}_$edge]
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        fail "pin [get_full_name $pin] has no $kind $edge arrival ($value)"
    }
    return [figure $value]
}

proc slew_of {pin edge} {
    set value [get_property $pin slew_max_$edge]
    if {![string is double -strict $value]} {
        fail "pin [get_full_name $pin] has no $edge slew ($value)"
    }
    return [figure $value]
}

# One row: role, pin, cell, edge, latest and earliest arrival, slew
proc pin_row {channel role pin edge} {
    set cell [ref [get_cells -of_objects $pin]]
    puts $channel [format "%-9s %-26s %-16s %-4s %12s %12s %10s" $role [get_full_name $pin] $cell $edge \
                       [time_of $pin $edge max] [time_of $pin $edge min] [slew_of $pin $edge]]
}

proc load_of {pin} {
    set net [get_full_name [get_nets -of_objects $pin]]
    set text [captured { report_net -digits 6 $net }]
    if {![regexp -line {^\s*Total capacitance:\s*(\S+)-(\S+)\s*$} $text -> low high]} {
        fail "report_net gives no total capacitance of $net"
    }
    return [figure $high]
}

proc paths {args} {
    return [captured {
        report_checks {*}$args -fields {slew cap input_pins} -digits 4 -format full_clock_expanded
    }]
}

# --------------------------------------------------------------------------
# Timing
# --------------------------------------------------------------------------

proc main {} {
    global design corners phases started

    # Inputs
    foreach name {PDK_ROOT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set corner [setting CORNER ""]
    if {$corner ni $corners} {
        fail "unknown corner '$corner', one of: $corners"
    }
    set phase [setting PHASE ""]
    if {$phase ni $phases} {
        fail "unknown phase '$phase', one of: $phases"
    }
    set default_lib [expr {$phase eq "evaluate" ? "lib/tumol_$corner.lib" : "build/dynamic/tumol_precharge_$corner.lib"}]
    set odb  [setting ODB  block/build/flow/results/ihp-sg13g2/$design/base/6_final.odb]
    set sdc  [setting SDC  block/dynamic.sdc]
    set spef [setting SPEF block/build/${design}_$corner.spef]
    set lib  [setting LIB  $default_lib]
    set out  [setting OUT  block/build/dynamic_${phase}_$corner.rpt]
    set kit  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib
    need_file $odb  "routed database"
    need_file $sdc  "SDC"
    need_file $spef "SPEF (written by block/sta.tcl)"
    need_file $kit  "kit Liberty"
    need_file $lib  "TUMOL Liberty"
    if {![file isdirectory [file dirname $out]]} {
        fail "folder [file dirname $out] of $out is missing"
    }
    file delete -force $out

    # Design and libraries
    set block [load_design $design $odb [list $kit $lib]]

    # Constraints
    set clock [read_constraints $sdc $odb]
    set clocks [all_clocks]
    if {[get_property $clock is_virtual] || [sta::Clock_sources $clock] ne [sta::get_port_pin [get_ports clk]]} {
        fail "clock [get_name $clock] is not on the port clk"
    }
    set_propagated_clock $clocks
    set uncertainty [sdc_lines {^set_clock_uncertainty }]
    if {[llength $uncertainty] == 0} {
        fail "$sdc sets no clock uncertainty"
    }
    if {[sta::pin_case_logic_value [sta::get_port_pin [get_ports fast]]] ne "1"} {
        fail "fast is not held at 1 by set_case_analysis"
    }
    set period [get_property $clock period]
    set edges {}
    foreach edge [sta::Clock_waveform $clock] {
        lappend edges [expr {$edge / [sta::unit_scale time]}]
    }
    if {[llength $edges] != 2 || [lindex $edges 0] != 0} {
        fail "clock waveform $edges, a rise at 0 and one fall expected"
    }
    set fall [lindex $edges 1]

    # DML cells, each CLK pin on a toggling clock
    set dml {}
    foreach instance [get_cells *] {
        if {[dml_type $instance] ne ""} {
            lappend dml $instance
        }
    }
    if {[llength $dml] == 0} {
        fail "$odb holds no DML cell"
    }
    foreach instance $dml {
        set pin [pin_of $instance CLK]
        set level [sta::pin_sim_logic_value $pin]
        if {$level in {0 1}} {
            fail "DML clock pin [get_full_name $pin] is held at $level in dynamic mode"
        }
        if {[get_property $pin clocks] eq ""} {
            fail "DML clock pin [get_full_name $pin] is not reached by [get_name $clock]"
        }
    }
    set gates [evaluation_gates $dml]
    set captures [capture_pins]
    if {[llength $captures] == 0} {
        fail "no capture register is found"
    }

    # Past the evaluation gates and the DML outputs the clock is data.
    set outputs {}
    dict for {name entry} $gates {
        lappend outputs [lindex $entry 3]
    }
    foreach instance $dml {
        lappend outputs [pin_of $instance Y]
    }
    set_sense -type clock -stop_propagation $outputs

    # Launched data reaches DML inputs only through the evaluation gates'
    # clock edges, so the arc from each gate's data pin is cut and the pin's
    # arrival is checked against the evaluate edge apart.
    dict for {name entry} $gates {
        lassign $entry gate clocked data source
        set_disable_timing -from [get_property $data lib_pin_name] -to [get_property $source lib_pin_name] $gate
    }

    # Each phase moves every DML output one way only
    foreach instance $dml {
        set kind [dml_type $instance]
        set false [expr {$phase eq "evaluate" ? [precharge_edge $kind] : [evaluate_edge $kind]}]
        set_false_path -${false}_through [pin_of $instance Y]
    }

    # Parasitics, read once the structure has passed its checks
    read_spef $spef
    lassign [annotation $block $spef] routed unrouted partial

    # Report
    set channel [open $out.tmp w]
    puts $channel "# Generated by block/dynamic.tcl; do not edit."
    foreach {name value} [list \
        design              $design \
        corner              $corner \
        phase               $phase \
        liberty             $lib \
        spef                $spef \
        time_unit           [sta::unit_scale_abbrev_suffix time] \
        capacitance_unit    [sta::unit_scale_abbrev_suffix capacitance] \
        clock               [get_name $clock] \
        period              [figure $period] \
        fall                [figure $fall] \
        uncertainty         [lindex [lindex $uncertainty 0] 1] \
        dml_cells           [llength $dml] \
        evaluation_gates    [dict size $gates] \
        capture_registers   [llength $captures] \
        unannotated_nets    $routed \
        partially_annotated $partial] {
        puts $channel [format "%-20s %s" $name $value]
    }

    if {$phase eq "evaluate"} {
        puts $channel "\n== evaluate paths =="
        puts $channel [string trim [paths -rise_from [get_ports clk] -to $captures -path_delay max \
                                        -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint]]
        puts $channel "\n== register paths =="
        puts $channel [string trim [paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
                                        -path_delay max]]
    } else {
        puts $channel "\n== pins =="
        foreach instance $dml {
            set kind [dml_type $instance]
            set clock_pin [pin_of $instance CLK]
            pin_row $channel clock $clock_pin [expr {$kind eq "A" ? "fall" : "rise"}]
            pin_row $channel evaluate $clock_pin [expr {$kind eq "A" ? "rise" : "fall"}]
            foreach pin [data_pins $instance] {
                set level [tie_level $pin]
                if {$level eq ""} {
                    pin_row $channel input $pin [expr {$kind eq "A" ? "fall" : "rise"}]
                    continue
                }
                set constant [sta::pin_sim_logic_value $pin]
                if {$constant in {0 1} && $constant != $level} {
                    fail "[get_full_name $pin] is tied to $level but held at $constant"
                }
                puts $channel [format "%-9s %-26s %-16s %s" tied [get_full_name $pin] [ref $instance] $level]
            }
            set output [pin_of $instance Y]
            pin_row $channel output $output [precharge_edge $kind]
            puts $channel [format "%-9s %-26s %-16s %s" load [get_full_name $output] [ref $instance] \
                               [load_of $output]]
        }
        dict for {name entry} $gates {
            lassign $entry gate clocked data source kind
            pin_row $channel gate $clocked [expr {$kind eq "A" ? "rise" : "fall"}]
            pin_row $channel closing $clocked [expr {$kind eq "A" ? "fall" : "rise"}]
            pin_row $channel launch $data rise
            pin_row $channel launch $data fall
        }
        foreach pin [all_registers -clock_pins] {
            pin_row $channel register $pin rise
        }
        puts $channel "\n== hold paths =="
        puts $channel [string trim [paths -to $captures -path_delay min -group_path_count 1000 \
                                        -endpoint_path_count 1]]
        puts $channel "\n== node paths =="
        foreach instance $dml {
            set kind [dml_type $instance]
            puts $channel [string trim [paths -[precharge_edge $kind]_through [pin_of $instance Y] \
                                            -path_delay max -unconstrained]]
        }
    }
    puts $channel "\n== end =="
    close $channel
    file rename -force $out.tmp $out
    puts "dynamic: $corner $phase, [llength $dml] DML cells, [dict size $gates] evaluation gates,\
          [llength $captures] capture registers, in\
          [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    puts "dynamic: report in $out"
}

if {[catch {main} message options]} {
    if {[dict get $options -errorcode] ne {STA FAIL}} {
        puts stderr [dict get $options -errorinfo]
    }
    puts stderr "dynamic: $message"
    exit 1
}
