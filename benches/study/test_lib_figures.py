#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CASES = os.path.join("tests", "cases", "lib_figures")
FIELDS = ["area", "rise delay", "fall delay", "rise transition", "fall transition",
          "rise energy", "fall energy", "cap", "static"]


def figures(lib, cell, *options):
    r = subprocess.run([sys.executable, os.path.join(HERE, "lib_figures.py"), lib, cell, *options],
                       cwd=ROOT, capture_output=True, text=True)
    rows = [line for line in r.stdout.splitlines() if line.startswith(f"| {cell}")]
    if r.returncode != 0 or len(rows) != 1:
        return r.returncode, None
    return 0, dict(zip(FIELDS, [c.strip() for c in rows[0].strip("|").split("|")][1:]))


def report(name, ok, detail):
    print(f"{'ok  ' if ok else 'MISS'} {name}: {detail}")
    return ok


def expect_fail(name, lib, cell, *options):
    code, _ = figures(lib, cell, *options)
    return report(name, code != 0, f"exit {code}, fail expected")


def expect(name, lib, cell, want, *options, tolerance=0.0):
    code, got = figures(lib, cell, *options)
    if got is None:
        return report(name, False, f"exit {code}, figures expected")
    bad = []
    for key, value in want.items():
        if isinstance(value, float):
            if abs(float(got[key]) - value) > tolerance:
                bad.append(f"{key} {got[key]} against {value:.4f}")
        elif got[key] != value:
            bad.append(f"{key} {got[key]!r} against {value!r}")
    return report(name, not bad, "; ".join(bad) or "as expected")


def bilinear(u, v, low_low, low_high, high_low, high_high):
    return (1 - u) * (1 - v) * low_low + (1 - u) * v * low_high + u * (1 - v) * high_low + u * v * high_high


def sta_arcs(script):
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], cwd=ROOT,
                       capture_output=True, text=True)
    found = {}
    for m in re.finditer(r"^\s*([0-9.]+)\s+([0-9.]+)\s+[0-9.]+\s+([v^])\s+u1/Y ", r.stdout, re.M):
        edge = "rise" if m.group(3) == "^" else "fall"
        found[f"{edge} transition"] = float(m.group(1)) * 1e3
        found[f"{edge} delay"] = float(m.group(2)) * 1e3
    return r.returncode, found


def second_read(name, script, lib, cell, pin):
    if shutil.which("sta") is None:
        return report(name, False, "sta is not on PATH")
    if lib is None:
        return report(name, False, "PDK_ROOT is not set")
    code, timed = sta_arcs(script)
    if code != 0 or len(timed) != 4:
        return report(name, False, f"sta exit {code}, {len(timed)} of 4 figures read")

    # both sides print 0.1 ps
    return expect(name, lib, cell, timed, "--pin", pin, tolerance=0.11)


def main():
    grid = os.path.join(CASES, "grid.lib")
    kit_tt = None
    if os.environ.get("PDK_ROOT"):
        kit_tt = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                              "sky130_fd_sc_hd__tt_025C_1v80.lib")

    # INTERPOLATION
    u = (0.065 - 0.02) / (0.08 - 0.02)
    v = (0.004 - 0.002) / (0.008 - 0.002)
    at_point = {"rise delay": 1e3 * bilinear(u, v, 0.100, 0.160, 0.140, 0.220),
                "fall transition": 1e3 * bilinear(u, v, 0.030, 0.070, 0.050, 0.090),
                "area": "2.50", "rise energy": "10.00", "fall energy": "-2.00",
                "cap": "1.500 (A)", "static": "1.00 nA"}
    results = [
        expect("between grid points (0.065 ns, 0.004 pF)", grid, "lfcase_inv", at_point,
               "--slew", "0.065", "--load", "0.004", tolerance=0.051),
        expect("at the top corner of the index", grid, "lfcase_inv",
               {"rise delay": "500.0", "fall delay": "250.0"}, "--slew", "0.2", "--load", "0.02"),
    ]

    # INDEX RANGE
    results += [
        expect_fail("slew just above the index", grid, "lfcase_inv", "--slew", "0.2001"),
        expect_fail("slew just below the index", grid, "lfcase_inv", "--slew", "0.0199"),
        expect_fail("load just above the index", grid, "lfcase_inv", "--load", "0.0201"),
        expect_fail("load just below the index", grid, "lfcase_inv", "--load", "0.0019"),
    ]

    # BROKEN INPUTS
    results += [
        expect_fail("garbled file (unbalanced braces)", os.path.join(CASES, "garbled.lib"), "lfcase_inv"),
        expect_fail("missing file", os.path.join(CASES, "absent.lib"), "lfcase_inv"),
        expect_fail("arc without rise_transition", os.path.join(CASES, "no_transition.lib"), "lfcase_inv"),
        expect_fail("cell not in the library", grid, "lfcase_nand2"),
    ]

    # LARGEST AND LEAST IN BOTH ORDERS
    worst = {"rise delay": "300.0", "fall delay": "200.0", "rise transition": "100.0",
             "fall transition": "80.0", "rise energy": "12.00", "fall energy": "4.00",
             "cap": "2.100 (A)", "static": "1.00 nA to 2.00 nA (2 states)"}
    for order in ("larger_first", "larger_last"):
        results.append(expect(f"two states of unequal figures, {order}", os.path.join(CASES, f"{order}.lib"),
                              "lfcase_and2", worst, "--leakage", "states"))

    # OPENSTA AT ONE POINT
    results += [
        second_read("OpenSTA on sky130_fd_sc_hd__nor4_1, A, tt_025C_1v80", os.path.join(CASES, "sta_nor4.tcl"),
                    kit_tt, "sky130_fd_sc_hd__nor4_1", "A"),
        second_read("OpenSTA on vardo12_th8m2_1, A0, tt_025C_1v80", os.path.join(CASES, "sta_th8m2.tcl"),
                    os.path.join("views", "lib", "vardo12__tt_025C_1v80.lib"), "vardo12_th8m2_1", "A0"),
    ]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
