#!/usr/bin/env python3
"""Tests of benches/study/mismatch_stats.py: python3 benches/study/test_mismatch_stats.py (exit 0 when all pass).

Three made-up sample folders with known figures: the mean, sigma, least and greatest of a figure
whose values come in both orders, the failing samples and their seeds; then a missing figure
(an empty value, as a failed measure prints), a garbled number, a missing run.sp and no folders.
"""
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
NAMES = ["vf1_a0", "y1_a0", "vf2_a01", "y2_a01", "vf1_min", "y1_min", "vf2_max", "y2_max",
         "vth_f", "margin1", "margin2", "fails"]


def write(root, seed, vals, seed_line=True):
    d = os.path.join(root, f"tt_025C_1v80_sample_{seed}")
    os.makedirs(d)
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
        for n in NAMES:
            f.write(f"{n} = {vals.get(n, 1.0)}\n")
    if seed_line:
        with open(os.path.join(d, "run.sp"), "w") as f:
            f.write(f"* run at tt\n.option seed={seed} \n")


def run(root):
    r = subprocess.run([sys.executable, os.path.join(HERE, "mismatch_stats.py"), root],
                       capture_output=True, text=True)
    return r.returncode, r.stdout


def check(name, ok):
    print(f"{'ok  ' if ok else 'MISS'} {name}")
    return ok


def main():
    res = []
    with tempfile.TemporaryDirectory() as root:
        # margin1 = 30, 10, 20: least and greatest come in neither order
        write(root, 1, {"margin1": 30, "fails": 0})
        write(root, 2, {"margin1": 10, "fails": 2})
        write(root, 3, {"margin1": 20, "fails": 0})
        rc, out = run(root)
        line = [l for l in out.splitlines() if l.startswith("margin1 ")]
        want = "margin1         20.00      10.00      10.00      30.00"
        res.append(check("three samples: exit 0", rc == 0))
        res.append(check("margin1 mean 20, sigma 10, least 10, greatest 30", line == [want]))
        res.append(check("one failing sample, seed 2, 2 words",
                         "failing samples = 1 of 3; failing words = 2" in out and "seed 2: 2 words" in out))
    with tempfile.TemporaryDirectory() as root:
        # the same values in the other order
        write(root, 1, {"margin1": 10, "fails": 2})
        write(root, 2, {"margin1": 30})
        write(root, 3, {"margin1": 20})
        rc, out = run(root)
        line = [l for l in out.splitlines() if l.startswith("margin1 ")]
        res.append(check("other order: same margin1 line", rc == 0 and line == [want]))
    for name, vals, seed_line in [("empty value fails", {"vth_f": ""}, True),
                                  ("garbled number fails", {"margin2": "1.2.3"}, True),
                                  ("missing run.sp fails", {}, False)]:
        with tempfile.TemporaryDirectory() as root:
            write(root, 1, {})
            write(root, 2, vals, seed_line)
            rc, _ = run(root)
            res.append(check(name, rc == 1))
    with tempfile.TemporaryDirectory() as root:
        rc, _ = run(root)
        res.append(check("no sample folders fails", rc == 1))
    return 0 if all(res) else 1


if __name__ == "__main__":
    sys.exit(main())
