#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root="$PWD"
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"

work="$(realpath -m "${SIGNOFF_DIR:-build/flow}")"
results="$work/results/ihp-sg13g2/sampler/base"
reports="$work/reports/ihp-sg13g2/sampler/base"
logs="$work/logs/ihp-sg13g2/sampler/base"

# the flow skips steps whose results exist, so every run starts empty
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
mkdir -p "$work"

# stock flow up to its final report, without the GDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
        "$logs/6_report.log" >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# timing, one corner at a time
for corner in slow fast; do
    if ! STA_CORNER=$corner RESULTS_DIR="$results" \
            openroad -no_init -no_splash -threads 1 -exit flow/sta.tcl >"$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

python3 scripts/flow_report.py "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$logs/5_2_route.log" \
    "$work/sta_slow.log" "$work/sta_fast.log"
