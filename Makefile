VENV := build/venv
PYTHON := $(VENV)/bin/python
# The source tree in the working folder comes first, so that a patched copy runs its own code.
BLADE := PYTHONPATH=$(CURDIR) $(PYTHON) -m blade.cli
# the kit tools' Python, which carries the klayout module
SYSTEM_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VIEWS := build/views
CELLS := INV_X1 TAP FILL1 FILL2 FILL4 DOM_AND2 DOM_OR4 DOM_OR4_STD
# kit cells that the comparison bench and its tests run
KIT_CELLS := sg13g2_or4_1 sg13g2_and2_1 sg13g2_inv_1
KKEEPER := 0.1
# ngspice processes of blade char; by default one for each core that make may use
JOBS ?=
# pytest workers, one for each of CI's two cores
PYTEST_WORKERS ?= 2
export PDK := ihp-sg13g2

.PHONY: all setup views extract char liberty leakage-test block block-sim block-sta block-leak block-kit block-compare test pytest signoff update clean

all: char

# the project's own Python, beside the kit's klayout module
setup: $(VENV)/.ready

$(VENV)/.ready: pyproject.toml
	$(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# every cell from source into build/
views: setup
	$(BLADE) build $(CELLS) --kkeeper $(KKEEPER) --views $(VIEWS)

extract: views
	signoff extract signoff/blade.toml
	signoff extract signoff/blade.toml $(KIT_CELLS)

# Liberty at the full and the reduced supply into build/lib/, and the Verilog models beside the views
char: extract
	$(BLADE) char --corner typ --corner slow --vdd 1.2 $(if $(JOBS),--jobs $(JOBS))
	$(BLADE) char --vdd low $(if $(JOBS),--jobs $(JOBS))

# the same Liberty and Verilog models again from the results in build/char/, with no simulation
liberty: setup
	$(BLADE) char --rewrite --corner typ --corner slow --vdd 1.2
	$(BLADE) char --rewrite --vdd low

# the leakage test alone, which the fault leakage_state_halved runs on a copy
leakage-test: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_leakage.py -k liberty_state

# the zero-detect block, placed, routed and merged into build/block/, from the views that make built
block:
	$(MAKE) --no-print-directory -C block

# the testbench on the routed netlist of the block
block-sim:
	$(MAKE) --no-print-directory -C block sim

# static timing of the routed block at typ and slow
block-sta:
	$(MAKE) --no-print-directory -C block sta

# standby leakage of the routed block with CLK low, from Liberty and from one operating point
block-leak: setup
	$(MAKE) --no-print-directory -C block leak

# the same function in the kit's static cells, placed and routed into build/block_kit/, as a study beside the block
block-kit:
	$(MAKE) --no-print-directory -C block/kit

# area, evaluate delay and standby leakage of both blocks, from what make block and make block-kit wrote
block-compare: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) block/kit/compare.py

# each stage prints its time, so the CI budget is measured at every landing, and a failed stage stops the run
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory extract; status=$$?; echo "=== stage build and extract: $$(($$(date +%s) - start)) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory char; status=$$?; echo "=== stage characterise: $$(($$(date +%s) - start)) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory block && $(MAKE) --no-print-directory block-sta && $(MAKE) --no-print-directory block-leak; status=$$?; echo "=== stage block: $$(($$(date +%s) - start)) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; echo "=== stage pytest: $$(($$(date +%s) - start)) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; echo "=== stage signoff: $$(($$(date +%s) - start)) s"; exit $$status

# Each test file runs whole on one worker, so that a file's module fixtures run once and no two workers share a
# folder under build/. Every ngspice run inside keeps to one thread. Files go out in the order that tests/conftest.py
# sets, longest first, in place of xdist's order by the number of tests.
pytest: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -n $(PYTEST_WORKERS) --dist loadfile --no-loadscope-reorder --durations=10

signoff:
	signoff run signoff/blade.toml

# copy the rebuilt views and Liberty over the committed ones, for a commit
# Only the kinds that signoff's rebuilt check compares are copied, because the GDS lies beside them and is never
# committed.
update:
	set -e; for cell in $(CELLS); do \
	  cp $(VIEWS)/$$cell/$$cell.cdl $(VIEWS)/$$cell/$$cell.lef cells/$$cell/; \
	  for file in keeper.yaml $$cell.v; do \
	    if [ -f $(VIEWS)/$$cell/$$file ]; then cp $(VIEWS)/$$cell/$$file cells/$$cell/; fi; \
	  done; \
	done
	mkdir -p lib && cp build/lib/*.lib lib/

clean:
	rm -rf build
