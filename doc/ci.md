# CI time

CI runs .ci/run on a fresh clone of main. From the project's root:

    d=$(mktemp -d); git clone -q . $d/p && cd $d/p && HOME=$(mktemp -d) CI=true bash .ci/run

PDK_ROOT and PYTHON_EXE come from the environment, and the build stops when PDK_ROOT is unset. signoff's lock check compares the project with ../shared/lock, which a clone in a temporary folder does not have beside it.

The figures below are from one run on this machine, with a `signoff sim` of the bias bench beside it during the make step. That run used .ci/run under `env -i`, passing on PATH, HOME, CI, PDK_ROOT and PYTHON_EXE only.

- Commit: c53d5bf. Date: 2026-12-20, 10:44 to 11:17 UTC.
- Machine: `nproc` 8, 23 GiB. make and ctest run with -j8 (NPROC is `nproc`).
- The Debian packages were installed already, so `make deps` only checked them; a new machine also downloads them. The clone lay beside the shared folder, so signoff's lock check was judged.

| step | what it runs | seconds |
|---|---|---|
| make | `make deps`, .venv with z3-solver 5.4.0.0, cmake configure and build, vardo layout of vardo12_tap_1, vardo12_th8m2_1, vardo12_th8m5_1, vardo12_agg8_1 and vardo12_bias_1 side by side, Magic GDS and LEF | 539 |
| check: test | ctest, 132 tests, and tech/test_solver_table.sh | 554 |
| check: all | nothing left to build | 1 |
| check: signoff-core | `make block` (OpenROAD and KLayout), then `signoff run signoff/vardo12.toml -D stage=core` (SIGNOFF OPEN), whose logic and spec checks ran side by side for 310 s (the window, mismatch and bias benches, the bias bench also with 30 mismatch samples) and whose faults check took 166 s | 496 |
| total | | 1590 |

The longest tests are those that run z3 or ngspice.

| test | seconds |
|---|---|
| a flop that meets an unknown below its best width (ladder D flop, a listed miss that finds no layout) | 552 |
| vardo12_th8m2_1 proved least | 148 |
| th8m2 schematic window at tt, both word orders, an edge on and past each end | 74 |
| relabelled inputs of the ladder th4m2, two layouts | 58 |
| a biased cell with vardo12_bias_1, and a bias stuck at VPWR | 30 |
| th8m2 edges against a plain 5 nm scan | 27 |
| the two-load aggregate cell | 22 |
| the flow's own tests (flow/test_flow.py) | 10 |

The test step is as long as the flop test, and the make step as long as its slowest cell (vardo12_th8m5_1 or vardo12_agg8_1, about 5 to 7 minutes each). An earlier run at commit 1e610cc, before the mismatch row and with nothing else running, took 1389 s (make 501, test 508, signoff-core 379). On a machine with 2 cores both steps run side by side less; that was not measured here.
