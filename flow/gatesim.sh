#!/bin/bash
# RTL testbench of sar_logic on a gate-level netlist, with the kit's cell models and no timing
set -euo pipefail

netlist=$1
out=$2
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

if [ ! -f "$netlist" ]; then
  echo "gatesim: no netlist $netlist" >&2
  exit 1
fi
mkdir -p "$out"

# the bench sets parameters that the netlist lacks, so rtl/tb/sar_logic_gates.sv stands in for it
sed 's/^module sar_logic\b/module sar_logic_gates/' "$netlist" > "$out/sar_logic_gates.v"

# Icarus warns about every ifnone path in the cell models' specify blocks, which it doesn't time anyway
if ! iverilog -g2012 -o "$out/sar_logic_gates_tb.vvp" "$out/sar_logic_gates.v" rtl/tb/sar_logic_gates.sv \
    rtl/tb/settling_dac.sv rtl/tb/sar_logic_tb.sv "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" 2> "$out/iverilog.log"; then
  grep -v 'sorry: ifnone' "$out/iverilog.log" >&2
  exit 1
fi

vvp -n "$out/sar_logic_gates_tb.vvp" | tee "$out/bench.log"
grep -q '^failures = 0$' "$out/bench.log" && grep -q '^unknown_outputs = 0$' "$out/bench.log"
