# VARDO

VARDO is a sizing and layout loop, in C++17 (CMake, Boost.Polygon), that makes vardo12: a 12-track SKY130 standard-cell library for a compact, testable Borden code checker and its clocking flops, in the least area. Cells are 4.08 um high (12 tracks of 0.34 um) on a 0.46 um site, built from sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at 1.8 V. The plan is architecture.md in the project's shared folder; the specification's limits are in signoff/vardo12.limits.toml.

## Commands

From the project's root:

    make          # builds the library: .venv (z3), build/cmake/bin/vardo, then build/mag, build/gds, build/lef per cell
    make check    # unit tests (ctest), `make all`, `signoff run signoff/vardo12.toml -D stage=core`, then signoff/pending

`make check` fails when a unit test fails or when a sign-off run ends in SIGNOFF FAIL or SIGNOFF ERROR. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending; those rows are still open work.

Other targets: `make venv`, `make test`, `make signoff-core`, `make clean`. The cell list is CELLS at the top of the Makefile.

## Tools

- signoff (/usr/local/bin/signoff): the sign-off command; the project needs it and does not replace it.
- z3, from PyPI's z3-solver 5.4.0.0 in .venv (`make venv`); called by path as .venv/bin/z3.
- Magic: .mag to GDS and LEF (tech/magic/views.tcl); with Netgen, DRC and LVS through signoff.
- ngspice: simulation of extracted netlists.
- KLayout: block GDS.
- Debian packages, installed by .ci/run: cmake, g++, libboost-dev, libtomlplusplus-dev, nlohmann-json3-dev, libcli11-dev, libcatch2-dev.
- The kit: sky130A under PDK_ROOT (/opt/pdk).
