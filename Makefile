CELLS ?= vardo12_tap_1 vardo12_th8m2_1 vardo12_th8m5_1 vardo12_agg8_1 vardo12_bias_1 vardo12_tfrtp_1

NPROC := $(shell nproc)
export PDK_ROOT
PYTHON ?= python3
Z3_SOLVER_VERSION := 5.4.0.0
DEBIAN_PACKAGES := cmake g++ libboost-dev libtomlplusplus-dev nlohmann-json3-dev libcli11-dev libcatch2-dev python3-venv

CMAKE_BUILD := build/cmake
VARDO := $(CMAKE_BUILD)/bin/vardo
Z3 := .venv/bin/z3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

VARDO_LAYOUT = $(VARDO) layout $*
MAGIC_VIEWS = CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) tech/magic/views.tcl < /dev/null > build/log/views_$*.txt 2>&1

# Test cases tagged [search] run the layout search: make test leaves them out, make test-search runs them.
CTEST = ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j$(NPROC) -LE '^search$$'
CTEST_SEARCH = ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j$(NPROC) -L '^search$$'
SIGNOFF_CORE = signoff run signoff/vardo12.toml -D stage=core

# Solver ladder
LADDER_CELLS := ladder_inv ladder_nand2 ladder_th4m2 ladder_aoi22 vardo12_th8m2_1 ladder_agg8 ladder_dfrtp ladder_tfrtp
LADDER_DIR := build/ladder
LADDER_JOBS ?= $(NPROC)
ladder_source = $(if $(filter ladder_%,$1),tests/cases/layout/ladder/$(1:ladder_%=%).spice,cells/$1/$1.spice)

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

# Named targets, so make neither deletes a .mag nor skips a missing one
MAGS := $(foreach c,$(CELLS),build/mag/$(c).mag)
VIEWS := $(foreach c,$(CELLS),build/gds/$(c).gds build/lef/$(c).lef)

.PHONY: all deps pdk venv cmake views verilog test test-search signoff-core check place solver centre char clean

all: venv cmake views verilog

# DEBIAN PACKAGES
deps:
	@command -v dpkg-query > /dev/null || { echo "deps: dpkg-query not found; vardo12 is built on Debian"; exit 1; }
	@missing=""; \
	for package in $(DEBIAN_PACKAGES); do \
	  dpkg-query -W -f='$${Status}\n' $$package 2> /dev/null | grep -x 'install ok installed' > /dev/null || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" -ne 0 ]; then \
	    echo "deps: Debian packages missing:$$missing"; \
	    echo "deps: run as root: apt-get update && apt-get install -y$$missing"; \
	    exit 1; \
	  fi; \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update; \
	  apt-get install -y $$missing; \
	fi

# PDK
# PDK_ROOT comes from the environment. Every rule that reads the kit waits on this one.
pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must name the folder that holds sky130A"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT is $(PDK_ROOT), which holds no sky130A folder"; exit 1; }

# PYTHON AND Z3
venv: $(Z3)

$(Z3): | deps
	$(PYTHON) -m venv .venv
	.venv/bin/pip install z3-solver==$(Z3_SOLVER_VERSION)
	test -x $(Z3)

# VARDO
$(CMAKE_BUILD)/CMakeCache.txt: | deps
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release

# cmake --build relinks bin/vardo only when a source changed, so its time stamp drives the cells.
cmake: $(CMAKE_BUILD)/CMakeCache.txt
	cmake --build $(CMAKE_BUILD) -j$(NPROC)

$(VARDO): cmake
	@test -x $@ || { echo "$@ was not built: src/cli/vardo.cpp is missing"; exit 1; }

# CELL VIEWS
build/mag/%.mag: $(VARDO) $(Z3) $$(wildcard cells/$$*/*)
	@mkdir -p build/mag build/smt
	$(VARDO_LAYOUT)
	@test -s $@ || { echo "$(VARDO_LAYOUT) wrote no $@"; exit 1; }

build/gds/%.gds build/lef/%.lef: build/mag/%.mag tech/magic/views.tcl | pdk
	@mkdir -p build/gds build/lef build/log
	$(MAGIC_VIEWS) || { cat build/log/views_$*.txt; exit 1; }
	@test -s build/gds/$*.gds || { cat build/log/views_$*.txt; echo "Magic wrote no build/gds/$*.gds"; exit 1; }
	@test -s build/lef/$*.lef || { cat build/log/views_$*.txt; echo "Magic wrote no build/lef/$*.lef"; exit 1; }

# The cells are laid out side by side, one z3 each.
views:
	@$(MAKE) --no-print-directory -j$(NPROC) $(MAGS) $(VIEWS)

# VERILOG MODELS
# Each cell's model with specify delays from the committed libraries: min and typ from the typical
# corner, max from the slow one. vardo12_bias_1 has no logic and no Verilog model. views/verilog is
# the committed copy, which signoff's rebuilt check holds equal to build/verilog.
verilog: cmake
	$(VARDO) specify --typical views/lib/vardo12__tt_025C_1v80.lib --slow views/lib/vardo12__ss_100C_1v60.lib --out build/verilog \
	  --no-model vardo12_bias_1

# One cell redrawn with the vardo already built, and no cmake step: the planted faults' build.
redraw-%: | pdk
	@mkdir -p build/mag build/smt build/gds build/lef build/log
	$(VARDO_LAYOUT)
	$(MAGIC_VIEWS) || { cat build/log/views_$*.txt; exit 1; }

# TESTS AND SIGN-OFF
test: venv cmake | pdk
	$(CTEST)
	tech/test_solver_table.sh

# Design time only, never in make check or CI.
test-search: venv cmake
	$(CTEST_SEARCH)

# signoff exits 0 on SIGNOFF OPEN and PARTIAL too, so the last line is read as well.
signoff-core: all block | pdk
	@mkdir -p build/log
	$(SIGNOFF_CORE) | tee build/log/signoff_core.txt
	@last=$$(tail -n 1 build/log/signoff_core.txt); \
	case "$$last" in \
	  "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; \
	  *) echo "signoff-core: last line is '$$last'"; exit 1 ;; \
	esac

# Every step runs even after one fails. "check-step NAME SECONDS" lines feed doc/ci.md.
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

# SOLVER LADDER
# A cell's run never stops make. Its exit code ends the log, and the table turns it into a failed row.
# The search's .result is kept as CELL.search.result before the build from its place lines writes its own.
$(LADDER_DIR)/log/%.txt: $$(call ladder_source,$$*) $(VARDO) $(Z3)
	@mkdir -p $(LADDER_DIR)/cells/$* $(@D)
	@cp $< $(LADDER_DIR)/cells/$*/$*.spice
	@rc=0; $(VARDO) place $* --root $(LADDER_DIR) > $@.run 2>&1 || rc=$$?; \
	if [ $$rc -eq 0 ]; then \
	  mv $(LADDER_DIR)/build/smt/$*.result $(LADDER_DIR)/build/smt/$*.search.result; \
	  $(VARDO) layout $* --root $(LADDER_DIR) >> $@.run 2>&1 || rc=$$?; \
	fi; \
	echo "exit $$rc" >> $@.run; mv $@.run $@; cat $@

# Every run starts from an empty build/ladder, so the table never reads an old result.
solver:
	@rm -rf $(LADDER_DIR)
	@mkdir -p $(LADDER_DIR)
	@rc=0; start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(LADDER_JOBS) $(foreach c,$(LADDER_CELLS),$(LADDER_DIR)/log/$(c).txt) || rc=1; \
	tech/solver_table.sh $(LADDER_DIR) $$(( $$(date +%s) - start )) $(LADDER_CELLS) > $(LADDER_DIR)/solver.txt || rc=1; \
	echo; cat $(LADDER_DIR)/solver.txt; \
	exit $$rc

# COMMITTED PLACEMENT
# Design time only, never in make, make check or CI: the layout search of one cell writes its
# * vardo place lines into the schematic, and the cell's views are remade from them. PLACE_FLAGS
# passes vardo place options, e.g. "--first-width 20 --no-proof" for a large cell.
ifneq ($(filter place,$(MAKECMDGOALS)),)
ifeq ($(CELL),)
$(error usage: make place CELL=NAME)
endif
endif

place: venv cmake | pdk
	@mkdir -p build/mag build/smt
	$(VARDO) place $(CELL) $(PLACE_FLAGS)
	@$(MAKE) --no-print-directory build/gds/$(CELL).gds build/lef/$(CELL).lef

# CENTRING
# Design time only, never in CI: each ratioed cell's load goes to the middle of its common window
# at the two corners, measured on the extracted layout; the schematic is rewritten, and the cell
# redrawn over CENTRE_ROUNDS rounds. A cell is placed again only where its committed placement no
# longer routes. signoff sim exits non-zero on a missed row, which is expected before centring;
# vardo centre fails on its own when a window line is missing.
CENTRE_CELLS ?= vardo12_th8m2_1 vardo12_th8m5_1 vardo12_agg8_1
CENTRE_CORNERS := tt_025C_1v80 ss_100C_1v60
CENTRE_ROUNDS ?= 2

centre: all | pdk
	@mkdir -p build/centre
	@for round in $$(seq $(CENTRE_ROUNDS)); do \
	  for cell in $(CENTRE_CELLS); do \
	    bench=window_$$(echo $$cell | sed -e 's/^vardo12_//' -e 's/_1$$//'); \
	    : > build/centre/$$cell.txt; \
	    for corner in $(CENTRE_CORNERS); do \
	      { signoff sim signoff/vardo12.toml $$bench --corner $$corner || echo "signoff sim exit $$?"; } | tee -a build/centre/$$cell.txt; \
	    done; \
	    $(VARDO) centre $$cell build/centre/$$cell.txt --bench $$bench $(foreach c,$(CENTRE_CORNERS),--corner $(c)) || exit 1; \
	    $(VARDO) layout $$cell || $(VARDO) place $$cell $(PLACE_FLAGS) || exit 1; \
	  done; \
	  $(MAKE) --no-print-directory all || exit 1; \
	done

# CHARACTERISATION
# Design time only, never in CI: about 40 minutes on 8 cores. Every cell at the library's two
# corners, on the netlist that signoff extracts, rewrites views/lib and then views/verilog.
CHAR_CORNERS := tt_025C_1v80 ss_100C_1v60

char: all | pdk
	signoff extract signoff/vardo12.toml -j$(NPROC) $(filter-out vardo12_tap_1,$(CELLS))
	$(VARDO) char $(CELLS) $(foreach c,$(CHAR_CORNERS),--corner $(c))
	@$(MAKE) --no-print-directory verilog
	cp build/verilog/*.v views/verilog/

clean:
	rm -rf build

-include flow/flow.mk

# The flow reads the kit's technology LEF and layer map.
$(foreach b,$(BLOCKS),build/block/$(b)/final.odb build/block/$(b)/final.gds) flow-test: | pdk
