#!/usr/bin/env python3
"""Operating point bench"""
import os
import re
import subprocess
import sys

d = os.environ["SIGNOFF_DIR"]
root = os.getcwd()
cells = open(os.environ["SIGNOFF_NETLIST"]).read().lower().splitlines()

# subcircuit -> list of (instance, master)
subs, cur = {}, None
for line in cells:
    w = line.split()
    if not w:
        continue
    if w[0] == ".subckt":
        cur = w[1]
        subs[cur] = []
    elif w[0] == ".ends":
        cur = None
    elif cur and w[0].startswith("x"):
        master = next((t for t in w[1:] if t in subs or t.startswith("sky130_fd_pr__")), None)
        if master:
            subs[cur].append((w[0], master))
# the top's wiring (cells/hortherm.spice) is not a leaf cell: read ht_core there
top = open(os.path.join(root, "cells", "hortherm.spice")).read().lower()
core = re.search(r"\.subckt ht_core(.*?)\.ends", top, re.S).group(1)
subs["ht_core"] = [(ln.split()[0], ln.split()[-1]) for ln in core.splitlines()
                   if ln.strip().startswith("x")]

devs = []


def walk(sub, path):
    for inst, master in subs.get(sub, []):
        if master.startswith("sky130_fd_pr__") and "fet" in master:
            devs.append(("m." + ".".join(path + [inst]) + ".m" + master, master, path + [inst]))
        elif master in subs:
            walk(master, path + [inst])


walk("ht_core", ["xdut"])
if not devs:
    sys.exit("oppoint: no MOS found under ht_core")

vdd = float(os.environ["SIGNOFF_VDD"])
report = []
for code in (0, 64, 127):
    lines = [f"* oppoint at code {code}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.path.join(root, 'cells', 'hortherm.spice')}",
             f".include {os.path.join(root, 'benches', 'lib', 'conversion.sp')}",
             f"VDD VDD 0 {vdd}", f"Xcode VDD t6 t5 t4 t3 t2 t1 t0 ht_code code={code}"]
    lines += ["Xdut VDD 0 t6 t5 t4 t3 t2 t1 t0 clk VDD ht_core", ".control", "op"]
    for i, (name, _, _) in enumerate(devs):
        for p in ("vds", "vdsat", "vgs", "vth"):
            lines.append(f"let d{i}_{p} = @{name}[{p}]")
            lines.append(f'echo "d{i}_{p} = $&d{i}_{p}"')
    for n in ("vbp", "vrep", "vswref", "xamp.oa", "xamp.tail"):
        lines.append(f'echo "n_{n.replace(".", "_")} = $&v(xdut.{n})"')
    lines += [".endc", ".end"]
    print(f"oppoint: code {code}, operating point of {len(devs)} devices", file=sys.stderr)
    deck = os.path.join(d, f"oppoint_{code}.sp")
    open(deck, "w").write("\n".join(lines) + "\n")
    log = os.path.join(d, f"oppoint_{code}.log")
    r = subprocess.run(["ngspice", "-b", "-o", log, deck], capture_output=True, text=True)
    out = open(log).read()
    if r.returncode or re.search(r"error", out, re.I):
        sys.exit(f"oppoint: ngspice failed at code {code}, see {log}")
    val = {m.group(1): float(m.group(2))
           for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)", out, re.M)}
    worst = 1e9
    report.append(f"== code {code}: every MOS, Vds - Vdsat (PMOS: |Vds| - |Vdsat|), V")
    for i, (name, master, path) in enumerate(devs):
        try:
            vds, vdsat, vgs, vth = (val[f"d{i}_{p}"] for p in ("vds", "vdsat", "vgs", "vth"))
        except KeyError:
            sys.exit(f"oppoint: no operating point for {name}")
        m = abs(vds) - abs(vdsat)
        p = ".".join(path)
        # judged elsewhere or not by this rule: switches and idle devices (|Vds| < 20 mV), the
        # ring's loads (triode by design, judged by the load rule below), the converter's
        # inverters, the dummies, the reference's start-up branch and the DAC's power-up slew
        # helper (its sink is two long devices in series, the lower one in triode by design)
        exempt = (abs(vds) < 0.02 or re.search(r"\.xm[bd][np]$|xd2s\.xi|\.xd\d[np]$|xiref\.xms[pdi]$|xtdac\.xk", p))
        flag = ("  (exempt: switch, load, inverter or start-up)" if exempt
                else "  < 50 mV" if m < 0.05 else "")
        report.append(f"{'.'.join(path):28s} {master[14:]:14s} vds {vds:+.3f} vdsat {abs(vdsat):.3f} "
                      f"margin {m:+.3f}{flag}")
        if not exempt:
            worst = min(worst, m)
    vsw = vdd - val["n_vrep"]
    # replica's load: three units in series in each column act as one long load, so a column is
    # judged as the ring's load, from its top unit (source on VDD) against the whole swing; each
    # unit's own margin against its share of the swing is listed beside it
    report.append(f"== replica stage's load (ring's low level): Vsw = VDD - vrep = {vsw:.3f} V")
    load_worst = 1e9
    for i, (name, master, path) in enumerate(devs):
        p = ".".join(path)
        if p.startswith("xdut.xring.xr.xmb"):
            vsg, vt, vds = abs(val[f"d{i}_vgs"]), abs(val[f"d{i}_vth"]), abs(val[f"d{i}_vds"])
            line = f"{p:28s} unit Vsg - |Vt| - |Vds| = {vsg - vt - vds:+.3f} V"
            if re.search(r"\.xmb\d1\.", p + "."):
                load_worst = min(load_worst, vsg - vt - vsw)
                line += f"; column Vsg - |Vt| - Vsw = {vsg - vt - vsw:+.3f} V (rule >= +0.050)"
            report.append(line)
    if load_worst > 1e8:
        sys.exit("oppoint: no replica load units found under xdut.xring.xr")
    oa = val["n_xamp_oa"]
    vbp = val["n_vbp"]
    idx = {".".join(p): i for i, (_, _, p) in enumerate(devs)}
    # the second stage drives vbp: from the sink's Vdsat (XM7) to VDD less the common source's (XM6)
    lo = abs(val[f"d{idx['xdut.xamp.xm7']}_vdsat"])
    hi = vdd - abs(val[f"d{idx['xdut.xamp.xm6']}_vdsat"])
    report.append(f"== vbp = {vbp:.3f} V; ht_rbamp's output range (second stage) "
                  f"{lo:.3f} .. {hi:.3f} V: {vbp - lo:+.3f} V above the floor, {hi - vbp:+.3f} V "
                  f"below the top (rule >= 0.050 each side); first stage's output {oa:.3f} V")
    report.append(f"== worst margin of the conducting devices the budget binds: {worst:+.3f} V")
    print(f"margin_mv_code{code} = {1e3 * worst:.4g}")
    print(f"replica_load_mv_code{code} = {1e3 * load_worst:.4g}")
    print(f"vbp_floor_mv_code{code} = {1e3 * (vbp - lo):.4g}")
    print(f"vbp_top_mv_code{code} = {1e3 * (hi - vbp):.4g}")
open(os.path.join(d, "oppoint.txt"), "w").write(
    f"hortherm operating point, corner {os.environ['SIGNOFF_CORNER']}, {os.environ['SIGNOFF_TEMP']} C, "
    f"{vdd} V (benches/oppoint.py through `make oppoint`)\n" + "\n".join(report) + "\n")
