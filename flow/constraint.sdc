# ZARIN-RATIO logic constraints

# Twice the fastest ring rate over the corners and crossings (16 MHz at ff_hot)
set clk_period 31.25
set periods [list $clk_period $clk_period]

# Power runs set ::ring_periods to the rings' typical rates
if {[info exists ::ring_periods]} {
    set periods $::ring_periods
}
create_clock -name clk_a -period [lindex $periods 0] [get_ports clk_a]
create_clock -name clk_b -period [lindex $periods 1] [get_ports clk_b]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Find flops and latches by their names in the flat netlist
proc logic_cells {pattern} {
    set found {}
    foreach cell [get_cells *] {
        if {[regexp $pattern [get_full_name $cell]] && [regexp {^sg13g2_d[fl]} [get_property $cell ref_name]]} {
            lappend found $cell
        }
    }
    if {[llength $found] == 0} {
        error "no cell matches $pattern"
    }
    return $found
}

proc logic_pins {pattern pin} {
    set found {}
    foreach cell [logic_cells $pattern] {
        lappend found [get_pins -of_objects $cell -filter "name == $pin"]
    }
    return $found
}

# Follow a clock pin back through buffers (and inverters, unless told) to the
# gate that drives it, and count the inversions on the way
proc clock_gate_pin {pin {through {^sg13g2_(buf|inv)_}}} {
    set inversions 0
    while {1} {
        set net [get_nets -of_objects $pin]
        set driver [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} {
            error "no single driver behind [get_full_name $pin]"
        }
        set cell [get_cells -of_objects $driver]
        set type [get_property $cell ref_name]
        if {![regexp $through $type]} {
            return [list $driver [expr {$inversions % 2}]]
        }
        if {[string match sg13g2_inv_* $type]} {
            incr inversions
        }
        set pin [get_pins -of_objects $cell -filter "direction == input"]
    }
}

proc stage_flop {counter index} {
    return [logic_cells "^control\\.${counter}\\.stage\\\\?\\\[$index\\\\?\\\]\\.flop\\."]
}

# Each counter feeds its own gate's latch (through ptat_full and ref_done), and
# the control feeds its own gate's latch through the count flag. The loops
# through the latches' D to Q arcs hang the generated clock search, so the
# arcs are cut. Each latch's setup check at its closing edge still bounds
# the enable.
set_disable_timing -from D -to Q [logic_cells {^control\.(ptat_counter\.gate|ref_counter\.gate|control_gate)\.enable_latched}]

# The muxes' flop gates take their enable from the control, which runs on
# either ring. The enable moves only while both muxes stand still, so its
# path into the latches is false.
set_false_path -to [logic_pins {^control\.mux_gate_(a|b)\.enable_latched} D]

# Static and asynchronous inputs
# gain and offset are static trim words that reach only the combinational
# temperature output, so their paths are false rather than given a delay.
set_false_path -from [get_ports {gain[*] offset[*]}]
set_false_path -from [get_ports {en win rst_n}]

# First stages of the synchronisers
set_false_path -to [logic_pins {^control\.(en_s|win_s|live_s|ack_s|gate_s)\.meta} D]
set_false_path -to [logic_pins {^control\.(ref_mux|ptat_mux)\.(a_meta|b_meta)} D]

# The PTAT counter is frozen, and its gate acknowledged through ack_s, before
# PUBLISH loads it and before clear moves, so neither crossing needs a check.
set ptat_stages [logic_cells {^control\.ptat_counter\.stage}]
set_false_path -from $ptat_stages -to [logic_cells {^control\.(code|code_win|done)}]
set_false_path -from [logic_cells {^control\.clear}] -to $ptat_stages

# Clear and reset are released only while a counter's gate is closed, so no
# stage clock edge can meet the release, and removal checks on the stages are false.
set ref_stages [logic_cells {^control\.ref_counter\.stage}]
set_false_path -hold -to [get_pins -of_objects [concat $ref_stages $ptat_stages] -filter "name == RESET_B"]

# Muxed, gated and divided clocks
# Each mux output carries one generated clock for either ring, and the tree
# builder stops on two clocks at one pin, so these exist only once the tree
# is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set swap_groups {a {} b {}}
    foreach {counter mux width} {ref_counter ref_mux 13 ptat_counter ptat_mux 13} {
        # The latch and the first stage see the ring clock in phase, so each
        # gate's inversions give the sense of its generated clock.
        lassign [clock_gate_pin [lindex [logic_pins "^control\\.${counter}\\.gate\\.enable_latched" GATE_N] 0]] mux_pin mux_inverted
        lassign [clock_gate_pin [get_pins -of_objects [stage_flop $counter 0] -filter "name == CLK"]] gate_pin gate_inverted
        set mux_sense [expr {$mux_inverted ? "-invert" : ""}]
        set gate_sense [expr {$mux_inverted != $gate_inverted ? "-invert" : ""}]
        set add {}
        foreach ring {a b} {
            set name ${mux}_$ring
            create_generated_clock -name $name -source [get_ports clk_$ring] -master_clock clk_$ring \
                -combinational {*}$mux_sense {*}$add $mux_pin
            create_generated_clock -name ${name}_gate -source $mux_pin -master_clock $name \
                -combinational {*}$gate_sense {*}$add $gate_pin
            set master ${name}_gate
            set names [list $name $master]
            for {set index 0} {$index < $width - 1} {incr index} {
                set clock_pin [get_pins -of_objects [stage_flop $counter $index] -filter "name == CLK"]
                set next_pin [get_pins -of_objects [stage_flop $counter [expr {$index + 1}]] -filter "name == CLK"]
                set stage_pin [lindex [clock_gate_pin $next_pin {^sg13g2_buf_}] 0]
                create_generated_clock -name ${name}_$index -source $clock_pin -master_clock $master \
                    -divide_by 2 -invert {*}$add $stage_pin
                set master ${name}_$index
                lappend names $master
            }
            set add -add
            dict lappend swap_groups [expr {($mux eq "ref_mux") == ($ring eq "a") ? "a" : "b"}] {*}$names
        }
    }

    # Power runs take the control clock at one reference edge in 16, its rate
    # while the counters run, with ring B carrying V_REF. The power engine
    # would otherwise carry the reference clock's activity through the gate.
    if {[info exists ::ring_periods]} {
        lassign [clock_gate_pin [lindex [logic_pins {^control\.counting} CLK] 0]] control_pin control_inverted
        set duty [expr {$control_inverted ? 31.0 / 32.0 : 1.0 / 32.0}]
        set_power_activity -pins $control_pin -density [expr {2.0 / (16.0 * [lindex $::ring_periods 1])}] -duty $duty
    }

    # The muxes' flops run from the end of the first half to the 16th edge of
    # the gap, about 21 of the 298 reference periods of an 8-bit conversion.
    # Both power runs take 24 in 298, so the weighted figure holds while the
    # counting figure reads a little high and the between figure a little low.
    if {[info exists ::ring_periods]} {
        foreach ring {a b} period $::ring_periods {
            set gate_pins {}
            foreach pin [logic_pins "^control\\.(ref_mux|ptat_mux)\\.${ring}_(meta|on)" CLK] {
                set gate_pin [clock_gate_pin $pin]
                if {[lsearch -exact $gate_pins $gate_pin] < 0} {
                    lappend gate_pins $gate_pin
                }
            }
            set share [expr {24.0 / 298.0}]
            foreach gate_pin $gate_pins {
                lassign $gate_pin mux_pin mux_inverted
                set duty [expr {$mux_inverted ? 1.0 - $share / 2.0 : $share / 2.0}]
                set_power_activity -pins $mux_pin -density [expr {2.0 * $share / $period}] -duty $duty
            }
        }
    }

    # The reference side runs from one ring while the PTAT side runs from the other
    set_clock_groups -physically_exclusive -group [dict get $swap_groups a] -group [dict get $swap_groups b]
    set_propagated_clock [all_clocks]
}
