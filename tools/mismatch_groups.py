"""Mismatch by device group"""
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys

KIT_FETS = "libs.tech/combined/continuous/models_fet.spice"

# Groups: name, description
GROUPS = [
    ("replica_loads", "the replica stage's loads"),
    ("replica_tails", "the replica stage's tail units"),
    ("ring_loads", "the ring's ten loads"),
    ("ring_tails", "the ring's tail units"),
    ("ring_pairs", "the ring's input pairs, dummies and node capacitors"),
    ("bias", "ht_iref, ht_tdac, ht_rbamp and ht_d2s"),
]


def scaled_models(out):
    """A copy of the kit's FET models whose mismatch term each instance can scale by mm."""
    path = os.path.join(out, "models_fet_mm.spice")
    with open(os.path.join(os.environ["PDK_ROOT"], "sky130A", KIT_FETS)) as fh:
        text = fh.read()
    text, subckts = re.subn(r"(?m)^(\.subckt\s+sky130_fd_pr__\S+\s+d g s b(?: sub)?\b.*)$", r"\1 mm=1", text)
    term = "mismatch_factor*MC_MM_SWITCH*AGAUSS"
    if subckts == 0 or term not in text:
        sys.exit("mismatch_groups: the kit's FET models have no mismatch term to scale")
    with open(path, "w") as fh:
        fh.write(text.replace(term, "mm*" + term))
    return path


def subckts(lines):
    """(subcircuit, words) for every device line."""
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx" and any(w.startswith("sky130_fd_pr__") for w in words):
            yield name, words


def classify(lines):
    """Group of each device line of the extracted ring and the other blocks, by line number."""
    if any(name == "ht_ring_stage" for name, _ in subckts(lines)):
        sys.exit("mismatch_groups: the ring is a schematic (shared stage subcircuit); run on the extracted ring")
    replica_nets = {"xr_tail"}
    for name, words in subckts(lines):
        nodes = [w.lower() for w in words[1:5]]
        if name == "ht_ring" and nodes[1] == "vbnc" and "xr_tail" in (nodes[0], nodes[2]):
            replica_nets.add(nodes[2] if nodes[0] == "xr_tail" else nodes[0])
    groups = {}
    name = None
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            continue
        if not words or not name or words[0][0] not in "Xx" or not any(w.startswith("sky130_fd_pr__") for w in words):
            continue
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        nodes = [w.lower() for w in words[1:5]]
        if name != "ht_ring":
            groups[number] = "bias"
        elif "pfet" in model and nodes[1] == "vbp":
            replica = "vrep" in (nodes[0], nodes[2]) or any(n.startswith("xr_") for n in (nodes[0], nodes[2]))
            groups[number] = "replica_loads" if replica else "ring_loads"
        elif "nfet" in model and nodes[1] in ("vbn", "vbnc"):
            groups[number] = "replica_tails" if replica_nets & {nodes[0], nodes[2]} else "ring_tails"
        else:
            groups[number] = "ring_pairs"
    return groups


def frequency(log):
    with open(log) as fh:
        for line in fh:
            found = re.match(r"\s*fr\s*=\s*(\S+)", line)
            if found:
                return float(found.group(1))
    raise RuntimeError(f"mismatch_groups: no frequency in {log}")


def run_variant(sample_dir, out, models, group, decks, init):
    with open(os.path.join(sample_dir, "cells.spice")) as fh:
        lines = fh.read().split("\n")
    groups = classify(lines)
    folder = os.path.join(out, os.path.basename(sample_dir))
    os.makedirs(folder, exist_ok=True)
    cells = os.path.join(folder, f"cells.{group}.spice")
    with open(cells, "w") as fh:
        fh.write("\n".join(line + " mm=0" if groups.get(n) == group else line for n, line in enumerate(lines)))
    with open(os.path.join(sample_dir, "header.spice")) as fh:
        header_text = fh.read()
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as fh:
        fh.write(re.sub(r"\S*/" + re.escape(KIT_FETS), models, header_text))
    slopes = []
    for deck in decks:
        with open(os.path.join(sample_dir, deck)) as fh:
            text = fh.read()
        text = re.sub(r"\.include \S*/header\.spice", ".include " + header, text)
        text = re.sub(r"\.include \S*/cells\.spice", ".include " + cells, text)
        path = os.path.join(folder, f"{group}.{deck}")
        with open(path, "w") as fh:
            fh.write(text)
        log = path[:-3] + ".log"
        done = subprocess.run(["ngspice", "-b", "-o", log, path], env=dict(os.environ, SPICE_USERINIT_DIR=init),
                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise RuntimeError(f"mismatch_groups: ngspice failed on {path} (see {log})")
        slopes.append(frequency(log))
    return 100.0 * math.log(slopes[1] / slopes[0]) / 100.0


def main(samples, out, jobs):
    base = os.path.join(samples, "spec", "stages")
    init = os.path.join(samples, "spice")
    parts = sorted(os.listdir(base))
    if len(parts) < 3:
        sys.exit(f"mismatch_groups: {len(parts)} samples in {base}, at least three needed")
    os.makedirs(out, exist_ok=True)
    models = scaled_models(out)
    work = []
    for part in parts:
        folder = os.path.join(base, part)
        decks = sorted((d for d in os.listdir(folder) if re.fullmatch(r"stages\.\d+\.sp", d)),
                       key=lambda d: int(d.split(".")[1]))
        if len(decks) != 3:
            sys.exit(f"mismatch_groups: {folder} holds {len(decks)} stages decks, three expected (0, 27, 100 C)")
        for group in ["all"] + [g for g, _ in GROUPS]:
            work.append((part, group, folder, [decks[0], decks[2]]))
    print(f"mismatch_groups: {len(work)} variants of {len(parts)} samples, two runs each", flush=True)
    slopes = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(run_variant, folder, out, models, group, decks, init):
                   (part, group) for part, group, folder, decks in work}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            part, group = futures[future]
            slopes[(part, group)] = future.result()
            print(f"mismatch_groups: {count}/{len(work)} {part} {group}", flush=True)

    print("\n| group | σ of its share, %/C | mean, %/C | each sample, %/C |")
    print("|---|---|---|---|")
    for group, about in GROUPS:
        shares = [slopes[(p, "all")] - slopes[(p, group)] for p in parts]
        print(f"| {about} | {statistics.stdev(shares):.4f} | {statistics.mean(shares):+.4f} | "
              + " ".join(f"{s:+.4f}" for s in shares) + " |")
    whole = [slopes[(p, "all")] for p in parts]
    print(f"\nThe slope with every draw: σ {statistics.stdev(whole):.4f} %/C over {len(parts)} samples.")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: mismatch_groups.py SAMPLES_DIR OUT_DIR [JOBS]")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else os.cpu_count())
