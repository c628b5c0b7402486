# vardo12 build, from the project's root.
# Build order: venv (z3) -> cmake (vardo) -> build/mag/CELL.mag -> build/gds/CELL.gds, build/lef/CELL.lef
#              -> test (ctest) -> signoff-core -> check.
# Each cell is a pattern rule on real files, so `make -j` runs cells side by side.

# Cells of the library, in build order.
CELLS ?= vardo12_tap_1 vardo12_th8m2_1

NPROC := $(shell nproc)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
Z3_SOLVER_VERSION := 5.4.0.0

CMAKE_BUILD := build/cmake
VARDO := $(CMAKE_BUILD)/bin/vardo
Z3 := .venv/bin/z3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Netlist -> SMT-LIB2 -> z3 -> build/mag/CELL.mag (CELL is $*).
VARDO_LAYOUT = $(VARDO) layout $*
# build/mag/CELL.mag -> build/gds/CELL.gds and build/lef/CELL.lef (CELL is $*); Magic's output goes to build/log/.
MAGIC_VIEWS = CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) tech/magic/views.tcl < /dev/null > build/log/views_$*.txt 2>&1

CTEST = ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j$(NPROC)
# Sign-off: the last line of a run must be SIGNOFF PASS or SIGNOFF OPEN.
SIGNOFF_CORE = signoff run signoff/vardo12.toml -D stage=core

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

# The .mag files are named targets, so make neither deletes them nor skips a missing one.
MAGS := $(foreach c,$(CELLS),build/mag/$(c).mag)
VIEWS := $(foreach c,$(CELLS),build/gds/$(c).gds build/lef/$(c).lef)

.PHONY: all venv cmake views test signoff-core check clean

all: venv cmake views

venv: $(Z3)

$(Z3):
	$(PYTHON) -m venv .venv
	.venv/bin/pip install z3-solver==$(Z3_SOLVER_VERSION)
	test -x $(Z3)

$(CMAKE_BUILD)/CMakeCache.txt:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release

# cmake --build relinks bin/vardo only when a source changed, so its time stamp drives the cells.
cmake: $(CMAKE_BUILD)/CMakeCache.txt
	cmake --build $(CMAKE_BUILD) -j$(NPROC)

$(VARDO): cmake
	@test -x $@ || { echo "$@ was not built: src/cli/vardo.cpp is missing"; exit 1; }

build/mag/%.mag: $(VARDO) $(Z3) $$(wildcard cells/$$*/*)
	@mkdir -p build/mag build/smt
	$(VARDO_LAYOUT)
	@test -s $@ || { echo "$(VARDO_LAYOUT) wrote no $@"; exit 1; }

build/gds/%.gds build/lef/%.lef: build/mag/%.mag tech/magic/views.tcl
	@mkdir -p build/gds build/lef build/log
	$(MAGIC_VIEWS) || { cat build/log/views_$*.txt; exit 1; }
	@test -s build/gds/$*.gds || { cat build/log/views_$*.txt; echo "Magic wrote no build/gds/$*.gds"; exit 1; }
	@test -s build/lef/$*.lef || { cat build/log/views_$*.txt; echo "Magic wrote no build/lef/$*.lef"; exit 1; }

views: $(MAGS) $(VIEWS)

test: venv cmake
	$(CTEST)

# signoff exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR; any last line other than PASS or OPEN fails too.
signoff-core: all
	@mkdir -p build/log
	$(SIGNOFF_CORE) | tee build/log/signoff_core.txt
	@last=$$(tail -n 1 build/log/signoff_core.txt); \
	case "$$last" in \
	  "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
	  *) echo "signoff-core: last line is '$$last'"; exit 1 ;; \
	esac

# Runs every step even after one fails, prints the pending list, and fails if any step failed.
# Each step prints "check-step NAME SECONDS" for docs/ci.md.
check:
	@rc=0; \
	t=$$(date +%s); $(MAKE) --no-print-directory test || { rc=1; echo "check: unit tests failed"; }; \
	echo "check-step test $$(( $$(date +%s) - t ))"; \
	t=$$(date +%s); $(MAKE) --no-print-directory all || { rc=1; echo "check: make all failed"; }; \
	echo "check-step all $$(( $$(date +%s) - t ))"; \
	t=$$(date +%s); $(MAKE) --no-print-directory signoff-core || { rc=1; echo "check: signoff-core failed"; }; \
	echo "check-step signoff-core $$(( $$(date +%s) - t ))"; \
	echo; echo "== signoff/pending =="; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending file)"; fi; \
	exit $$rc

clean:
	rm -rf build
