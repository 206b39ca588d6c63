ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
OUT := build/block_kit
TOP := zero_detect16_kit
KIT_REF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LEFS := $(KIT_REF)/lef/sg13g2_tech.lef $(KIT_REF)/lef/sg13g2_stdcell.lef
KIT_LIBERTY_TYP := $(KIT_REF)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# Three rows of 31 sites hold the seven cells at 52% of the core, as zero_detect16 holds its logic cells.
ROWS := 3
SITES := 31

.PHONY: all clean netlist route

# Every step runs again on each call, into an emptied folder.
all: clean
	@$(MAKE) --no-print-directory -f $(lastword $(MAKEFILE_LIST)) route

clean:
	rm -rf $(ROOT)/$(OUT)

# NETLIST
netlist:
	cd $(ROOT) && mkdir -p $(OUT) && yosys -q -l $(OUT)/yosys.log \
	  -p 'read_liberty -lib $(KIT_LIBERTY_TYP)' \
	  -p 'read_slang block/kit/$(TOP).v --top $(TOP)' \
	  -p 'hierarchy -check -top $(TOP)' \
	  -p 'check -assert' \
	  -p 'flatten' \
	  -p 'write_verilog -noattr $(OUT)/$(TOP).v'

# PLACE AND ROUTE
route: netlist
	cd $(ROOT) && KIT_NETLIST=$(OUT)/$(TOP).v KIT_LEFS="$(LEFS)" KIT_OUT=$(OUT) KIT_ROWS=$(ROWS) KIT_SITES=$(SITES) \
	  openroad -no_init -no_splash -exit -threads 1 -log $(OUT)/flow.log block/kit/flow.tcl
