ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OUT := build/block
TOP := zero_detect16
SYSTEM_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYER_MAP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
ROW_CELLS := INV_X1 TAP FILL1 FILL2 FILL4 DOM_OR4 DOM_OR4_STD DOM_AND2
LOGIC_CELLS := DOM_OR4 DOM_OR4_STD DOM_AND2 INV_X1
# each cell's GDS, CDL and LEF, as make built them
VIEWS := build/views
CELL_LEFS := $(foreach cell,$(ROW_CELLS),$(VIEWS)/$(cell)/$(cell).lef)
LEFS := $(TECH_LEF) lef/blade_site.lef $(CELL_LEFS)
MODELS := $(foreach cell,$(LOGIC_CELLS),cells/$(cell)/$(cell).v)
# Three rows of 36 sites hold the seven logic cells at 52% of the core, and leave gaps that take every filler.
ROWS := 3
SITES := 36
NETLIST := $(OUT)/$(TOP)_routed.v
SIM_OUT := $(OUT)/sim
# one Liberty file a corner, and the block's clock in ns
LIBERTY_TYP := build/lib/blade_typ_1p20V_25C.lib
LIBERTY_SLOW := build/lib/blade_slow_1p08V_125C.lib
CLOCK_PERIOD := 2.0
CLOCK_HIGH := 1.0
STA_EXTRA :=
DEF := $(OUT)/$(TOP).def
PYTHON := build/venv/bin/python
LEAK_EXTRA :=

.PHONY: all clean netlist route merge sim sta leak

# Every step runs again on each call, and the folder is emptied first, so that a failed step leaves
# no output of an earlier run behind.
all: clean
	@$(MAKE) --no-print-directory -f $(lastword $(MAKEFILE_LIST)) merge

clean:
	rm -rf $(ROOT)/$(OUT)

# NETLIST
netlist:
	cd $(ROOT) && mkdir -p $(OUT) && yosys -q -l $(OUT)/yosys.log \
	  -p 'read_verilog -lib $(MODELS)' \
	  -p 'read_slang block/$(TOP).v --top $(TOP)' \
	  -p 'hierarchy -check -top $(TOP)' \
	  -p 'check -assert' \
	  -p 'flatten' \
	  -p 'write_verilog -noattr $(OUT)/$(TOP).v'

# PLACE AND ROUTE
route: netlist
	cd $(ROOT) && BLOCK_NETLIST=$(OUT)/$(TOP).v BLOCK_LEFS="$(LEFS)" BLOCK_OUT=$(OUT) BLOCK_ROWS=$(ROWS) BLOCK_SITES=$(SITES) \
	  openroad -no_init -no_splash -exit -threads 1 -log $(OUT)/flow.log block/flow.tcl

# MERGED GDS
merge: route
	cd $(ROOT) && $(SYSTEM_PYTHON) block/merge.py --def $(OUT)/$(TOP).def $(foreach lef,$(LEFS),--lef $(lef)) \
	  --map $(LAYER_MAP) --views $(VIEWS) --top $(TOP) --output $(OUT)/$(TOP).gds

# FUNCTION
# NETLIST, MODELS and SIM_OUT may name other paths, relative to the project's root.
sim:
	@cd $(ROOT) && for file in $(NETLIST) $(MODELS); do \
	  [ -f $$file ] || { echo "sim: missing $$file" >&2; exit 1; }; \
	done
	cd $(ROOT) && mkdir -p $(SIM_OUT) && iverilog -g2012 -o $(SIM_OUT)/$(TOP)_tb.vvp \
	  block/$(TOP)_tb.v $(NETLIST) $(MODELS) && vvp -n $(SIM_OUT)/$(TOP)_tb.vvp

# TIMING
# NETLIST, LIBERTY_TYP, LIBERTY_SLOW and STA_EXTRA may name other paths, relative to the project's root.
sta:
	cd $(ROOT) && STA_NETLIST=$(NETLIST) STA_LIBERTY_TYP=$(LIBERTY_TYP) STA_LIBERTY_SLOW=$(LIBERTY_SLOW) \
	  STA_PERIOD=$(CLOCK_PERIOD) STA_HIGH=$(CLOCK_HIGH) STA_EXTRA="$(STA_EXTRA)" \
	  sta -no_init -no_splash -exit block/sta.tcl

# STANDBY LEAKAGE
# NETLIST and DEF may name other paths, relative to the project's root; LEAK_EXTRA takes further options of
# block/leak.py, such as --word D=0x00ff,EN=1 in place of the default words.
leak:
	cd $(ROOT) && PYTHONPATH=$(ROOT) $(PYTHON) block/leak.py --netlist $(NETLIST) --def $(DEF) $(LEAK_EXTRA)
