#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=$(realpath "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}")
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for tool in make yosys openroad iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# SYNTHESIS
# The flow's own synthesis step, in this run's folder.
rm -rf "$run/orfs"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" synth >"$run/synth.log" 2>&1 \
  || { tail -20 "$run/synth.log" >&2; echo "logic: synthesis failed" >&2; exit 1; }
netlist=$run/orfs/results/ihp-sg13g2/kinrx_ctrl/base/1_2_yosys.v

# RTL AND GATES
iverilog -g2012 -o "$run/rtl.vvp" rtl/tb/kinrx_ctrl_tb.sv rtl/kinrx_ctrl.sv
vvp -n "$run/rtl.vvp" >"$run/rtl.log"
# The kit's models draw 'sorry' notes from Icarus about their specify blocks, which are not used.
iverilog -g2012 -o "$run/gates.vvp" rtl/tb/kinrx_ctrl_tb.sv "$netlist" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
  >"$run/gates_compile.log" 2>&1 || { cat "$run/gates_compile.log" >&2; exit 1; }
vvp -n "$run/gates.vvp" >"$run/gates.log"

python3 -m kinrx.post.logic "$run/rtl.log" "$run/gates.log"
