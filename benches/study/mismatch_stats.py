#!/usr/bin/env python3
"""Mean and sigma of the th8m2_mismatch figures over signoff's mismatch samples (issue 6, case 1).

Usage: python3 benches/study/mismatch_stats.py FOLDER
FOLDER holds one CORNER_sample_K/ run folder a sample (signoff sim --samples N --out OUT writes
OUT/spec/th8m2_mismatch/). Reads each run.log's "name = number" lines and each run.sp's seed.
Prints, per figure, N, mean, sigma (n - 1), least and greatest; then the samples whose fails > 0
with their seeds. A sample folder without run.log, run.sp or any figure exits 1.
"""
import glob
import os
import re
import statistics
import sys

FIGURES = ["vf1_a0", "y1_a0", "vf2_a01", "y2_a01", "vf1_min", "y1_min", "vf2_max", "y2_max",
           "vth_f", "margin1", "margin2", "fails"]


def read_sample(folder):
    vals = {}
    with open(os.path.join(folder, "run.log")) as f:
        for line in f:
            m = re.match(r"^(\w+) = (\S+)\s*$", line)
            if m and m.group(1) in FIGURES:
                vals[m.group(1)] = float(m.group(2))
    missing = [n for n in FIGURES if n not in vals]
    if missing:
        raise ValueError(f"{folder}: no value for {', '.join(missing)}")
    with open(os.path.join(folder, "run.sp")) as f:
        seeds = re.findall(r"^\.option seed=(\d+)", f.read(), re.M)
    if len(seeds) != 1:
        raise ValueError(f"{folder}: {len(seeds)} seed lines in run.sp")
    return int(seeds[0]), vals


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 1
    folders = sorted(glob.glob(os.path.join(argv[1], "*_sample_*")))
    if not folders:
        print(f"mismatch_stats.py: no sample folders in {argv[1]}", file=sys.stderr)
        return 1
    try:
        samples = [read_sample(d) for d in folders]
    except (OSError, ValueError) as e:
        print(f"mismatch_stats.py: {e}", file=sys.stderr)
        return 1
    seeds = sorted(s for s, _ in samples)
    print(f"samples = {len(samples)}, seeds {seeds[0]}..{seeds[-1]}")
    print(f"{'figure':10} {'mean':>10} {'sigma':>10} {'least':>10} {'greatest':>10}")
    for n in FIGURES:
        xs = [v[n] for _, v in samples]
        print(f"{n:10} {statistics.mean(xs):10.2f} {statistics.stdev(xs):10.2f} "
              f"{min(xs):10.2f} {max(xs):10.2f}")
    bad = sorted((s, int(v["fails"])) for s, v in samples if v["fails"] > 0)
    words = sum(f for _, f in bad)
    print(f"failing samples = {len(bad)} of {len(samples)}; failing words = {words}")
    for s, f in bad:
        print(f"  seed {s}: {f} words")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
