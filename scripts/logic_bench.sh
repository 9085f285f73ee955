#!/bin/sh
set -eu

benches=""
plusargs=""
for word in "$@"; do
    case "$word" in
        +*) plusargs="$plusargs $word" ;;
        *) benches="$benches $word" ;;
    esac
done
[ -n "$benches" ] || { echo "usage: scripts/logic_bench.sh BENCH... [+PLUSARG...], for tb/BENCH.sv" >&2; exit 2; }

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic_bench: $tool not found" >&2; exit 1; }
done

mkdir -p build/logic
for bench in $benches; do
    [ -f "tb/$bench.sv" ] || { echo "logic_bench: no tb/$bench.sv" >&2; exit 1; }
    rm -f "build/logic/$bench.vvp" "build/logic/$bench.log"

    # The testbench goes first, so the RTL takes its timescale.
    iverilog -g2012 -Wall -Wno-timescale -s "$bench" -o "build/logic/$bench.vvp" "tb/$bench.sv" rtl/sequencer.sv

    # A crash or a $stop ends the run with a non-zero status.
    status=0
    # shellcheck disable=SC2086
    vvp -N "build/logic/$bench.vvp" $plusargs > "build/logic/$bench.log" 2>&1 || status=$?
    cat "build/logic/$bench.log"
    [ "$status" -eq 0 ] || { echo "logic_bench: $bench ended with status $status" >&2; exit 1; }

    # The last line of the log is the bench's one figure.
    tail -n 1 "build/logic/$bench.log" | grep -Eq '^[a-z_]+ = [0-9]+$' \
        || { echo "logic_bench: $bench printed no figure on its last line" >&2; exit 1; }
done
