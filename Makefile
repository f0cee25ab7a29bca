PYTHON ?= python3
XSCHEM = xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
CELLS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('design/primitives.toml', 'rb'))))")
BENCHES := $(basename $(notdir $(wildcard xschem/tb/*.sch)))

.PHONY: all layout netlists benches test signoff clean

all: layout netlists benches

layout:
	$(PYTHON) -m jurycell.layout --out build/gds

netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch | build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_subckt 1; set lvs_netlist 1' -o build/netlist $<
	test -s $@

benches: $(BENCHES:%=build/benches/%.spice)

build/benches/%.spice: xschem/tb/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/benches $(HOME)/.xschem
	$(XSCHEM) -o build/benches $<
	test -s $@

build/netlist build/benches $(HOME)/.xschem:
	mkdir -p $@

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/primitives.toml

clean:
	rm -rf build
