#!/usr/bin/env bash
# The model's testbench in Icarus Verilog and in Verilator; each must print "failures = 0".
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/model_check
rm -rf "$out"
mkdir -p "$out"
sources=(model/lingm_model.sv model/lingm_model_tb.sv)

iverilog -g2012 -o "$out/icarus.vvp" "${sources[@]}"
vvp -n "$out/icarus.vvp" > "$out/icarus.log"

verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module lingm_model_tb \
    -Mdir "$out/verilator" -o lingm_model_tb "${sources[@]}" > "$out/verilator_build.log"
"$out/verilator/lingm_model_tb" > "$out/verilator.log"

status=0
for simulator in icarus verilator; do
    line=$(grep -E '^failures = [0-9]+$' "$out/$simulator.log" || true)
    if [ -z "$line" ]; then
        echo "$simulator: no failure count in $out/$simulator.log" >&2
        status=1
        continue
    fi
    grep '^FAIL' "$out/$simulator.log" || true
    echo "$simulator: $line"
    [ "$line" = "failures = 0" ] || status=1
done
exit $status
