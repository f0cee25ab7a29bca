PYTHON ?= python3
XSCHEM = xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
CELLS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('design/primitives.toml', 'rb'))))")
# cells whose devices need a tap ring and end dummies, and the bare rings
CHECKED := $(shell $(PYTHON) -c "import tomllib; print(' '.join(n for n, s in tomllib.load(open('design/primitives.toml', 'rb')).items() if s['family'] in ('guard_ring', 'mirror', 'diffpair', 'pass_array')))")
BENCHES := $(basename $(notdir $(wildcard xschem/tb/*.sch)))
REGULATOR := ldo_amplifier ldo

.PHONY: all install layout netlists benches extracted unmerged checks test signoff clean

all: layout netlists benches extracted

# the project is run from the work tree, so only its dependencies are installed
install:
	$(PYTHON) -m pip install --quiet $$($(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")

layout:
	$(PYTHON) -m jurycell.layout --out build/gds
	$(PYTHON) -m jurycell.layout.ldo --out build/gds

# the regulator's netlists for simulation: C extraction with parallel fingers on one line,
# and the RC extraction reduced to the resistors that matter, which sign-off simulates
extracted: build/merged/ldo.spice build/reduced/ldo.spice

build/merged/ldo.spice: layout build/netlist/ldo.spice
	$(PYTHON) -m jurycell.extracted build/gds/ldo.gds ldo build/netlist/ldo.spice $@

build/reduced/ldo.spice: build/unmerged/ldo.rc.spice
	$(PYTHON) -m jurycell.reduction $< ldo $@

# Magic's netlists finger by finger, without and with wiring resistance, for the start-up
# deck tests/cases/extraction_speed/startup.cir
unmerged: build/unmerged/ldo.c.spice build/unmerged/ldo.rc.spice

build/unmerged/ldo.%.spice: layout build/netlist/ldo.spice
	$(PYTHON) -m jurycell.extracted --mode $* --unmerged build/gds/ldo.gds ldo build/netlist/ldo.spice $@

netlists: $(CELLS:%=build/netlist/%.spice) $(REGULATOR:%=build/netlist/%.spice)

build/netlist/ldo.spice: xschem/ldo_amplifier.sch xschem/ldo_amplifier.sym xschem/ldo.sym

build/netlist/%.spice: xschem/%.sch | build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_subckt 1; set lvs_netlist 1' -o build/netlist $<
	test -s $@

benches: $(BENCHES:%=build/benches/%.spice)

build/benches/%.spice: xschem/tb/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/benches $(HOME)/.xschem
	$(XSCHEM) -o build/benches $<
	test -s $@

build/netlist build/benches $(HOME)/.xschem:
	mkdir -p $@

checks: layout
	for cell in $(CHECKED) ldo; do $(PYTHON) -m jurycell.layout.checks build/gds/$$cell.gds $$cell || exit 1; done
	$(PYTHON) -m jurycell.wiring build/gds/ldo.gds

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/primitives.toml
	signoff run signoff/ldo.toml

clean:
	rm -rf build
