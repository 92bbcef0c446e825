#!/usr/bin/env bash
# ZARIN-RATIO logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
# Work in the bench's own run folder under sign-off, else in build/flow
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/zr_logic/base
threads=1
openroad=$flow_home/../tools/install/OpenROAD/bin/openroad
export FLOW_HOME=$flow_home

mkdir -p "$work/hooks"

# Write the flow's hooks
cat > "$work/hooks/make_tracks.tcl" <<'EOF'
# Tracks on the cells' grid
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cat > "$work/hooks/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

cat > "$work/hooks/post_cts.tcl" <<'EOF'
# Mux clocks exist only from here on, so timing is repaired here
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
EOF

# Run the flow to a routed, filled layout
echo "flow: synthesis to final layout in $work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make --no-print-directory -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads finish \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: failed, see $work/flow.log"; exit 1; }

# Judge the routed layout with one library loaded at a time
cat > "$work/hooks/report.tcl" <<'EOF'
read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_RESULTS)/6_final.odb
read_spef $::env(REPORT_RESULTS)/6_final.spef
set ::clock_tree_built 1
# Typical rings at 27 C: ring A carries V_PTAT at 7.2 MHz, ring B V_REF at 10 MHz
if {$::env(REPORT_MODE) eq "power"} {
    set ::ring_periods {138.9 100.0}
}
read_sdc $::env(LOGIC_SDC)

# Fail on a register without a clock or on a loop
sta::redirect_string_begin
check_setup -verbose -no_clock -generated_clocks -loops
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
    error "timing setup: $problems"
}

if {$::env(REPORT_MODE) eq "timing"} {
    foreach {name sense} {setup_slack_ns -max hold_slack_ns -min} {
        set slack [worst_slack $sense]
        if {abs($slack) > 1e6} {
            error "no constrained path for $name"
        }
        puts "$::env(REPORT_CORNER) $name = [format %.3f $slack]"
    }
    # The slow library is characterised at 1.08 V and 125 C, which bounds 85 C
    if {$::env(REPORT_CORNER) eq "slow"} {
        puts "slow leakage_na = [format %.1f [expr {[lindex [sta::design_power [sta::cmd_scene]] 2] / 1.08 * 1e9}]]"
        puts "slow antenna_violations = [check_antennas]"
    }
} else {
    # Keep the swap state with V_PTAT on ring A and V_REF on ring B
    delete_generated_clock [get_clocks {ref_mux_a* ptat_mux_b*}]
    set_power_activity -input -density 0

    # Each ripple stage toggles once per period of its own clock. The
    # generated clocks get their periods only here, so update them first.
    sta::update_generated_clks
    proc set_counter_activity {running} {
        foreach {counter clock width} {ref_counter ref_mux_b_gate 13 ptat_counter ptat_mux_a_gate 13} {
            for {set index 0} {$index < $width} {incr index} {
                set q [get_pins -of_objects [stage_flop $counter $index] -filter "name == Q"]
                set_power_activity -pins $q -activity [expr {$running / double(1 << $index)}] -clock [get_clocks $clock]
            }
        }
    }
    set_counter_activity 1
    report_power
    set counting_ua [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] / 1.2 * 1e6}]

    # Between the halves and around a publish both counters stand still and the
    # control takes every reference edge. The counters' gated clocks are still
    # carried at the ring rate, so this figure is on the high side.
    set_counter_activity 0
    lassign [clock_gate_pin [lindex [logic_pins {^control\.counting} CLK] 0]] control_pin control_inverted
    set_power_activity -pins $control_pin -density [expr {2.0 / [lindex $::ring_periods 1]}] -duty 0.5
    report_power
    set between_ua [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] / 1.2 * 1e6}]

    # Weigh both by an 8-bit conversion, the window of span.idd_ua: of about 298
    # reference periods, 256 count, 32 are the gap and about 10 close the halves
    # and publish
    puts "typ power_count_ua = [format %.2f $counting_ua]"
    puts "typ power_between_ua = [format %.2f $between_ua]"
    puts "typ power_ua = [format %.2f [expr {(256.0 * $counting_ua + 42.0 * $between_ua) / 298.0}]]"
}
EOF

# Report each corner in its own session
echo "flow: timing at slow and fast, leakage at slow, power at typical"
: > "$work/figures.txt"
for corner in slow fast typ; do
    case $corner in
        slow) mode=timing lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) mode=timing lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        typ) mode=power lib=sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    REPORT_CORNER=$corner REPORT_MODE=$mode REPORT_LIB=$platform/lib/$lib REPORT_RESULTS=$results LOGIC_SDC=$root/flow/constraint.sdc \
        "$openroad" -no_init -no_splash -exit -threads 1 "$work/hooks/report.tcl" > "$work/report_$corner.log" 2>&1 \
        || { tail -20 "$work/report_$corner.log"; echo "flow: $corner report failed"; exit 1; }
    grep -E "^$corner [a-z_]+ = " "$work/report_$corner.log" >> "$work/figures.txt" \
        || { echo "flow: no figures in $work/report_$corner.log"; exit 1; }
done

# Count routing and antenna violations
drc_report=$work/reports/ihp-sg13g2/zr_logic/base/5_route_drc.rpt
[ -f "$drc_report" ] || { echo "flow: no routing DRC report"; exit 1; }
echo "route drc_violations = $(grep -c 'violation type' "$drc_report" || true)" >> "$work/figures.txt"

# Combine the corners
awk '
    {
        if (!($2 in value) || $2 !~ /slack/ || $4 < value[$2]) {
            value[$2] = $4
        }
        seen[$2]++
    }
    END {
        need = "setup_slack_ns hold_slack_ns drc_violations antenna_violations leakage_na power_ua power_count_ua power_between_ua"
        count = split(need, names, " ")
        for (i = 1; i <= count; i++) {
            if (!(names[i] in value) || value[names[i]] !~ /^-?[0-9.]+$/) {
                print "flow: missing figure " names[i] > "/dev/stderr"
                exit 1
            }
        }
        if (seen["setup_slack_ns"] != 2 || seen["hold_slack_ns"] != 2) {
            print "flow: slack missing at a corner" > "/dev/stderr"
            exit 1
        }
        printf "setup_slack_ns = %s\n", value["setup_slack_ns"]
        printf "hold_slack_ns = %s\n", value["hold_slack_ns"]
        printf "violations = %d\n", value["drc_violations"] + value["antenna_violations"]
        printf "leakage_na = %s\n", value["leakage_na"]
        printf "power_ua = %s\n", value["power_ua"]
        printf "power_count_ua = %s\n", value["power_count_ua"]
        printf "power_between_ua = %s\n", value["power_between_ua"]
    }
' "$work/figures.txt"
