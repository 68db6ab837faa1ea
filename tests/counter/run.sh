#!/usr/bin/env bash
# counterbench: compiles and runs tests/counter/tb_counter.sv; prints its figure (failures = N).
# Builds into $SIGNOFF_DIR (under signoff) or build/counterbench. The model and its parameters are
# model/ht_ring_model.sv and model/params_tt.txt unless HT_MODEL / HT_MODEL_PARAMS name others;
# COUNTERBENCH_ARGS passes plusargs to the bench (+restart_under_reset).
set -euo pipefail
out=${SIGNOFF_DIR:-build/counterbench}
model=${HT_MODEL:-model/ht_ring_model.sv}
params=${HT_MODEL_PARAMS:-model/params_tt.txt}
mkdir -p "$out"
for f in "$model" "$params" rtl/ht_counter.sv rtl/ht_clkgate.sv tests/counter/tb_counter.sv; do
  test -s "$f" || { echo "counterbench: missing $f" >&2; exit 1; }
done
iverilog -g2012 -s tb_counter -DHT_MODEL_PARAMS="\"$params\"" -o "$out/tb_counter.vvp" \
  tests/counter/tb_counter.sv "$model" rtl/ht_counter.sv rtl/ht_clkgate.sv
vvp -n "$out/tb_counter.vvp" ${COUNTERBENCH_ARGS:-} > "$out/tb_counter.log" 2>&1 || { cat "$out/tb_counter.log"; exit 1; }
cat "$out/tb_counter.log"
# the bench's last word must be its figure; anything else is a run that did not finish
grep -qE '^failures = [0-9]+$' "$out/tb_counter.log" || { echo "counterbench: no figure printed" >&2; exit 1; }
