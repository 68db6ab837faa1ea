#!/usr/bin/env python3
"""Post-processing of the settle bench: reads settle.dat from the run's folder and prints
t_settle_us (latest of Iref within 1 %, swing within 1 %, ring period within 0.25 %, from the start of
the 1 us ramp), the three times, and vrep_err_mv, |vrep - vswref| averaged over the last 5 us."""
import os
import sys

path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.dat")
rows = []
with open(path) as f:
    head = f.readline().split()
    for line in f:
        w = line.split()
        if len(w) == len(head):
            rows.append([float(x) for x in w])
if len(rows) < 100:
    sys.exit(f"settle_post: {path} has {len(rows)} rows")
t = [r[0] for r in rows]
iref = [-r[1] for r in rows]
vdd = [r[2] for r in rows]
vrep = [r[3] for r in rows]
vswref = [r[4] for r in rows]
dp = [r[5] - r[6] for r in rows]
tend = t[-1]
tail = [i for i, x in enumerate(t) if x >= tend - 5e-6]


def mean(xs):
    return sum(xs) / len(xs)


def last_out(sig, final, band):
    """Time after which sig stays within band (fraction) of final."""
    tl = 0.0
    for x, s in zip(t, sig):
        if abs(s - final) > band * abs(final):
            tl = x
    return tl


i_fin = mean([iref[i] for i in tail])
sw = [v - r for v, r in zip(vdd, vrep)]
sw_fin = mean([sw[i] for i in tail])
t_i = last_out(iref, i_fin, 0.01)
t_s = last_out(sw, sw_fin, 0.01)

# ring period from interpolated rising crossings of ringp - ringn
cross = []
for k in range(1, len(t)):
    if dp[k - 1] < 0 <= dp[k]:
        cross.append(t[k - 1] + (t[k] - t[k - 1]) * (-dp[k - 1]) / (dp[k] - dp[k - 1]))
if len(cross) < 20:
    sys.exit(f"settle_post: the ring made {len(cross)} cycles")
per = [(b - a, b) for a, b in zip(cross, cross[1:])]
p_fin = mean([p for p, tb in per if tb >= tend - 5e-6])
t_p = 0.0
for p, tb in per:
    if abs(p - p_fin) > 0.0025 * p_fin:
        t_p = tb
err = abs(mean([vrep[i] - vswref[i] for i in tail]))
ts = max(t_i, t_s, t_p)
print(f"t_settle_us = {ts * 1e6:.4g}")
print(f"t_iref_us = {t_i * 1e6:.4g}")
print(f"t_swing_us = {t_s * 1e6:.4g}")
print(f"t_period_us = {t_p * 1e6:.4g}")
print(f"vrep_err_mv = {err * 1e3:.4g}")
print(f"f_final_mhz = {1e-6 / p_fin:.5g}")
