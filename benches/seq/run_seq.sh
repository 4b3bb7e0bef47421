#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="$SIGNOFF_DIR/seq"
rm -rf "$out"
mkdir -p "$out"

bench=("$root/rtl/lingm_seq.sv" "$root/model/lingm_model.sv" "$root/benches/seq/lingm_seq_tb.sv")
reset=("$root/rtl/lingm_seq.sv" "$root/benches/seq/lingm_seq_reset_tb.sv")

step() {
    local what="$1" log="$2"
    shift 2
    if ! "$@" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "$what failed, see $log" >&2
        exit 1
    fi
}

# ICARUS
step "Icarus build of the bench" "$out/icarus_build.log" iverilog -g2012 -o "$out/bench.vvp" "${bench[@]}"
step "Icarus run of the bench" "$out/icarus.log" vvp -n "$out/bench.vvp"
step "Icarus build of the reset test" "$out/reset_build.log" iverilog -g2012 -o "$out/reset.vvp" "${reset[@]}"
step "Icarus run of the reset test" "$out/reset.log" vvp -n "$out/reset.vvp"

# VERILATOR
# The RTL carries no timescale of its own, which Verilator refuses beside modules that do.
step "Verilator build of the bench" "$out/verilator_build.log" \
    verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -j 2 --top-module lingm_seq_tb \
    -Mdir "$out/verilator" -o lingm_seq_tb "${bench[@]}"
step "Verilator run of the bench" "$out/verilator.log" "$out/verilator/lingm_seq_tb"

python3 "$root/benches/seq/seq_results.py" \
    --bench "$out/icarus.log" --bench "$out/verilator.log" --reset "$out/reset.log"
