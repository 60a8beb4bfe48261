# hulrc build and checks
PYTHON ?= python3
XSCHEM ?= xschem
CELLS_SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(CELLS_SCH))
COSIM := build/cosim/hulrc_dsm_cosim.so
CORNER ?= typ

.PHONY: all netlist cosim test loop signoff clean

all: netlist cosim

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

cosim: $(COSIM)

# vlnggen names the library after the first Verilog file
$(COSIM): rtl/hulrc_dsm_cosim.v rtl/hulrc_dsm.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/hulrc_dsm_cosim.v ../../rtl/hulrc_dsm.sv > vlnggen.log 2>&1
	@test -s $@ || { cat build/cosim/vlnggen.log; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

loop: all
	signoff sim signoff/hulrc.toml loop --corner $(CORNER)

signoff: all
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
