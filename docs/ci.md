# CI time

One run of .ci/run on a fresh clone of main, on this machine with nothing else running.

- Command: `d=$(mktemp -d); git clone -q . $d/p && cd $d/p && HOME=$(mktemp -d) CI=true bash .ci/run`
- Commit: c7d32ad. Date: 2026-12-20, 00:40 to 00:52 UTC.
- Machine: `nproc` 8, 23 GiB. make and ctest run with -j8 (NPROC is `nproc`).
- The Debian packages were installed already, so `make deps` only checked them; a new machine also downloads them. The clone lay outside the shared folder, so signoff's lock check was not applicable there. In CI the shared folder lies beside the clone and lock is judged.

| step | what it runs | seconds |
|---|---|---|
| make | `make deps`, .venv with z3-solver 5.4.0.0, cmake configure and build, vardo layout of vardo12_tap_1 and vardo12_th8m2_1, Magic GDS and LEF | 178 |
| check: test | ctest, 105 tests (473 s of wall time), and tech/test_solver_table.sh | 474 |
| check: all | nothing left to build | 0 |
| check: signoff-core | `make block` (OpenROAD and KLayout, about 6 s), then `signoff run signoff/vardo12.toml -D stage=core` (SIGNOFF OPEN) | 31 |
| total | | 684 |

The longest tests are those that run z3.

| test | seconds |
|---|---|
| a flop that meets an unknown below its best width (ladder D flop, a listed miss that finds no layout) | 473 |
| vardo12_th8m2_1 proved least | 137 |
| relabelled inputs of the ladder th4m2, two layouts | 53 |
| the flow's own tests (flow/test_flow.py) | 9 |

On a machine with 2 cores the z3 tests run side by side less; that was not measured here.
