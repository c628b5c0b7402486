#!/usr/bin/env python3
"""Second measurement of the th8m2_deep_rise delays (issue 6, case 2).

Reads wave.txt (wrdata: time, v(A0), v(A1), v(xdut.f), v(Y)) and run.log (the deck's meas lines,
in s) from $SIGNOFF_DIR, finds the 50% crossings of $SIGNOFF_VDD by linear interpolation, and prints
NAME_py (ps) and NAME_diff_ps for each of the four delays. It also checks that Y rests at the rail
it leaves (within 10% of VDD) before each edge, which catches a swapped edge.
Limit: the two measurements agree within 1 ps or 1%, whichever is larger; else exit 1.
A missing file, an unparsed line, a missing crossing or a missing meas value exits 1.
"""
import os
import re
import sys

# name: (input column, input edge, window start in s, Y edge)
EVENTS = {
    "single_rise": ("v(A0)", "fall", 1e-9, "rise"),
    "single_fall": ("v(A0)", "rise", 3e-9, "fall"),
    "deep_rise": ("v(A1)", "fall", 7e-9, "rise"),
    "deep_fall": ("v(A1)", "rise", 9e-9, "fall"),
}
WINDOW = 1.9e-9  # each event must complete within this time after its window start


class Fail(Exception):
    pass


def read_wave(path):
    with open(path) as f:
        lines = [l for l in f.read().splitlines() if l.strip()]
    if not lines:
        raise Fail(f"{path}: empty")
    head = lines[0].split()
    if head[0] != "time":
        raise Fail(f"{path}: first line is not a wrdata header: {lines[0]!r}")
    cols = {n: [] for n in head}
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(head):
            raise Fail(f"{path}:{n}: {len(parts)} fields, {len(head)} expected")
        try:
            vals = [float(x) for x in parts]
        except ValueError:
            raise Fail(f"{path}:{n}: unparsed line {line!r}")
        for name, v in zip(head, vals):
            cols[name].append(v)
    return cols


def crossing(t, v, level, edge, t0, t1):
    """First time in [t0, t1] at which v crosses level in direction edge, linearly interpolated."""
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        a, b = v[i - 1], v[i]
        if (edge == "rise" and a < level <= b) or (edge == "fall" and a > level >= b):
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    raise Fail(f"no {edge} crossing of {level} V in [{t0:.3e}, {t1:.3e}] s")


def value_at(t, v, at):
    for i in range(1, len(t)):
        if t[i] >= at:
            return v[i - 1] + (at - t[i - 1]) * (v[i] - v[i - 1]) / (t[i] - t[i - 1])
    raise Fail(f"no sample at {at:.3e} s")


def read_meas(path):
    meas = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^(\w+)_s\s+=\s+(\S+)", line)
            if m:
                meas[m.group(1)] = float(m.group(2))
    return meas


def measure(cols, vdd):
    t = cols["time"]
    y = cols["v(Y)"]
    out = {}
    for name, (col, in_edge, t0, y_edge) in EVENTS.items():
        if col not in cols:
            raise Fail(f"wave.txt has no column {col}")
        y_before = value_at(t, y, t0 - 1e-12)
        want = 0.0 if y_edge == "rise" else vdd
        if abs(y_before - want) > 0.1 * vdd:
            raise Fail(f"{name}: Y is {y_before:.3f} V before the edge, {want} V expected")
        ti = crossing(t, cols[col], vdd / 2, in_edge, t0, t0 + WINDOW)
        ty = crossing(t, y, vdd / 2, y_edge, ti, t0 + WINDOW)
        out[name] = ty - ti
    return out


def compare(py, meas):
    lines, bad = [], []
    for name, d in py.items():
        if name not in meas:
            raise Fail(f"run.log has no meas value {name}_s")
        diff = abs(d - meas[name])
        lines.append(f"{name}_py = {d * 1e12:.3f}")
        lines.append(f"{name}_diff_ps = {diff * 1e12:.4f}")
        if diff > max(1e-12, 0.01 * abs(meas[name])):
            bad.append(f"{name}: meas {meas[name] * 1e12:.3f} ps, wave {d * 1e12:.3f} ps")
    return lines, bad


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        py = measure(read_wave(os.path.join(folder, "wave.txt")), vdd)
        lines, bad = compare(py, read_meas(os.path.join(folder, "run.log")))
    except (Fail, OSError, KeyError, ValueError) as e:
        print(f"crossings.py: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if bad:
        print("crossings.py: disagree: " + "; ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
