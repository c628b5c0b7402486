# CI time

CI runs .ci/run on a fresh clone of main. From the project's root:

    d=$(mktemp -d); git clone -q . $d/p && cd $d/p && HOME=$(mktemp -d) CI=true bash .ci/run

PDK_ROOT and PYTHON_EXE come from the environment, and the build stops when PDK_ROOT is unset. signoff's lock check reads the project's shared folder beside the clone, so we copy that folder into the temporary folder next to the clone before the run, as CI has it.

The build searches for no layout. Each drawn cell is routed from its committed placement (doc/solver.md), and `make test` leaves out the unit tests that search.

## The run

- Commit: bea0b53 (issues 32 and 33, the flop's CLK pulse widths from both Q states, its constraints simulated by signoff's arcs check, and four faults planted). Date: 2026-12-21, from 13:44:07 UTC.
- .ci/run under `env -i`, passing on PATH, HOME (a new empty folder), CI, PDK_ROOT and PYTHON_EXE only.
- Machine: `nproc` 8, 23 GiB, with nothing else running.
- The Debian packages were installed already, so `make deps` only checked them. A new machine also downloads them.

| step | what it runs | seconds |
|---|---|---|
| make | `make deps`, .venv with z3-solver 5.4.0.0, cmake configure and build, `vardo layout` of the cells side by side from their committed placements, Magic GDS and LEF, and the Verilog models from the committed libraries | 159 |
| check: test | ctest, 197 tests without the [search] cases, and tech/test_solver_table.sh | 156 |
| check: all | nothing left to build | 1 |
| check: signoff-core | `make block` (OpenROAD and KLayout), then `signoff run signoff/vardo12.toml -D stage=core` (SIGNOFF OPEN), whose logic (234 s), arcs (332 s) and spec (344 s) checks ran side by side, with liberty 96 s and faults 53 s | 431 |
| total | | 747 |

The arcs check now simulates the flop's recovery, removal and pulse widths, and the test of the flop's constraints runs eight bisections and 16 trials, so the run is some 200 s longer than that of commit 4fcdd11 (543 s: make 118, test 99, signoff-core 325) on 2026-12-21 from 03:47 UTC. Two runs before it on the same day also passed: commit 84a56d2 in 697 s from 13:16:52 UTC (make 140, test 141, signoff-core 415), with one short cmake build beside it, and commit 94f9bba in 789 s from 13:29:22 UTC (make 137, test 151, signoff-core 500), beside a `signoff run --only faults`.

The runs of commit 3186cfa (the libraries on both corners, before the Verilog models moved to build/verilog) and of d93290f took 537 s (make 127, test 97, signoff-core 312) and 575 s (make 114, test 100, signoff-core 360) on 2026-12-21 from 03:19:45 and 03:30 UTC. The run of commit 8b8a539 (issue 15, before the libraries were given to signoff) took 655 s on 2026-12-20 from 22:18:53 UTC (make 123, test 100, signoff-core 431), with a `make place` of vardo12_tfrtp_1 beside it for its first minutes.

The make step is as long as its slowest cell. The committed routing queries and the proof took these z3 seconds in the run above.

| cell | sites | z3 s |
|---|---|---|
| vardo12_th8m5_1 | 18 | 68.8 |
| vardo12_th8m2_1 | 11, proved least | 42.8 |
| vardo12_agg8_1 | 21 | 38.6 |
| vardo12_tfrtp_1 | 28 | 31.4 |
| vardo12_bias_1 | 14 | 3.1 |

The longest tests are those that run ngspice or z3.

| test | seconds |
|---|---|
| toggle flop: works at each constraint and fails 30% short of it | 154 |
| th8m2 schematic at tt: a window around the load, the same for words in either order | 94 |
| agg8 schematic at tt: relation (1) for m = 8, and edges from a plain 5 nm scan | 61 |
| layout: th8m2 from its committed placement is proved least | 50 |
| biased cell: VBP from vardo12_bias_1 sets the window, a stuck amplifier fails | 42 |
| aggregate cell: one scale on all loads | 39 |
| th8m2 edges at tt agree with a plain 5 nm scan | 39 |
| toggle flop: CLK to Q on the schematic against the study | 27 |

The spec check grew from 234 s at fce321a, because the bias bench now runs the checker's cells on VBP through its start-up and kick transients. Its mismatch row runs the DC part alone (dconly = 1). The window of vardo12_agg8_1 takes about a minute a corner, because `vardo window` evaluates its 594 words in one DC sweep a scan point (doc/windows.md, "Method").

The run of commit c8f03bb (issue 17 in progress: vardo char and its tests, 170 tests, the libraries not yet given to signoff) took 557 s on 2026-12-21 from 00:12:04 UTC (make 126, test 109, signoff-core 321), SIGNOFF OPEN, with a characterisation run beside it. The run of commit 9066d3d (issue 16, with vardo12_tfrtp_1 in stage core and in the block) took 605 s on 2026-12-20 from 22:37:56 UTC (make 135, test 78, signoff-core 391), SIGNOFF OPEN, with the char helpers' runs beside it. The run of commit fce321a, before issue 15, took 454 s on 2026-12-20 from 19:03:52 UTC (make 100, test 67, signoff-core 286). A later run at commit 46b85be, whose change since fce321a touches only the design-time `vardo place` and the docs, passed in 680 s (make 147, test 107, signoff-core 425) on 2026-12-20 from 19:37:48 UTC, with nothing else running. Two earlier runs of the same .ci/run on fresh clones passed as well: commit 8499553 in 793 s (make 163, test 134, signoff-core 495), beside the ladder run of doc/solver.md and a [search] test, and commit cbfda23 in 530 s (make 121, test 76, signoff-core 331), beside a short ctest run. Before issue 14, at commit c53d5bf, the build searched every cell and the tests held the flop search, and .ci/run took 1590 s (make 539, test 554, signoff-core 496). On a machine with 2 cores the steps run side by side less, which was not measured here.
