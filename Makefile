PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist sizing sim blocks test check clean
all: netlist

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# NETLIST
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; rm -f $@; exit 1; }

# SIZING
sizing:
	$(PYTHON) model/sizing.py model/sizing.toml --tcl build/sizing/pump_size.tcl

# SIMULATION
sim: netlist
	signoff sim benches/typical.toml regulate --corner tt --at high_range=1 --at iload=1.5u
	signoff sim benches/typical.toml startup --corner tt

BLOCKS := stage ring deadtime stop_timing driver chain_leak cmp_trip cmp_delay
blocks: netlist
	@mkdir -p build/blocks
	for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/blocks.toml $(BLOCKS) --corner $$corner --out build/blocks/$$corner \
	    >build/blocks/$$corner.txt 2>&1 || exit 1; \
	  cat build/blocks/$$corner.txt; \
	done

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

check: netlist test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

clean:
	rm -rf build
