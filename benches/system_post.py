#!/usr/bin/env python3
"""System bench post-processing: count against clk_ring's edges in the conversion's window.

Reads system.dat (written by the deck, with wr_vecnames) and the count from run.log in SIGNOFF_DIR.
The window is found in the waveform: the first rising edge of clk_ref with start high samples the
start; the window opens at the next rising edge and closes 2^k rising edges later (k from the k pins).
Prints edges_in_window, count_error = |count - edges| and done_ok (1 when done is high and fault low
at the end of the run). Fails when the run has no count, no start or too few reference edges.
"""
import os
import re
import sys

d = os.environ.get("SIGNOFF_DIR", ".")
with open(os.path.join(d, "system.dat")) as f:
    head = f.readline().split()
    col = {name.lower(): i for i, name in enumerate(head)}
    rows = [[float(x) for x in line.split()] for line in f if len(line.split()) == len(head)]
if len(rows) < 2:
    sys.exit("system_post: system.dat has no rows")


def v(row, name):
    return row[col[f"v({name})"]]


log = open(os.path.join(d, "run.log")).read()
m = re.search(r"^count\s*=\s*([0-9.eE+-]+)", log, re.M)
if not m:
    sys.exit("system_post: no count in run.log")
count = round(float(m.group(1)))


def rising(name):
    out = []
    for a, b in zip(rows, rows[1:]):
        th = 0.5 * v(b, "vdd")
        if v(a, name) < th <= v(b, name):
            # interpolated crossing time
            t = a[0] + (b[0] - a[0]) * (th - v(a, name)) / (v(b, name) - v(a, name))
            out.append((t, b))
    return out


ref = rising("clk_ref")
go = [i for i, (t, row) in enumerate(ref) if v(row, "start") > 0.5 * v(row, "vdd")]
if not go:
    sys.exit("system_post: no rising edge of clk_ref with start high")
i0 = go[0]
row0 = ref[i0][1]
k = sum(1 << b for b in range(4) if v(row0, f"k{b}") > 0.5 * v(row0, "vdd"))
if i0 + 1 + (1 << k) >= len(ref):
    sys.exit(f"system_post: the run ends before the window of 2^{k} reference cycles closes")
t0, t1 = ref[i0 + 1][0], ref[i0 + 1 + (1 << k)][0]
edges = sum(1 for t, _ in rising("clk_ring") if t0 <= t < t1)
end = rows[-1]
done = v(end, "done") > 0.5 * v(end, "vdd")
fault = v(end, "fault") > 0.5 * v(end, "vdd")
print(f"window_from_us = {t0 * 1e6:.4f}")
print(f"window_to_us = {t1 * 1e6:.4f}")
print(f"edges_in_window = {edges}")
print(f"count_error = {abs(count - edges)}")
print(f"done_ok = {1 if (done and not fault) else 0}")
