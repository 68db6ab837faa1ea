#!/usr/bin/env python3
"""Datasheet curves"""
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# a sign-off run's spec folder, the lock-range record (or "-") and the output folder
if len(sys.argv) != 4:
    sys.exit("usage: plots.py SPEC_DIR LOCKRANGE_CSV|- OUT_DIR")
spec, lockcsv, out = sys.argv[1:4]
CORNERS = [("tt", "tt, 1.8 V"), ("ss", "ss, 1.62 V, R C high"), ("ff", "ff, 1.98 V, R C low")]


def bench_log(bench, corner):
    path = os.path.join(spec, bench, corner, "bench.log")
    if not os.path.exists(path):
        sys.exit(f"plots: no {path}")
    return open(path).read()


def tempsweep(corner):
    rows = re.findall(r"^T=\s*(-?\d+) C: f=(\S+) Hz, reading error ([-+0-9.]+) C", bench_log("tempsweep", corner), re.M)
    if len(rows) < 10:
        sys.exit(f"plots: tempsweep at {corner} has {len(rows)} points")
    return [(float(t), float(f), float(e)) for t, f, e in rows]


def plot(name, title, xlabel, ylabel, lines, guides=()):
    """One small figure: lines is a list of (label, xs, ys); guides are dashed horizontal limits."""
    fig, ax = plt.subplots(figsize=(5.2, 3.4))
    for label, xs, ys in lines:
        ax.plot(xs, ys, marker=".", label=label)
    for y in guides:
        ax.axhline(y, color="grey", lw=0.8, ls="--")
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, name), dpi=90)
    plt.close(fig)


sweeps = [(label, tempsweep(c)) for c, label in CORNERS]
plot("freq_temp.png", "Trimmed at 27 C (extracted ring)", "temperature, C", "ring frequency, MHz",
     [(label, [p[0] for p in pts], [p[1] / 1e6 for p in pts]) for label, pts in sweeps])
plot("error_temp.png", "Error against the nominal curve after trim", "temperature, C", "reading error, C",
     [(label, [p[0] for p in pts], [p[2] for p in pts]) for label, pts in sweeps], (-5, 5))

lines = []
for c, label in CORNERS:
    rows = re.findall(r"^VDD=([0-9.]+) V: f=(\S+) Hz", bench_log("supply", c), re.M)
    if len(rows) < 3:
        sys.exit(f"plots: supply at {c} has {len(rows)} points")
    f = [float(b) for _, b in rows]
    mid = f[len(f) // 2]
    lines.append((label, [float(a) for a, _ in rows], [100.0 * (x / mid - 1.0) for x in f]))
plot("supply.png", "Static supply, trimmed, at each corner's temperature", "VDD, V", "frequency change, %", lines)

# ripple against detuning, unless the lock-range record is left out ("-")
if lockcsv == "-":
    print("plots: no lock-range record given, ripple_detuning.png left as it is")
    sys.exit(0)
rows = list(csv.DictReader(open(lockcsv)))
if not rows:
    sys.exit(f"plots: {lockcsv} has no rows")
lines = []
for n in sorted({r["ratio"] for r in rows}):
    pts = sorted((float(r["detuning_pct"]), float(r["shift_c"])) for r in rows if r["ratio"] == n)
    lines.append((f"{n}:1", [p[0] for p in pts], [p[1] for p in pts]))
plot("ripple_detuning.png", "100 mVpp, 50 MHz ripple (tt, 27 C)", "detuning from n x f_ring = 50 MHz, %",
     "mean shift under ripple, C", lines, (-1, 1))
