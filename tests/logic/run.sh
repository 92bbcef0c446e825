#!/usr/bin/env bash
# ZARIN-RATIO logic bench and reset test
set -u -o pipefail

build=${1:-build/logic}
failures=0
unknown_outputs=0
status=0

# Mark a run that could not be judged
broken() {
    echo "FAIL: $1"
    failures=$((failures + 1))
    status=1
}

# Run one self-checking testbench and add up its failed checks
run_bench() {
    local name=$1
    shift
    local log=$build/$name.log
    echo "running $name"
    vvp -n "$@" 2>&1 | tee "$log" | grep -v '\$finish called'
    local failed
    failed=$(sed -n 's/^.* [0-9]* checks, \([0-9]*\) failed$/\1/p' "$log" | tail -1)
    if [ -z "$failed" ]; then
        broken "$name ended without its tally"
    else
        failures=$((failures + failed))
    fi
}

# Run the model on a bad input, which must stop with the given message
expect_fatal() {
    local name=$1 message=$2
    shift 2
    local log=$build/$name.log
    echo "running $name, which must stop"
    if vvp -n "$@" > "$log" 2>&1; then
        echo "FAIL: $name ran to the end"
        failures=$((failures + 1))
    elif ! grep -q "FATAL.*$message" "$log"; then
        echo "FAIL: $name stopped without '$message'"
        tail -3 "$log"
        failures=$((failures + 1))
    fi
}

mkdir -p "$build"
for image in zr_model_tb_table zr_model_tb_gap zr_logic_tb_nominal zr_logic_tb_mismatch zr_logic_tb_saturate \
             zr_reset_tb_nominal zr_model_top_nominal zr_model_top_stall; do
    [ -f "$build/$image" ] || broken "$build/$image is missing"
done

# Model equations, and its check of the table
run_bench model_table "$build/zr_model_tb_table"
expect_fatal model_gap "ring B at 85 C and 0.1 V has 0 MHz" "$build/zr_model_tb_gap"

# Model, control and trim unit together
for name in nominal mismatch saturate; do
    run_bench "logic_$name" "$build/zr_logic_tb_$name" +case=$name
done

# Model run used by the model bench, in both windows
check_model_run() {
    local window=$1 codes=$2
    local log=$build/model_top_$window.log
    echo "running the model run, win $window"
    vvp -n "$build/zr_model_top_nominal" +win=$window $top_settings > "$log" 2>&1
    if ! grep -q '^conversions = 2$' "$log"; then
        broken "model run, win $window, ended without its count (see $log)"
    elif [ "$(grep -cE "^code = ($codes) code_win = $window temp_word = -?[0-9]+\$" "$log")" != 2 ]; then
        echo "FAIL: model run, win $window, printed codes$(awk '/^code/ {printf " %s", $3}' "$log") outside $codes"
        failures=$((failures + 1))
    fi
}

top_settings="+temp_c=27 +gain=12000 +offset=-4368 +conversions=2"
check_model_run 0 "204|205|206"
check_model_run 1 "3276|3277|3278"
expect_fatal model_top_no_plusarg "+conversions=<n> is missing" "$build/zr_model_top_nominal" \
    +temp_c=27 +win=0 +gain=0 +offset=0
expect_fatal model_top_stall "DONE did not toggle within 768 REF periods" "$build/zr_model_top_stall" +win=0 $top_settings

# Reset test. A run that ends early counts every sample it missed as unknown.
echo "running reset"
log=$build/reset.log
vvp -n "$build/zr_reset_tb_nominal" 2>&1 | tee "$log" | grep -v '\$finish called'
tally=$(sed -n 's/^reset test: [0-9]* checks, \([0-9]*\) failed, \([0-9]*\) unknown output bits.*$/\1 \2/p' "$log")
if [ -n "$tally" ]; then
    failures=$((failures + ${tally% *}))
    unknown_outputs=${tally#* }
else
    layout=$(sed -n 's/^reset test: \([0-9]*\) samples of \([0-9]*\) output bits$/\1 \2/p' "$log")
    if [ -n "$layout" ]; then
        unknown_outputs=$(( ${layout% *} * ${layout#* } ))
    else
        unknown_outputs=1
    fi
    broken "reset test ended without its tally"
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
exit $status
