PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist sizing layout sim blocks crossings crossing-blocks crossing-ip plots test check clean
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

# LAYOUT
layout: sizing
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/pump_array.tcl </dev/null >build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -s build/layout/pump_array.gds && test -s build/layout/pump_array.spice || { cat build/layout/magic.log; exit 1; }

# SIMULATION
sim: netlist layout
	signoff sim signoff/pump.toml regulate --corner tt --samples 0 --at high_range=1 --at iload=1.5u --at vdd=0.60 --out build/sim/regulate
	signoff sim signoff/pump.toml startup --corner tt --samples 0 --at vdd=0.55 --out build/sim/startup

BLOCKS := stage ring deadtime stop_timing driver chain_leak cmp_trip cmp_delay cmp_ramp pump_current
blocks: netlist layout
	@mkdir -p build/blocks
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/pump.toml $(BLOCKS) --corner $$corner --out build/blocks/$$corner \
	    >build/blocks/$$corner.txt 2>&1 || exit 1; \
	  cat build/blocks/$$corner.txt; \
	done

# Each crossing corner with its own supply, since rows that name 0.55 V would
# otherwise hold the block benches there. The stage bench has no supply.
CROSSINGS := ss_hot_low:0.55 ss_hot_high:0.65 ff_cold_low:0.55 ff_cold_high:0.65 \
  ff_hot_low:0.55 ss_cold_high:0.65 ss_cold_passives_high:0.55 ff_hot_passives_low:0.65
crossings: crossing-blocks crossing-ip

crossing-blocks: netlist layout
	@mkdir -p build/crossings
	@status=0; for pair in $(CROSSINGS); do \
	  corner=$${pair%%:*}; supply=$${pair##*:}; \
	  echo "== $$corner at $$supply V"; \
	  { signoff sim benches/crossings.toml stage --corner $$corner --samples 0 \
	      -j $(JOBS) --out build/crossings/$$corner/stage || status=1; \
	    signoff sim benches/crossings.toml $(filter-out stage,$(BLOCKS)) --corner $$corner --samples 0 \
	      --at vdd=$$supply -j $(JOBS) --out build/crossings/$$corner/blocks || status=1; \
	  } >build/crossings/$$corner.txt 2>&1; \
	  cat build/crossings/$$corner.txt; \
	done; exit $$status

# The whole IP at the crossings, all corners at once, one run at a time each:
# the two loaded regulation rows at the crossing's supply, the unloaded one at
# 0.65 V, and start-up. cycles, preset_v and steps are named so that the rows'
# longer variants are not run again.
IP_CROSSINGS := ss_hot_low:0.55 ff_cold_low:0.55 ff_hot_low:0.55 ss_cold_passives_high:0.55 \
  ff_hot_passives_low:0.65
REGULATE_AT := --at cycles=100 --at preset_v=1.248 --at steps=500
crossing-ip: netlist layout
	@mkdir -p build/crossings
	@for pair in $(IP_CROSSINGS); do \
	  corner=$${pair%%:*}; supply=$${pair##*:}; out=build/crossings/$$corner; \
	  sim="signoff sim benches/crossings.toml"; \
	  { echo "== whole IP, $$corner at $$supply V"; \
	    $$sim regulate --corner $$corner --samples 0 $(REGULATE_AT) --at vdd=$$supply \
	      --at high_range=1 --at iload=1.5u --out $$out/regulate_hi; \
	    $$sim regulate --corner $$corner --samples 0 $(REGULATE_AT) --at vdd=$$supply \
	      --at high_range=0 --at iload=0.15u --out $$out/regulate_lo; \
	    $$sim regulate --corner $$corner --samples 0 $(REGULATE_AT) --at vdd=0.65 \
	      --at high_range=1 --at iload=0 --out $$out/regulate_noload; \
	    $$sim startup --corner $$corner --samples 0 --at vdd=$$supply --out $$out/startup; \
	  } >$$out.ip.txt 2>&1 & \
	done; wait
	@cat build/crossings/*.ip.txt
	@# signoff sim exits non-zero on any row it prints as missed, and it prints
	@# every row of the bench, so a run counts as failed only when its figures
	@# are missing.
	@status=0; for pair in $(IP_CROSSINGS); do \
	  log=build/crossings/$${pair%%:*}.ip.txt; \
	  test $$(grep -c '^regulate .*vout_min_v=' $$log) -eq 3 && grep -q '^startup .*rise_us=' $$log \
	    || { echo "crossing-ip: figures missing in $$log"; status=1; }; \
	done; exit $$status

# PLOTS
# Regulation and start-up come from the runs of `make check`; the load sweep and
# the model runs with extra held levels are run here. Rows that name another
# load are printed but judge nothing here.
LOADS := 0.1u,0.3u,0.6u,1u,1.5u
SWEEP_V := 0.8,0.9,1.0,1.1
plots: netlist layout
	-signoff sim signoff/pump.toml regulate --corner tt --samples 0 --at vdd=0.55 --at high_range=1 \
	  --at iload=$(LOADS) --at cycles=100 -j $(JOBS) --out build/plots/efficiency >build/plots.log 2>&1
	@mkdir -p build/plots/model
	for corner in tt ss_cold ff_hot; do \
	  MODEL_SWEEP_V=$(SWEEP_V) signoff sim signoff/pump.toml model --corner $$corner --samples 0 --at vdd=0.55 \
	    --out build/plots/model/$$corner >build/plots/model/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) doc/plots/efficiency.py $(LOADS)
	$(PYTHON) doc/plots/iout.py
	$(PYTHON) doc/plots/regulation.py
	$(PYTHON) doc/plots/startup.py

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

check: netlist layout test
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

clean:
	rm -rf build
