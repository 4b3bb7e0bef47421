#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$SIGNOFF_DIR/orfs"
mkdir -p "$work"
cd "$work"

# Yosys and abc write their scratch files under TMPDIR.
export TMPDIR=/tmp

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

flow_variable() {
    local value
    value="$("${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p")"
    if [ -z "$value" ]; then
        echo "the flow does not define $1" >&2
        exit 1
    fi
    echo "$value"
}

# PLACE AND ROUTE
if ! "${flow[@]}" > "$SIGNOFF_DIR/flow.log" 2>&1; then
    tail -n 40 "$SIGNOFF_DIR/flow.log" >&2
    echo "the OpenROAD flow failed, see flow.log" >&2
    exit 1
fi

results="$(flow_variable RESULTS_DIR)"
reports="$(flow_variable REPORTS_DIR)"
logs="$(flow_variable LOG_DIR)"
rcx_rules="$(flow_variable RCX_RULES)"
slow_libraries="$(flow_variable SLOW_LIB_FILES)"

# SIGN-OFF TIMING
# Each corner is timed in its own session with only its own library loaded.
for corner in slow fast; do
    libraries="$(flow_variable "${corner^^}_LIB_FILES")"
    if ! FINAL_ODB="$results/6_final.odb" CORNER_LIBS="$libraries" SDC_PATH="$root/flow/lingm_seq.sdc" \
        RCX_RULES="$rcx_rules" openroad -exit -no_init -threads 1 "$root/flow/final_timing.tcl" \
        > "$SIGNOFF_DIR/timing_$corner.log" 2>&1; then
        tail -n 20 "$SIGNOFF_DIR/timing_$corner.log" >&2
        echo "timing at the $corner corner failed" >&2
        exit 1
    fi
done

# GATE-LEVEL BENCH
# The sequencer's own bench on the routed netlist. Icarus stops on the cells' ifnone edge
# paths, so their specify blocks are left out and the run has no delays.
netlist="$results/6_final.v"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
gate=("$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$netlist" "$root/model/lingm_model.sv"
      "$root/benches/seq/lingm_seq_tb.sv")
if ! iverilog -g2012 -gno-specify -o "$SIGNOFF_DIR/gate.vvp" "${gate[@]}" > "$SIGNOFF_DIR/gate_build.log" 2>&1 \
    || ! vvp -n "$SIGNOFF_DIR/gate.vvp" > "$SIGNOFF_DIR/gate_run.log" 2>&1; then
    tail -n 20 "$SIGNOFF_DIR"/gate_*.log >&2
    echo "the gate-level bench failed" >&2
    exit 1
fi

python3 "$root/flow/flow_figures.py" \
    --drc-report "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" \
    --slow "$SIGNOFF_DIR/timing_slow.log" \
    --fast "$SIGNOFF_DIR/timing_fast.log" \
    --gate-log "$SIGNOFF_DIR/gate_run.log"

# OUTPUT DRIVERS
liberty=()
for library in $slow_libraries; do
    liberty+=(--liberty "$library")
done
python3 "$root/flow/output_drivers.py" --netlist "$netlist" --port en --port ready "${liberty[@]}"
