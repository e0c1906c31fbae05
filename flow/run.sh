#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=$(realpath "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}")
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
results=$run/orfs/results/ihp-sg13g2/kinrx_ctrl/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs")
for tool in make yosys openroad klayout iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# FLOW
rm -rf "$run/orfs"
"${orfs[@]}" >"$run/flow.log" 2>&1 || { tail -30 "$run/flow.log" >&2; echo "flow: the OpenROAD flow failed" >&2; exit 1; }

# TIMING AT BOTH CORNERS
"${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" >"$run/timing.log" 2>&1 \
  || { tail -30 "$run/timing.log" >&2; echo "flow: timing failed" >&2; exit 1; }

# DRC
# The density rules are left out. They apply to the whole chip after its fill, which a block of
# 65 um can't meet alone.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$run/drc.lyrdb" -rd densityRules=false \
  -rd threads=1 -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" >"$run/drc.log" 2>&1 \
  || { tail -30 "$run/drc.log" >&2; echo "flow: DRC failed" >&2; exit 1; }

# ROUTED NETLIST
iverilog -g2012 -o "$run/final.vvp" rtl/tb/kinrx_ctrl_tb.sv "$results/6_final.v" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
  >"$run/final_compile.log" 2>&1 || { cat "$run/final_compile.log" >&2; exit 1; }
vvp -n "$run/final.vvp" >"$run/final.log"
python3 circuit/make_ctrl.py --check "$results/6_final.v"

python3 -m kinrx.post.flow "$run"
