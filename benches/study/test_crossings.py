#!/usr/bin/env python3
"""Tests of benches/study/crossings.py: python3 benches/study/test_crossings.py (exit 0 when all pass).

Synthetic waves with known 50% crossings: agreement, a meas value just inside and just past the
bound (the larger of 1 ps and 1%; here 1% of 308 ps) in both directions, a swapped Y edge, a missing file, a garbled line and a missing meas value.
"""
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
TR = 83.33e-12
# input edges (column, start, direction) and Y edges (start, direction); Y ramps take 100 ps
IN_EDGES = {"v(A0)": [(1e-9, -1), (3e-9, 1)], "v(A1)": [(7e-9, -1), (9e-9, 1)]}
Y_EDGES = [(1.25e-9, 1), (3.15e-9, -1), (7.3e-9, 1), (9.1e-9, -1)]
# true delays: Y's 50% minus the input's 50%
TRUE = {"single_rise": 0.25e-9 + 50e-12 - TR / 2, "single_fall": 0.15e-9 + 50e-12 - TR / 2,
        "deep_rise": 0.3e-9 + 50e-12 - TR / 2, "deep_fall": 0.1e-9 + 50e-12 - TR / 2}


def level(t, start, edges, ramp):
    v = start
    for t0, d in edges:
        if t >= t0 + ramp:
            v = VDD if d > 0 else 0.0
        elif t > t0:
            x = (t - t0) / ramp
            v = VDD * x if d > 0 else VDD * (1 - x)
    return v


def write_case(folder, meas, y_edges=Y_EDGES, garble=False, wave=True):
    if wave:
        with open(os.path.join(folder, "wave.txt"), "w") as f:
            f.write(" time v(A0) v(A1) v(xdut.f) v(Y)\n")
            for n in range(11001):
                t = n * 1e-12
                a0 = level(t, VDD, IN_EDGES["v(A0)"], TR)
                a1 = level(t, VDD, IN_EDGES["v(A1)"], TR)
                y = level(t, 0.0, y_edges, 100e-12)
                f.write(f" {t:.10e} {a0:.10e} {a1:.10e} 3e-01 {y:.10e}\n")
                if garble and n == 500:
                    f.write(" 5.0e-10 1.8 x 0.3 0\n")
    with open(os.path.join(folder, "run.log"), "w") as f:
        for name, d in meas.items():
            f.write(f"{name}_s          =  {d:.6e} targ=  0 trig=  0\n")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
    r = subprocess.run([sys.executable, os.path.join(HERE, "crossings.py")], env=env,
                       capture_output=True, text=True)
    return r.returncode


def case(name, want, **kw):
    with tempfile.TemporaryDirectory() as d:
        write_case(d, **kw)
        got = run(d)
    ok = (got == 0) == (want == 0)
    print(f"{'ok  ' if ok else 'MISS'} {name}: exit {got}, {'pass' if want == 0 else 'fail'} expected")
    return ok


def main():
    shifted = lambda dt: {k: (v + dt if k == "deep_rise" else v) for k, v in TRUE.items()}
    missing = {k: v for k, v in TRUE.items() if k != "deep_fall"}
    swapped = [(1.25e-9, 1), (3.15e-9, -1), (5.5e-9, 1), (7.3e-9, -1)]
    results = [
        case("agreement", 0, meas=TRUE),
        case("deep_rise 0.9% off, inside 1%", 0, meas=shifted(0.009 * TRUE["deep_rise"])),
        case("deep_rise 1.1% late, past 1% and 1 ps", 1, meas=shifted(0.011 * TRUE["deep_rise"])),
        case("deep_rise 1.1% early, past 1% and 1 ps", 1, meas=shifted(-0.011 * TRUE["deep_rise"])),
        case("Y high before the deep rise (swapped edge)", 1, meas=TRUE, y_edges=swapped),
        case("missing wave.txt", 1, meas=TRUE, wave=False),
        case("garbled line", 1, meas=TRUE, garble=True),
        case("missing meas value", 1, meas=missing),
    ]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
