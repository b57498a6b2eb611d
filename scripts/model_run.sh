#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: model_run.sh PARAMS OUTDIR" >&2
    exit 1
fi
params="$(realpath "$1")"
out="$2"
root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$out"

# -1 dBFS of the 200 mV full scale in bin 501 of 1024, 244.63 MHz
length=1024
tone_bin=501
amplitude_mv=$(awk 'BEGIN { printf "%.6f", 200 * 10 ^ (-1 / 20) }')
frequency_mhz=$(awk -v bin=$tone_bin -v record=$length 'BEGIN { printf "%.10f", 500 * bin / record }')

iverilog -g2012 -o "$out/flash_adc.vvp" "$root/model/flash_adc.sv" "$root/model/flash_adc_tb.sv" "$root/rtl/sampler.sv"

# vvp exits non-zero on $fatal, and a run that ends without its last line counts as failed too
if ! vvp -n "$out/flash_adc.vvp" +params="$params" +out="$out/uniform.txt" +samples=$length \
        +amplitude_mv="$amplitude_mv" +frequency_mhz="$frequency_mhz" >"$out/uniform.log" \
        || ! grep -qx "samples = $length" "$out/uniform.log"; then
    cat "$out/uniform.log" >&2
    echo "model_run: the model run failed" >&2
    exit 1
fi

python3 "$root/scripts/model_sndr.py" "$out/uniform.txt" --length $length --bin $tone_bin
