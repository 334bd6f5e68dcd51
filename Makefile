# Caurel build: netlists from xschem, the DAC array, the control's co-simulation library, the
# comparator's layout, the real-number model and the logic benches, then the measurement tests
# and sign-off.
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists dac-array cosim control-smoke switch-sweep sampling kickback figure-cases test convert clean datasheet-plots results results-test

all: netlists dac-array cosim layout model logic

# NETLISTS
netlists: $(NETLISTS)

# Runs that start together need their own undo store, so that xschem does not exit early.
build/netlist/%.spice: xschem/%.sch | build/netlist
	@mkdir -p $${HOME:-/root}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

build/netlist:
	mkdir -p $@

# DAC ARRAY
dac-array: spice/dac_array.spice

spice/dac_array.spice: spice/dac_array.tcl
	tclsh $< > $@.tmp && mv $@.tmp $@

# CO-SIMULATION LIBRARY
cosim: build/cosim/sar_cosim.so

# ngspice exits 0 even when Verilator fails, so the old library is removed first.
build/cosim/sar_cosim.so: rtl/sar_control.sv rtl/sar_cosim.v
	mkdir -p build/cosim
	cd build/cosim && rm -f sar_cosim.so && ngspice vlnggen $(abspath rtl/sar_cosim.v) $(abspath rtl/sar_control.sv) > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen wrote no $@ (see build/cosim/vlnggen.log)"; exit 1; }

# CONTROL SMOKE TEST
# ngspice does not expand $$ROOT in the d_cosim model line, so the run uses copies with the path filled in.
SMOKE := build/control_smoke
control-smoke: build/cosim/sar_cosim.so
	mkdir -p $(SMOKE)/spice
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $(SMOKE)/.spiceinit
	echo "set sourcepath = ( . $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )" >> $(SMOKE)/.spiceinit
	for model in psp103 r3_cmc mosvar; do echo "osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$$model.osdi"; done >> $(SMOKE)/.spiceinit
	sed 's|$$ROOT|$(CURDIR)|g' spice/sar_control.spice > $(SMOKE)/spice/sar_control.spice
	sed 's|$$ROOT|$(CURDIR)/$(SMOKE)|g' benches/design/control_smoke.sp > $(SMOKE)/control_smoke.sp
	cd $(SMOKE) && SPICE_USERINIT_DIR=$(CURDIR)/$(SMOKE) ngspice -b control_smoke.sp > control_smoke.log 2>&1; status=$$?; grep -E '^(code =|ERROR)' control_smoke.log; exit $$status

# DESIGN RUNS
# Outside CI. Each corner's log is kept in build/design, and a failed run fails the target.
DESIGN_CORNERS := slow_cold typical fast_hot
FIGURE_LINES := '^[a-z_0-9]+ += '

# $(call design_run,BENCH,CORNERS,LINES)
define design_run
	status=0; for corner in $(2); do \
	  SPICE_USERINIT_DIR=build/design ngspice -b benches/design/$$corner.inc benches/design/$(1).sp \
	    > build/design/$(1).$$corner.log 2>&1 || status=1; \
	  grep -E $(3) build/design/$(1).$$corner.log | sed "s/^/$$corner: /"; done; exit $$status
endef

switch-sweep: build/design/.spiceinit | build/design
	$(call design_run,switch_sweep,slow_cold typical,$(FIGURE_LINES))

sampling: netlists dac-array build/design/.spiceinit | build/design
	$(call design_run,sampling,$(DESIGN_CORNERS),$(FIGURE_LINES))

# The drivers' balance is run at the locked corners, at ff 1.08 V 85 C and at both skews, each at
# the supply that widens it, KICKBACK_CORES runs at a time.
KICKBACK_CORNERS := typical slow_cold fast_hot fast_hot_low_vdd sf_low_vdd_cold sf_low_vdd_hot fs_high_vdd_cold fs_high_vdd_hot
KICKBACK_CORES ?= 4
kickback: netlists dac-array build/design/.spiceinit | build/design
	@status=0; for corner in $(KICKBACK_CORNERS); do echo $$corner; done | \
	  xargs -P $(KICKBACK_CORES) -n 1 sh -c 'SPICE_USERINIT_DIR=build/design ngspice -b benches/design/$$0.inc \
	    benches/design/kickback.sp > build/design/kickback.$$0.log 2>&1 || { echo "kickback $$0: failed"; exit 1; }' || status=1; \
	for corner in $(KICKBACK_CORNERS); do \
	  grep -E '^(zero|full|mid|settling|charge|kickback)' build/design/kickback.$$corner.log | sed "s/^/$$corner: /"; \
	  grep -q '^charge ' build/design/kickback.$$corner.log || status=1; \
	done; exit $$status

# The design runs' start-up file: one thread, the kit's compiled models, and a search path that
# finds the kit's model and standard-cell files under PDK_ROOT, so the decks and corner files
# name them without a folder.
build/design/.spiceinit: | build/design
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $@
	echo "set sourcepath = ( . $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )" >> $@
	for model in psp103 r3_cmc mosvar; do echo "osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$$model.osdi"; done >> $@

build/design:
	mkdir -p $@

# LAYOUT, RULE FIGURES, CROSSINGS, MODEL, LOGIC, FLOW
include layout/layout.mk
include layout/rules.mk
include benches/design/crossings.mk
include model/model.mk
include model/blocks.mk
include flow/flow.mk

# MEASUREMENT TESTS
figure-cases:
	tclsh tests/figure_cases.tcl

# SIGN-OFF
test: all figure-cases rules-test rules model-test logic-test fits-test sndr-test flow-test results-test
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

convert: all
	signoff sim signoff/caurel.toml convert --corner typical

clean:
	rm -rf build

# RESULTS TABLES
# Outside CI: doc/results/ and the README's results from the sign-off run of a clean clone,
# SIGNOFF_CLONE, and from the design runs' logs in build/design, which simulated the circuits of
# DESIGN_COMMIT.
DESIGN_COMMIT ?= $(shell git rev-parse --short HEAD)
results:
	@test -n "$(SIGNOFF_CLONE)" || { echo "give SIGNOFF_CLONE, the root of a clone that ran bash .ci/run"; exit 1; }
	python3 doc/results.py --signoff $(SIGNOFF_CLONE) --design build/design --design-commit $(DESIGN_COMMIT)

# No cache or bytecode is left in the work tree.
results-test:
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -p no:cacheprovider tests/cases/results

# DATASHEET PLOTS
# Outside CI, from the typical run of the model bench, which must be made first:
# signoff sim signoff/caurel.toml model --corner typical
PLOT_RUN ?= build/signoff/caurel.sim.model/spec/model/typical
datasheet-plots: model
	python3 model/plots.py --params $(PLOT_RUN)/params.txt --codes $(PLOT_RUN)/codes.txt --out doc
