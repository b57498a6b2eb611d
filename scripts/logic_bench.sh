#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

run() {
    local bench="$1" figure="$2"
    iverilog -g2012 -o "$work/$bench.vvp" "benches/logic/$bench.sv" rtl/sampler.sv
    vvp -n "$work/$bench.vvp" >"$work/$bench.log"
    # a run that ends without its figure counts as failed
    grep -E "^$figure = [0-9]+$" "$work/$bench.log" || { echo "$bench printed no $figure" >&2; exit 1; }
}

run sampler_tb failures
run sampler_reset_tb unknown_outputs
