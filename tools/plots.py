#!/usr/bin/env python3
"""Datasheet curves: small PNGs in doc/ from a sign-off run's bench logs and the lock-range record.

Usage: tools/plots.py SPEC_DIR LOCKRANGE_CSV OUT_DIR
SPEC_DIR is build/signoff/hortherm/spec of a `signoff run` (tempsweep and supply runs at tt, ss, ff);
LOCKRANGE_CSV is the lockrange bench's lockrange.csv. Writes freq_temp.png, error_temp.png,
supply.png and ripple_detuning.png. Needs matplotlib (`make plots` installs Debian's)."""
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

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


def small(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(out, name), dpi=90)
    plt.close(fig)


fig, ax = plt.subplots(figsize=(5.2, 3.4))
for c, label in CORNERS:
    pts = tempsweep(c)
    ax.plot([p[0] for p in pts], [p[1] / 1e6 for p in pts], marker=".", label=label)
ax.set_xlabel("temperature, C")
ax.set_ylabel("ring frequency, MHz")
ax.set_title("Trimmed at 27 C (extracted ring)")
ax.grid(True, alpha=0.3)
ax.legend(fontsize=8)
small(fig, "freq_temp.png")

fig, ax = plt.subplots(figsize=(5.2, 3.4))
for c, label in CORNERS:
    pts = tempsweep(c)
    ax.plot([p[0] for p in pts], [p[2] for p in pts], marker=".", label=label)
for y in (-5, 5):
    ax.axhline(y, color="grey", lw=0.8, ls="--")
ax.set_xlabel("temperature, C")
ax.set_ylabel("reading error, C")
ax.set_title("Error against the nominal curve after trim")
ax.grid(True, alpha=0.3)
ax.legend(fontsize=8)
small(fig, "error_temp.png")

fig, ax = plt.subplots(figsize=(5.2, 3.4))
for c, label in CORNERS:
    rows = re.findall(r"^VDD=([0-9.]+) V: f=(\S+) Hz", bench_log("supply", c), re.M)
    if len(rows) < 3:
        sys.exit(f"plots: supply at {c} has {len(rows)} points")
    v = [float(a) for a, _ in rows]
    f = [float(b) for _, b in rows]
    mid = f[len(f) // 2]
    ax.plot(v, [100.0 * (x / mid - 1.0) for x in f], marker=".", label=label)
ax.set_xlabel("VDD, V")
ax.set_ylabel("frequency change, %")
ax.set_title("Static supply, trimmed, at each corner's temperature")
ax.grid(True, alpha=0.3)
ax.legend(fontsize=8)
small(fig, "supply.png")

rows = list(csv.DictReader(open(lockcsv)))
if not rows:
    sys.exit(f"plots: {lockcsv} has no rows")
fig, ax = plt.subplots(figsize=(5.2, 3.4))
for n in sorted({r["ratio"] for r in rows}):
    pts = sorted((float(r["detuning_pct"]), float(r["shift_c"])) for r in rows if r["ratio"] == n)
    ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", label=f"{n}:1")
for y in (-1, 1):
    ax.axhline(y, color="grey", lw=0.8, ls="--")
ax.set_xlabel("detuning from n x f_ring = 50 MHz, %")
ax.set_ylabel("mean shift under ripple, C")
ax.set_title("100 mVpp, 50 MHz ripple (tt, 27 C)")
ax.grid(True, alpha=0.3)
ax.legend(fontsize=8)
small(fig, "ripple_detuning.png")
