.PHONY: crossings mismatch wakeup supply-order plate-offset recovery ripple-transitions sndr-transistors sndr-compare

# WHOLE-CONVERTER MISMATCH
# Five fixed-seed samples of ripple and convert at typical, run side by side on three and two cores.
MISMATCH := build/design/mismatch
MISMATCH_SAMPLES := 5
MISMATCH_RUNS := typical $(addprefix typical_sample_,$(shell seq $(MISMATCH_SAMPLES)))

# $(call mismatch_sim,BENCH,CORES)
define mismatch_sim
	( TIMEFORMAT="$(1): wall %R s, cpu %U s"; time signoff sim signoff/caurel.toml $(1) --corner typical \
	    --samples $(MISMATCH_SAMPLES) -j $(2) --out $(MISMATCH)/$(1) > $(MISMATCH)/$(1).log 2>&1 ) 2> $(MISMATCH)/$(1).time
endef

mismatch: all
	rm -rf $(MISMATCH) && mkdir -p $(MISMATCH)
	@$(call mismatch_sim,ripple,3) & $(call mismatch_sim,convert,2) & wait; \
	status=0; cat $(MISMATCH)/ripple.time $(MISMATCH)/convert.time; \
	for bench in ripple convert; do \
	  grep '^row ' $(MISMATCH)/$$bench.log; \
	  for run in $(MISMATCH_RUNS); do \
	    folder=$(MISMATCH)/$$bench/spec/$$bench/$$run; \
	    figure=$$(grep -E '^[a-z_]+ = ' $$folder/post.log 2>/dev/null); \
	    if [ -z "$$figure" ]; then echo "$$bench $$run: no figure (see $$folder)"; status=1; continue; fi; \
	    echo "$$bench $$run: $$figure; $$(grep -E '^code_[0-9]+ = ' $$folder/run.log | tr -s ' ' | tr '\n' ' ')"; \
	  done; done; exit $$status

# CORNER CROSSINGS
# Each block's shortest bench once at each crossing and at the kit's skewed corners: the decision
# bench through signoff with the corners of benches/design/design.toml, the sampling and kickback
# design runs with their corner files. Five runs at a time unless CROSSING_CORES says otherwise.
CROSSINGS := slow_hot fast_hot_low_vdd slow_cold_fast_passives fast_hot_slow_passives slow_cold_trough \
  sf_low_vdd_cold sf_low_vdd_hot fs_high_vdd_cold fs_high_vdd_hot
CROSSING_RUNS := build/design/crossings
CROSSING_CORES ?= 5
comma := ,
empty :=
space := $(empty) $(empty)
DECISION_LINES := '^(delay_rise_ns|delay_fall_ns|plate_rise_mv|plate_fall_mv|kick_mv|energy_fj) = '
SAMPLING_LINES := '^[a-z_0-9]+ = |^[01] 0\.[567] '
KICKBACK_LINES := '^(zero|full|mid|settling|charge|kickback)'

crossings: all build/design/.spiceinit
	rm -rf $(CROSSING_RUNS) && mkdir -p $(CROSSING_RUNS)
	@status=0; TIMEFORMAT="decision: wall %R s, cpu %U s"; \
	time signoff sim benches/design/design.toml decision --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	  -j $(CROSSING_CORES) --out $(CROSSING_RUNS)/decision > $(CROSSING_RUNS)/decision.log 2>&1 || status=1; \
	TIMEFORMAT="sampling and kickback: wall %R s, cpu %U s"; \
	time for bench in sampling kickback; do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P $(CROSSING_CORES) -n 2 sh -c 'SPICE_USERINIT_DIR=build/design ngspice -b benches/design/$$1.inc benches/design/$$0.sp \
	    > $(CROSSING_RUNS)/$$0.$$1.log 2>&1 || { echo "$$0 $$1: ngspice failed"; exit 1; }' || status=1; \
	grep '^row ' $(CROSSING_RUNS)/decision.log; \
	for corner in $(CROSSINGS); do \
	  folder=$(CROSSING_RUNS)/decision/spec/decision/$$corner; \
	  if ! grep -q '^delay_ns = ' $$folder/post.log 2>/dev/null; then echo "decision $$corner: no figure (see $$folder)"; status=1; continue; fi; \
	  grep -h '^delay_ns = ' $$folder/post.log | sed "s/^/decision $$corner: /"; \
	  grep -E $(DECISION_LINES) $$folder/run.log | sed "s/^/decision $$corner: /"; \
	done; \
	for corner in $(CROSSINGS); do \
	  grep -E $(SAMPLING_LINES) $(CROSSING_RUNS)/sampling.$$corner.log | sed "s/^/sampling $$corner: /"; \
	  grep -E $(KICKBACK_LINES) $(CROSSING_RUNS)/kickback.$$corner.log | sed "s/^/kickback $$corner: /"; \
	done; exit $$status

# WAKE-UP
# Power-up and PD exit of the whole converter at typical and slow_cold, through signoff.
WAKEUP := build/design/wakeup

wakeup: all | build/design
	@status=0; TIMEFORMAT="wakeup: wall %R s, cpu %U s"; \
	time signoff sim benches/design/design.toml wakeup --corner typical,slow_cold -j 2 \
	  --out $(WAKEUP) > build/design/wakeup.log 2>&1 || status=1; \
	for corner in typical slow_cold; do \
	  log=$(WAKEUP)/spec/wakeup/$$corner/run.log; \
	  grep -E '^instant ' $$log | sed "s/^/wakeup $$corner: /"; \
	  grep -E '^(power_up|pd_exit)_[a-z_]+ = ' $$log | sed "s/^/wakeup $$corner: /"; \
	  grep -q '^pd_exit_cm_conversions = ' $$log || { echo "wakeup $$corner: no figures (see $$log)"; status=1; }; \
	done; exit $$status

# SUPPLY ORDER
# VREF and a full-scale input up while VDD is held at 0 V or left unpowered.
supply-order: netlists dac-array build/design/.spiceinit | build/design
	$(call design_run,supply_order,typical fast_hot,'^[a-z_]+ rail_v = ')

# PLATE OFFSET
# End-of-range plate offset less the mid-scale one before the last decision, at the locked
# corners, the crossings and the skewed corners, PLATE_CORES runs at a time.
PLATE_CORNERS := typical slow_cold fast_hot $(CROSSINGS)
PLATE_CORES ?= 6

plate-offset: netlists dac-array build/design/.spiceinit | build/design
	@status=0; TIMEFORMAT="plate_offset: wall %R s, cpu %U s"; \
	time for corner in $(PLATE_CORNERS); do echo $$corner; done | \
	  xargs -P $(PLATE_CORES) -n 1 sh -c 'SPICE_USERINIT_DIR=build/design ngspice -b benches/design/$$0.inc \
	    benches/design/plate_offset.sp > build/design/plate_offset.$$0.log 2>&1 || { echo "plate_offset $$0: failed"; exit 1; }' || status=1; \
	for corner in $(PLATE_CORNERS); do \
	  grep -E '^(end_less_mid_mv|over_zero_less_mid_mv|over_full_less_mid_mv) = ' build/design/plate_offset.$$corner.log \
	    | sed "s/^/$$corner: /" | tr '\n' ' '; echo; \
	  grep -q '^end_less_mid_mv = ' build/design/plate_offset.$$corner.log || status=1; \
	done; exit $$status

# OVER-RANGE AND POWER-DOWN
# The recovery bench and its sign-off rows at the three locked corners alone.
RECOVERY := build/design/recovery

recovery: all | build/design
	@status=0; TIMEFORMAT="recovery: wall %R s, cpu %U s"; \
	time signoff sim signoff/caurel.toml recovery --corner typical,slow_cold,fast_hot -j 3 \
	  --out $(RECOVERY) > build/design/recovery.log 2>&1 || status=1; \
	grep -E '^row ' build/design/recovery.log; \
	for corner in typical slow_cold fast_hot; do \
	  log=$(RECOVERY)/spec/recovery/$$corner/post.log; \
	  grep -E '^[a-z_]+ = ' $$log 2>/dev/null | tr '\n' ' ' | sed "s/^/recovery $$corner: /"; echo; \
	  grep -q '^pd_current_ua = [0-9]' $$log 2>/dev/null || status=1; \
	done; exit $$status

# RIPPLE ON A CODE TRANSITION
# The ripple deck with the input on the transition 252 to 253 and on 127 to 128, as a bisection
# without ripple finds it in each run, on five fixed-seed mismatch samples at fast_hot_low_vdd and
# slow_cold, RIPPLE_CORES runs at a time.
RIPPLE_RUNS := build/design/ripple_transition
RIPPLE_CORES ?= 4

ripple-transitions: all
	rm -rf $(RIPPLE_RUNS) && mkdir -p $(RIPPLE_RUNS)
	@status=0; TIMEFORMAT="ripple_transition: wall %R s, cpu %U s"; \
	time signoff sim benches/design/design.toml ripple_transition --corner fast_hot_low_vdd,slow_cold \
	  --samples 5 --at upper=128,253 -j $(RIPPLE_CORES) --out $(RIPPLE_RUNS) > $(RIPPLE_RUNS).log 2>&1 || status=1; \
	{ for folder in $(RIPPLE_RUNS)/spec/ripple_transition/*; do \
	  log=$$folder/run.log; run=$$(basename $$folder); \
	  if ! grep -q '^mean_code = ' $$log 2>/dev/null; then \
	    echo "$$run: failed: $$(grep -h '^ripple_transition: ' $$log 2>/dev/null) (see $$log)"; status=1; continue; fi; \
	  echo "$$run: $$(grep -E '^(transition_lsb|spread_codes|mean_code) = ' $$log | tr -s ' ' | tr '\n' ' ')codes $$(grep -E '^code_[0-9]+ = ' $$log | sed 's/.* = //' | tr '\n' ' ')"; \
	done; } > $(RIPPLE_RUNS).txt; cat $(RIPPLE_RUNS).txt; exit $$status

# SNDR ON TRANSISTORS
# 128 conversions of bin 63 through the whole converter with the extracted comparator, at typical
# and slow_cold, as 16 segments of 8 conversions each starting from reset, SNDR_CORES runs at a
# time. sndr-compare then joins the segments into one record and runs the real-number model on
# the same sampling instants and record length.
SNDR_RUNS := build/design/sndr_transistors
SNDR_CORES ?= 3
SNDR_CORNERS := typical slow_cold
SNDR_SEGMENTS := $(shell seq -s , 0 15)

sndr-transistors: all
	rm -rf $(SNDR_RUNS) && mkdir -p $(SNDR_RUNS)
	@status=0; TIMEFORMAT="sndr_segment: wall %R s, cpu %U s"; \
	time signoff sim benches/design/design.toml sndr_segment --corner $(subst $(space),$(comma),$(SNDR_CORNERS)) \
	  --at segment=$(SNDR_SEGMENTS) -j $(SNDR_CORES) --out $(SNDR_RUNS)/segments > $(SNDR_RUNS)/segments.log 2>&1 || status=1; \
	$(MAKE) --no-print-directory sndr-compare || status=1; exit $$status

sndr-compare: model
	@status=0; TIMEFORMAT="model: wall %R s, cpu %U s"; \
	time signoff sim signoff/caurel.toml model --corner $(subst $(space),$(comma),$(SNDR_CORNERS)) -j 2 \
	  --out $(SNDR_RUNS)/model > $(SNDR_RUNS)/model.log 2>&1 || status=1; \
	{ for corner in $(SNDR_CORNERS); do \
	  python3 benches/design/sndr_record.py $(SNDR_RUNS)/segments/spec/sndr_segment $$corner \
	    --params $(SNDR_RUNS)/model/spec/model/$$corner/params.txt --out $(SNDR_RUNS)/$$corner || status=1; \
	done; } > $(SNDR_RUNS).txt; cat $(SNDR_RUNS).txt; exit $$status
