# CI time

One run of .ci/run on a fresh clone of main, on this machine with nothing else running.

- Command: `git clone -q /work/main /work/cirun && cd /work/cirun && env -i PATH="$PATH" HOME=$(mktemp -d) CI=true PDK_ROOT=/opt/pdk PYTHON_EXE="$PYTHON_EXE" bash .ci/run`
- Commit: 3bc7b61. Date: 2026-12-20, 05:10 to 05:36 UTC.
- Machine: `nproc` 8, 23 GiB. make and ctest run with -j8 (NPROC is `nproc`).
- The Debian packages were installed already, so `make deps` only checked them; a new machine also downloads them. The clone lay beside the shared folder, so signoff's lock check was judged.

| step | what it runs | seconds |
|---|---|---|
| make | `make deps`, .venv with z3-solver 5.4.0.0, cmake configure and build, vardo layout of vardo12_tap_1, vardo12_th8m2_1, vardo12_th8m5_1 and vardo12_agg8_1 one after another, Magic GDS and LEF | 570 |
| check: test | ctest, 126 tests, and tech/test_solver_table.sh | 554 |
| check: all | nothing left to build | 1 |
| check: signoff-core | `make block` (OpenROAD and KLayout), then `signoff run signoff/vardo12.toml -D stage=core` (SIGNOFF OPEN), whose spec check (the window and mismatch benches) took 209 s and its faults check 158 s | 403 |
| total | | 1528 |

The longest tests are those that run z3 or ngspice.

| test | seconds |
|---|---|
| a flop that meets an unknown below its best width (ladder D flop, a listed miss that finds no layout) | 553 |
| vardo12_th8m2_1 proved least | 181 |
| th8m2 schematic window at tt, both word orders, an edge on and past each end | 82 |
| relabelled inputs of the ladder th4m2, two layouts | 60 |
| th8m2 edges against a plain 5 nm scan | 30 |
| the two-load aggregate cell | 29 |
| the flow's own tests (flow/test_flow.py) | 11 |

The make step lays the cells out one after another, so it does not shrink with more cores. On a machine with 2 cores the tests run side by side less; that was not measured here.
