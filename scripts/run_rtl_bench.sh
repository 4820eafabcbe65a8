#!/usr/bin/env bash
# Deglitch counter testbench on the RTL and on the synthesised gates
set -euo pipefail

cd "$(dirname "$0")/.."

cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rtl_dir=build/rtl_bench
gates_dir=build/gates_bench
mkdir -p "$rtl_dir" "$gates_dir"

require_figures() {
  local log=$1
  local figure
  for figure in failures reset_unknowns; do
    if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
      echo "error: no $figure line in $log" >&2
      exit 1
    fi
  done
}

# RTL
iverilog -g2012 -Wall -Wno-timescale -o "$rtl_dir/tb.vvp" \
  rtl/tb_bor_deglitch.sv rtl/bor_deglitch.sv
vvp -n "$rtl_dir/tb.vvp" | tee "$rtl_dir/run.log"
require_figures "$rtl_dir/run.log"

# Gates with the kit's cell models
# The cell models' specify blocks draw "sorry" notes from Icarus, which ignores
# them, so the compile log is kept apart.
# The gate netlist comes from the build (make), so that no bench rewrites a file that others read.
if [ ! -f build/bor_deglitch_gates.v ] || [ build/bor_deglitch_gates.v -ot rtl/bor_deglitch.sv ]; then
  echo "error: build/bor_deglitch_gates.v is missing or older than the RTL; run make first" >&2
  exit 1
fi
iverilog -g2012 -o "$gates_dir/tb.vvp" \
  rtl/tb_bor_deglitch.sv build/bor_deglitch_gates.v \
  "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" > "$gates_dir/compile.log" 2>&1 \
  || { cat "$gates_dir/compile.log" >&2; exit 1; }
vvp -n "$gates_dir/tb.vvp" > "$gates_dir/run.log"
require_figures "$gates_dir/run.log"
sed -En 's/^(failures|reset_unknowns) = /gates_\1 = /p' "$gates_dir/run.log"
