# BLOCKS
# Each block is flow/NAME.v, placed in ROWS rows of SITES sites of vardo12_site.
BLOCKS := core_coverage
core_coverage_SITES := 82
core_coverage_ROWS := 4

FLOW_TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
FLOW_LAYER_MAP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map
FLOW_CELL_LEFS := $(foreach c,$(CELLS),build/lef/$(c).lef)
FLOW_CELL_GDS := $(foreach c,$(CELLS),build/gds/$(c).gds)

# The rules below would otherwise become the default goal wherever this file is included.
FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: block flow-test

block: $(foreach b,$(BLOCKS),build/block/$(b)/final.odb build/block/$(b)/final.gds)

# ROUTING
# pnr.tcl writes final.def beside final.odb; OpenROAD's own log goes to pnr.log.
build/block/%/final.odb: flow/%.v flow/pnr.tcl flow/routing_log.tcl views/lef/vardo12_site.lef $(FLOW_CELL_LEFS)
	@mkdir -p build/block/$*
	BLOCK=$* NETLIST=flow/$*.v SITES=$($*_SITES) ROWS=$($*_ROWS) OUT=build/block/$* CELL_LEFS="$(FLOW_CELL_LEFS)" \
	  openroad -exit -no_init flow/pnr.tcl > build/block/$*/pnr.log 2>&1 \
	  || { tail -n 30 build/block/$*/pnr.log; exit 1; }
	@tail -n 1 build/block/$*/pnr.log
	@test -s build/block/$*/final.def || { echo "flow/pnr.tcl wrote no build/block/$*/final.def"; exit 1; }

# GDS
build/block/%/final.gds: build/block/%/final.odb flow/gds.py $(FLOW_CELL_GDS)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: flow/gds.py needs a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) flow/gds.py --def build/block/$*/final.def --map $(FLOW_LAYER_MAP) \
	  --lef $(FLOW_TECH_LEF) --lef views/lef/vardo12_site.lef $(foreach f,$(FLOW_CELL_LEFS),--lef $(f)) \
	  $(foreach f,$(FLOW_CELL_GDS),--gds $(f)) --out $@

# FLOW TESTS
flow-test:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: flow/test_flow.py needs a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) flow/test_flow.py

.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
