#!/usr/bin/env bash
# resettest: tests/reset/tb_reset.sv on the RTL and on the gate netlist (build/ht_counter.v from
# `make counter`, on the kit's functional models at zero delay); prints unknown_outputs = N (both
# together) and wrong_outputs = N. Builds into $SIGNOFF_DIR (under signoff) or build/resettest.
set -euo pipefail
out=${SIGNOFF_DIR:-build/resettest}
hd=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"
for f in rtl/ht_counter.sv rtl/ht_clkgate.sv build/ht_counter.v tests/reset/tb_reset.sv "$hd/primitives.v" "$hd/sky130_fd_sc_hd.v"; do
  test -s "$f" || { echo "resettest: missing $f (make counter builds the netlist)" >&2; exit 1; }
done
for f in rtl/ht_counter.sv rtl/ht_clkgate.sv; do
  test build/ht_counter.v -nt "$f" || { echo "resettest: build/ht_counter.v is older than $f: run make counter" >&2; exit 1; }
done
# the kit's models warn about an undefined UNIT_DELAY: compiler messages go to a log, shown on failure
iverilog -g2012 -s tb_reset -o "$out/reset_rtl.vvp" tests/reset/tb_reset.sv rtl/ht_counter.sv rtl/ht_clkgate.sv \
  > "$out/compile_rtl.log" 2>&1 || { cat "$out/compile_rtl.log"; exit 1; }
iverilog -g2012 -DFUNCTIONAL -s tb_reset -o "$out/reset_gates.vvp" tests/reset/tb_reset.sv build/ht_counter.v \
  "$hd/primitives.v" "$hd/sky130_fd_sc_hd.v" > "$out/compile_gates.log" 2>&1 || { cat "$out/compile_gates.log"; exit 1; }
total=0 wrong=0
for view in rtl gates; do
  vvp -n "$out/reset_$view.vvp" > "$out/reset_$view.log" 2>&1 || { cat "$out/reset_$view.log"; exit 1; }
  sed -n "s/^FAIL /FAIL $view /p" "$out/reset_$view.log"
  u=$(sed -n 's/^unknowns = \([0-9]\+\)$/\1/p' "$out/reset_$view.log")
  w=$(sed -n 's/^wrong = \([0-9]\+\)$/\1/p' "$out/reset_$view.log")
  [[ -n "$u" && -n "$w" ]] || { echo "resettest: the $view run printed no result" >&2; cat "$out/reset_$view.log" >&2; exit 1; }
  total=$((total + u)) wrong=$((wrong + w))
done
echo "unknown_outputs = $total"
echo "wrong_outputs = $wrong"
