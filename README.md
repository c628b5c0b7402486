# VARDO

VARDO is a sizing and layout loop in C++17 (CMake, Boost.Polygon) that makes vardo12, a 12-track SKY130 standard-cell library for a compact, testable Borden code checker and its clocking flops, in the least area. Cells are 4.08 um high (12 tracks of 0.34 um) on the 0.46 um site vardo12_site. They are built from sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at 1.8 V. The plan is the note "VARDO architecture", and the specification's limits are in signoff/vardo12.limits.toml.

## Building

On a Debian machine, from the project's root:

    make          # builds the library
    make check    # runs the tests and the sign-off

`make` first checks the Debian packages that the build needs (DEBIAN_PACKAGES in the Makefile). When it runs as root, it installs the missing ones with apt-get. Any other user gets the one apt-get line to run as root, and make stops. It then makes .venv with z3 from PyPI's z3-solver 5.4.0.0, builds build/cmake/bin/vardo, and draws every cell of CELLS into build/mag, build/gds and build/lef.

When make is missing, .ci/run installs it with apt-get before it runs `make`, because make cannot install its own tool. Magic, Netgen, ngspice, KLayout, signoff and the PDK are not Debian packages, and the machine must already have them.

`make check` runs the unit tests, the build of `make` and the sign-off of stage core, and then prints signoff/pending. Every step runs even after one has failed. It fails when a test fails or when the sign-off ends in anything but SIGNOFF PASS or SIGNOFF OPEN.

Other targets are `make deps`, `make venv`, `make test`, `make test-search`, `make signoff-core`, `make place`, `make solver`, `make centre`, `make char`, `make verilog`, `make block`, `make flow-test` and `make clean`. `make block` places and routes the stage core coverage block (flow/core_coverage.v) with OpenROAD and writes its GDS with KLayout, and `make flow-test` runs the tests of that flow's own code.

## Sign-off

signoff, on PATH, judges what the build has made, from DRC and LVS to the specification's benches. The project needs it and does not replace or repeat its checks. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed has a row on signoff/pending, and those rows are still open work. `make check` accepts OPEN so that CI can run before the library is complete.

## Threshold windows

A ratioed cell's schematic names its load and its threshold: `* vardo threshold m=5 load=XP` for vardo12_th8m5_1, whose Y is low from five inputs high. vardo12_agg8_1 has `* vardo threshold m=8 load=XP sense=high O0=3 O1=3`: Y is high from eight units on, and O0 and O1 each drive three unit fingers. The paper's aggregate form with several switched loads is written `* vardo aggregate XPO1=3 XPO0=3 XPM=1 XPCLK=1` and is kept as a study schematic (benches/study/agg8_paper). A cell whose load has its gate on VBP also names the cell that drives it, `* vardo bias vardo12_bias_1`, and its bench lists both cells so that the netlist holds the bias loop. `vardo window CELL` measures the load's window at one corner on the extracted netlist, and fails when VBP settles within 50 mV of a rail. It runs one ngspice process that sweeps the load's W (L fixed) over every deciding word, the words of m - 1 and m units, and it prints the window's edges and margin_pct. Under `signoff run` the benches window_th8m2, window_th8m5 and window_agg8 call it at each corner with signoff's netlist, models and run folder.

`make centre` is a design-time target that CI never runs. It measures each ratioed cell at tt_025C_1v80 and ss_100C_1v60 with `signoff sim`, writes the middle of the common window into the cell's schematic with `vardo centre` (on the grid of the load's fingers), and redraws the cell. Where the committed placement no longer routes, because a new load W changed its fingers, it places the cell again with `vardo place` and PLACE_FLAGS. It does so for CENTRE_ROUNDS rounds (2 unless set). doc/windows.md has the study and the runs.

## Liberty and Verilog

views/lib holds the library at tt_025C_1v80 and ss_100C_1v60, and views/verilog each cell's Verilog model with specify delays taken from it. ss_100C_1v60 bounds the cells' delays at 100 C only. At 1.6 V on slow silicon the ratioed cells are slower at 25 C and much slower at -40 C, so block timing with these libraries does not cover a block that runs colder. `make char` is a design-time target that CI never runs, and takes about 40 minutes on 8 cores. It extracts every cell with `signoff extract` and runs `vardo char` on the netlists, one ngspice process a cell and corner, to rewrite both libraries. `make` writes build/verilog from the committed libraries with `vardo specify`, and `make char` copies it into views/verilog, which signoff's rebuilt check holds equal to it. views/sdc holds the late derate that block timing puts on the ratioed cells at each corner. doc/char.md has the method, the derate study and the cells beside the kit's.

## Layout

The build never searches. A cell's placement is committed in its schematic, and `vardo layout` routes it at the committed width:

    * vardo place width 3
    * vardo place n XNA/f = XNB/f
    * vardo place p XPA/f = XPB

Each row lists its columns left to right, each a finger (with /f when flipped) or `-` for none. Between two columns stands `|` for no sharing, `=` for shared diffusion with a contact or `~` for a shared node with no contact. `make place CELL=NAME` is the design-time step that writes these lines, and CI never runs it. It runs the search of `vardo place`, replaces the cell's old lines and remakes its .mag, GDS and LEF from the new ones. Where `* vardo proof` stands, the build runs the query at one site less and fails unless it is unsat. A committed placement that no longer routes after a rule or schematic change fails the build with the cell's name, and so does a cell with devices and no `* vardo place` lines. `make place` is then run for that cell. `make test-search` runs the unit tests that search (Catch2 tag [search]), which `make test` leaves out.

A device wider than a row folds into the fewest fingers that the row holds on the 5 nm grid. `* vardo fingers XP=11` asks for more, so that shorter fingers leave room in the band between the rows for gate contacts. `make place CELL=NAME PLACE_FLAGS="--first-width 20 --no-proof"` starts the search at 20 sites and stops the descent at the first width that the staged search misses, which saves hours on a large cell that needs no proof.

doc/solver.md describes the layout model, its routing resources and the search.

## Solver ladder

`make solver` lays out a ladder of test cells with `vardo place` and tabulates how the SMT model copes as cells grow.

| cell | devices | schematic |
|---|---|---|
| ladder_inv | 2 | tests/cases/layout/ladder/inv.spice |
| ladder_nand2 | 4 | tests/cases/layout/ladder/nand2.spice |
| ladder_th4m2 | 7 | tests/cases/layout/ladder/th4m2.spice |
| ladder_aoi22 | 8 | tests/cases/layout/ladder/aoi22.spice |
| vardo12_th8m2_1 | 13 | cells/vardo12_th8m2_1/vardo12_th8m2_1.spice |
| ladder_agg8 | 16 | tests/cases/layout/ladder/agg8.spice |
| ladder_dfrtp | 26 | tests/cases/layout/ladder/dfrtp.spice |
| ladder_tfrtp | 26 | tests/cases/layout/ladder/tfrtp.spice |

build/ladder is emptied first. Each cell is a make target of its own, and LADDER_JOBS of them (`nproc` unless set) run side by side with one z3 each. build/ladder/solver.txt then lists, for each cell, the devices, the width in sites, the proof state, the z3 seconds and the placements tried by the search, and the z3 seconds of the build from the lines that the search wrote. It ends with the sum of z3 seconds and the wall time of the target. A cell whose run fails, or whose .result is missing or cannot be read, is a row marked failed with its reason, and the target exits non-zero after the table is written. A schematic line `* vardo proof` requires the least width to be proved, so a cell with that line that is not proved has failed as well.

## Tools

- signoff: the sign-off, described above.
- z3: from z3-solver in .venv, called by path as .venv/bin/z3.
- Magic: .mag to GDS and LEF (tech/magic/views.tcl), and DRC and LVS with Netgen through signoff.
- ngspice: simulation of extracted netlists.
- OpenROAD: the routed coverage block (flow/pnr.tcl).
- KLayout: block GDS (flow/gds.py, with $PYTHON_EXE).
- The PDK: sky130A under $PDK_ROOT, which the environment sets. `make` stops when it is unset or holds no sky130A.
