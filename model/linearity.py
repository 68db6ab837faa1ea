"""model linearity: the model's f over codes 0..127 at each corner's PARAMS, as a markdown table.

Usage: python3 model/linearity.py BUILD_DIR CORNER... ; reads BUILD_DIR/model_CORNER/**/params_CORNER.txt
(a model bench run), runs model/ht_ring_model_codes.sv in Icarus at 27 C and the PARAMS' vdd0, and
prints per corner: f at codes 0, 64, 127, the step per code (least and most, % of f at code 64) and
the worst deviation from the DAC's straight line through codes 0 and 127 (in steps and %).
"""
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def params_of(build, corner):
    hits = glob.glob(os.path.join(build, f"model_{corner}", "**", f"params_{corner}.txt"), recursive=True)
    if len(hits) != 1:
        sys.exit(f"linearity: {len(hits)} PARAMS files for {corner} under {build} (run the model bench)")
    vdd = None
    with open(hits[0]) as fh:
        for line in fh:
            if line.startswith("vdd0"):
                vdd = float(line.split("=")[1])
    if vdd is None:
        sys.exit(f"linearity: no vdd0 in {hits[0]}")
    return hits[0], vdd


def sweep(params, vdd, out_dir):
    vvp = os.path.join(out_dir, "codes.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "ht_ring_model_codes", f'-DHT_PARAMS="{params}"', "-o", vvp,
                    os.path.join(ROOT, "model", "ht_ring_model.sv"),
                    os.path.join(ROOT, "model", "ht_ring_model_codes.sv")], check=True)
    run = subprocess.run(["vvp", "-n", vvp, "+temp=27", f"+vdd={vdd}"], check=True,
                         capture_output=True, text=True)
    f = {}
    for line in run.stdout.splitlines():
        w = line.split()
        if len(w) == 2 and w[0].isdigit():
            f[int(w[0])] = float(w[1])
    if sorted(f) != list(range(128)):
        sys.exit(f"linearity: the code sweep at {params} gave {len(f)} codes, not 128")
    return [f[c] for c in range(128)]


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    build, corners = sys.argv[1], sys.argv[2:]
    print("| corner | vdd (V) | f code 0 (MHz) | f code 64 (MHz) | f code 127 (MHz) "
          "| step per code, % of f(64) | worst deviation from the line 0..127 |")
    print("|---|---|---|---|---|---|---|")
    for c in corners:
        params, vdd = params_of(build, c)
        f = sweep(params, vdd, os.path.dirname(params))
        steps = [f[i + 1] - f[i] for i in range(127)]
        line_step = (f[127] - f[0]) / 127.0
        dev = max(abs(f[i] - (f[0] + line_step * i)) for i in range(128))
        print(f"| {c} | {vdd:.2f} | {f[0] / 1e6:.3f} | {f[64] / 1e6:.3f} | {f[127] / 1e6:.3f} "
              f"| {100 * min(steps) / f[64]:.4f}..{100 * max(steps) / f[64]:.4f} "
              f"| {dev / line_step:.2e} steps ({100 * dev / f[64]:.2e} %) |")


if __name__ == "__main__":
    main()
