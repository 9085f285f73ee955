#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$root/build/flow
config=$root/flow/config.mk
kit_lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

run() {
    # TOOLS
    for tool in make yosys openroad sta iverilog vvp python3; do
        command -v "$tool" >/dev/null || fail "missing tool: $tool"
    done
    [ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'"
    [ -d "$kit_lib" ] || fail "no sky130_fd_sc_hd Liberty under $kit_lib"
    [ -f tb/sequencer_tb.sv ] || fail "no logic bench tb/sequencer_tb.sv for the power's activity"
    export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

    # STOCK FLOW
    # Yosys's abc can hang with a long TMPDIR, so the flow gets /tmp.
    rm -rf "$out"
    mkdir -p "$out"
    orfs() {
        TMPDIR=/tmp make --no-print-directory -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" "$@"
    }
    orfs > "$out/flow.log" 2>&1 || { tail -n 30 "$out/flow.log"; fail "the OpenROAD flow stopped, see $out/flow.log"; }
    flow_variable() {
        orfs -s "print-$1" | sed -n "s/^$1: //p"
    }
    results=$(flow_variable RESULTS_DIR)
    logs=$(flow_variable LOG_DIR)
    export RESULTS_DIR=$results
    export SLOW_LIB_FILES=$(flow_variable SLOW_LIB_FILES)
    export FAST_LIB_FILES=$(flow_variable FAST_LIB_FILES)
    for file in 6_final.v 6_final.spef 6_final.sdc; do
        [ -s "$results/$file" ] || fail "the flow left no $results/$file"
    done

    # TIMING
    sta -no_init -no_splash -exit flow/timing.tcl > "$out/timing.log" 2>&1 || { cat "$out/timing.log"; fail "timing stopped"; }

    # ACTIVITY
    # The logic bench dumps the sequencer in normal mode for its VCD. Its log
    # stays out of this script's output, whose figures are the flow's.
    rm -f "$out/sequencer.vcd"
    sh scripts/logic_bench.sh sequencer_tb +vcd="$out/sequencer.vcd" > "$out/bench.log" 2>&1 \
        || { tail -n 30 "$out/bench.log"; fail "the logic bench stopped"; }
    [ -s "$out/sequencer.vcd" ] || fail "the logic bench wrote no VCD"
    python3 scripts/vcd_activity.py "$out/sequencer.vcd" sequencer_tb.dut "$out/activity.txt"

    # POWER
    POWER_LIB_FILES=$kit_lib/sky130_fd_sc_hd__tt_025C_1v80.lib ACTIVITY=$out/activity.txt \
        sta -no_init -no_splash -exit flow/power.tcl > "$out/power.log" 2>&1 || { cat "$out/power.log"; fail "power stopped"; }

    # FIGURES
    python3 scripts/flow_figures.py --timing "$out/timing.log" --route "$logs/5_2_route.log" \
        --power "$out/power.log" --metrics "$logs/6_report.json"
}

TIMEFORMAT="flow: %R s wall, %U s user and %S s system CPU"
time run
