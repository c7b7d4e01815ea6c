PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bitcalm.toml
STAGE := tools/stage
# kit cells that the studies simulate beside the library's, extracted the same way
KIT_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1

export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow
export PYTHON

.PHONY: all setup views extract char studies block test cell edges update clean

all: setup views extract char studies block

setup:
	@$(STAGE) setup tools/setup.sh

views: setup
	@$(STAGE) layouts $(PYTHON) -m bitcalm.build --drc

extract: views
	@$(STAGE) extraction sh -c '$(SIGNOFF) extract $(CONFIG) && $(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)'

# Liberty and Verilog from ngspice runs on the extracted cells, one run a core
char: extract
	@$(STAGE) characterisation sh -c '$(PYTHON) -m bitcalm.char.run && $(PYTHON) -m bitcalm.char.liberty && $(PYTHON) -m bitcalm.char.verilog'

# the clock-energy and hazard studies at every corner, one ngspice run a core; they read the
# extracted cells, and the hazard study the Liberty of bcr_dffcg_1
studies: char
	@$(STAGE) studies sh -c '$(PYTHON) -m bitcalm.studies.clock_energy && $(PYTHON) -m bitcalm.studies.hazard'

# cfgreg16: mapped by Yosys onto the library, then placed and routed by the installed
# OpenROAD-flow-scripts in its own folder under build/block
block: char
	@$(STAGE) block block/build.sh

test: all
	@$(STAGE) simulation tests/block/simulate.sh
	@$(STAGE) pytest $(PYTHON) -m pytest -q
	@$(STAGE) signoff $(SIGNOFF) run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# one cell's layout and views, for a planted fault's build
cell:
	$(PYTHON) -m bitcalm.build $(CELL)

# regenerates the committed edge table from the kit
edges:
	$(PYTHON) tools/read_kit_edges.py -o rules/hd_edges.toml

# copies the views just built over the committed ones, which [[rebuilt]] compares
update:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

clean:
	rm -rf build
