# hulrc build and checks
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEM ?= xschem
CELLS_SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(CELLS_SCH))
COSIM := build/cosim/hulrc_logic_cosim.so
MODEL := build/model/hulrc_model
PYTHON_DEPS := build/python-deps.stamp
CORNER ?= typ
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all netlist cosim model layout extracted layout-plot test loop charge dsm flow sweep signoff clean

all: $(PYTHON_DEPS) netlist cosim model build/netlist/hulrc_core.spice layout extracted

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

# schematic of the drawn core, for LVS and the core's own benches
build/netlist/hulrc_core.spice: spice/hulrc_core.spice build/netlist/hulrc_ota.spice build/netlist/hulrc_sc.spice
	cat $^ > $@

# Magic writes the generated device cells into its working folder, which must start empty
layout: build/gds/hulrc_core.gds

build/gds/hulrc_core.gds: layout/hulrc_core.tcl layout/extblock.py
	@rm -rf build/mag && mkdir -p build/mag build/gds
	cd build/mag && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		../../layout/hulrc_core.tcl </dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/mag/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# Magic's extraction of the core, and a copy with its parallel fingers merged,
# which signoff/hulrc.toml simulates because it runs about 30% faster
extracted: build/extracted/hulrc_core_merged.spice

build/extracted/hulrc_core.spice: build/gds/hulrc_core.gds build/netlist/hulrc_core.spice signoff/hulrc_core.toml
	signoff extract signoff/hulrc_core.toml hulrc_core
	@test -s $@

build/extracted/hulrc_core_merged.spice: build/extracted/hulrc_core.spice layout/merge_fingers.py hulrc/netlist.py
	$(PYTHON) layout/merge_fingers.py $< $@

layout-plot: build/gds/hulrc_core.gds
	@mkdir -p doc/plots
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/plots/hulrc_core_layout.png

cosim: $(COSIM)

# vlnggen names the library after the first Verilog file
$(COSIM): rtl/hulrc_logic_cosim.v rtl/hulrc_logic.sv rtl/hulrc_dsm.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/hulrc_logic_cosim.v ../../rtl/hulrc_logic.sv ../../rtl/hulrc_dsm.sv > vlnggen.log 2>&1
	@test -s $@ || { cat build/cosim/vlnggen.log; exit 1; }

# real-number model of the loop around the logic's own RTL
model: $(MODEL)

$(MODEL): model/hulrc_model.sv rtl/hulrc_logic.sv rtl/hulrc_dsm.sv
	@rm -rf build/model && mkdir -p build/model
	verilator --binary --no-sched-zero-delay --top-module hulrc_model -j 4 --Mdir build/model/obj -o ../hulrc_model \
		model/hulrc_model.sv rtl/hulrc_logic.sv rtl/hulrc_dsm.sv > build/model/verilator.log 2>&1 || \
		{ cat build/model/verilator.log; exit 1; }
	@test -x $@

# Python packages, installed once on a machine that lacks them. A Python that
# refuses pip installs (an externally managed system Python) gets a venv in
# build/venv, which the tests then use.
VENV := build/venv
$(PYTHON_DEPS): requirements.txt
	@mkdir -p build
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install -q -r requirements.txt 2>/dev/null || \
		{ $(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install -q -r requirements.txt; }
	@touch $@

test: $(PYTHON_DEPS) $(MODEL)
	$$(test -x $(VENV)/bin/python && echo $(VENV)/bin/python || echo $(PYTHON)) -m pytest -q tests

loop: all
	PATH="$$(test -d $(VENV)/bin && echo $(CURDIR)/$(VENV)/bin:)$$PATH" signoff sim signoff/hulrc.toml loop --corner $(CORNER)

# fixed-clock charge-transfer bench: supply term and chopper kick, outside the sign-off
charge: all
	PATH="$$(test -d $(VENV)/bin && echo $(CURDIR)/$(VENV)/bin:)$$PATH" signoff sim benches/diagnostics.toml charge --corner $(CORNER)

# the logic's bench and reset test, and its run through the stock OpenROAD flow
dsm flow:
	signoff sim signoff/hulrc.toml $@ --corner typ

# the model over temperature at each corner, outside CI; curves in build/sweep, the plot in doc/plots
SWEEP_CORNERS ?= typ slow fast
sweep: all
	@mkdir -p build/sweep
	@status=0; for corner in $(SWEEP_CORNERS); do \
		PATH="$$(test -d $(VENV)/bin && echo $(CURDIR)/$(VENV)/bin:)$$PATH" signoff sim benches/diagnostics.toml sweep \
			--corner $$corner --out build/signoff/sweep_$$corner || status=1; \
	done; \
	$$(test -x $(VENV)/bin/python && echo $(VENV)/bin/python || echo $(PYTHON)) benches/plot_sweep.py || status=1; \
	exit $$status

signoff: all
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
