#!/usr/bin/env python3
"""Post-processing of the system bench: counts the rising edges of clk_ring inside the conversion's
window (5.5 us to 21.5 us, the 16 reference cycles after the start pulse) from system.dat, and prints
count_error = |count - edges| (count from the run's log), with edges_in_window, and done_ok
(1 when done is high and fault low at the end of the run)."""
import os
import re
import sys

d = os.environ.get("SIGNOFF_DIR", ".")
rows = []
with open(os.path.join(d, "system.dat")) as f:
    head = f.readline().split()
    for line in f:
        w = line.split()
        if len(w) == len(head):
            rows.append([float(x) for x in w])
log = open(os.path.join(d, "run.log")).read()
m = re.search(r"^count = ([0-9.eE+-]+)", log, re.M)
if not m:
    sys.exit("system_post: no count in run.log")
count = float(m.group(1))
t0, t1 = 5.5e-6, 21.5e-6
edges = 0
for a, b in zip(rows, rows[1:]):
    th = 0.5 * b[4]
    if a[1] < th <= b[1] and t0 <= b[0] < t1:
        edges += 1
done = rows[-1][2] > 0.5 * rows[-1][4]
fault = rows[-1][3] > 0.5 * rows[-1][4]
print(f"edges_in_window = {edges}")
print(f"count_error = {abs(count - edges):g}")
print(f"done_ok = {1 if (done and not fault) else 0}")
