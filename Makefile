CELLS := csp schmitt core sink_bias lpf integrator hold bias ctrl calinj
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

export PDK ?= ihp-sg13g2

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout test bench event signoff crossings flow rtl-lint datasheet model-linearity model-calibration clean

all: netlist

netlist: $(NETLISTS)

# xschem writes a top-level deck; the subckt lines are uncommented so the
# channel netlist can instantiate each cell
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	sed -e '/^\*\*\.subckt /,/^\*\./s/^\*+ /+ /' -e 's/^\*\*\.subckt /.subckt /' \
	  -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; exit 1; }

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1
	@grep -E '^core:|DRC errors' build/layout/core.log
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

doc/core_layout.png: build/layout/core.gds doc/plot_core_layout.py
	klayout -zz -r doc/plot_core_layout.py -rd gds=build/layout/core.gds -rd png=$@

test:
	$(PYTHON) -m pytest -q tests

bench: netlist layout
	signoff sim signoff/channel.toml $(BENCH) --corner $(or $(CORNER),tt)

event: netlist layout
	signoff sim signoff/channel.toml function --corner tt

signoff: netlist layout
	signoff run signoff/channel.toml

crossings: netlist layout
	$(PYTHON) crossings/run.py $(if $(WORKERS),--workers $(WORKERS))

flow:
	$(PYTHON) flow/run.py

rtl-lint:
	verilator --lint-only -Wall rtl/cal_search.sv

# a run that misses a row still leaves its curves, so every run goes ahead and the target fails at the end
datasheet: netlist layout
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@mkdir -p build/datasheet
	status=0; \
	for bench in inl recovery enc rejection rejection_40p model; do \
	  for corner in tt ss_cold ff_hot; do \
	    run=build/datasheet/$${bench}_$$corner; \
	    commit=$$(git describe --always --dirty); \
	    signoff sim signoff/channel.toml $$bench --corner $$corner --samples 0 --out $$run || status=1; \
	    echo $$commit > $$run/commit || status=1; \
	  done; \
	done; \
	$(PYTHON) doc/plot_datasheet.py --runs build/datasheet --out doc && exit $$status

# records on the model, outside CI
MODEL_PARAMETERS ?= tests/cases/model_typical.txt

model-linearity:
	@mkdir -p build/records
	$(PYTHON) benches/model_records.py linearity $(MODEL_PARAMETERS) > build/records/linearity.txt; \
	  status=$$?; cat build/records/linearity.txt; exit $$status

model-calibration:
	@mkdir -p build/records
	$(PYTHON) benches/model_records.py calibration $(MODEL_PARAMETERS) > build/records/calibration.txt; \
	  status=$$?; cat build/records/calibration.txt; exit $$status

clean:
	rm -rf build

# the start-up search's logic against the transistor channel from power-up, 40 pF strip, outside CI
.PHONY: startup-search
startup-search: netlist layout
	$(PYTHON) startup_search/run.py
