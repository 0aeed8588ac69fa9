# wake time against SLEEP's phase, and the march at the shortest clock high time; never in CI

WAKE_DIR := build/wake
WAKE_CORNERS ?= tt ss_cold ff_hot sf_cold fs_hot
WAKE_CONFIG := $(WAKE_DIR)/wake.toml
WAKE_LIMITS := signoff/sram16x16.limits.toml
WAKE_INPUTS := $(NETLISTS) $(filter-out build/benches/wake_phases.sp,$(GENERATED)) $(STIMULI) $(SEQ_DIR)/sleep_sequencer.sp build/layout/array.gds
TCH_NS ?= 4
TCH_CORNER ?= ss_cold
TCH_SEARCH_NS ?= 1.5,2,2.5,3,3.5
TCH_CORES ?= 1

.PHONY: wake wake-record tch-search tch-march

# A run here takes up to an hour, so its inputs are only made if missing: remove its log to
# run it again after a change.
$(WAKE_CONFIG): $(CONFIG)
	@mkdir -p $(WAKE_DIR)
	$(PYTHON) scripts/wake.py config $(CONFIG) $@ --tch-deck $(WAKE_DIR)/march_tch.sp

# the 1 ns sweep at tt only, the bisection around both clock edges everywhere
$(WAKE_DIR)/tt.log: | $(WAKE_CONFIG) $(WAKE_INPUTS) benches/wake.sp
	signoff sim $(WAKE_CONFIG) wake --corner tt --at wake_sweep=1 --out $(WAKE_DIR)/tt > $@.part
	mv $@.part $@

$(WAKE_DIR)/%.log: | $(WAKE_CONFIG) $(WAKE_INPUTS) benches/wake.sp
	signoff sim $(WAKE_CONFIG) wake --corner $* --out $(WAKE_DIR)/$* > $@.part
	mv $@.part $@

WAKE_RUNS = $(foreach corner,$(WAKE_CORNERS),$(corner)=$(if $(filter tt,$(corner)),$(WAKE_DIR)/tt/spec/wake/tt_wake_sweep_1.0,$(WAKE_DIR)/$(corner)/spec/wake/$(corner)))

$(WAKE_DIR)/wake_runs.csv: $(addprefix $(WAKE_DIR)/,$(addsuffix .log,$(WAKE_CORNERS))) scripts/wake.py
	$(PYTHON) scripts/wake.py record $(WAKE_RUNS) --limits $(WAKE_LIMITS) --out $@

wake: $(WAKE_DIR)/wake_runs.csv
	$(PYTHON) scripts/wake.py report $<

# the march's phase table follows the committed record
wake-record: $(WAKE_DIR)/wake_runs.csv
	cp $< benches/wake_runs.csv
	$(MAKE) build/benches/wake_phases.sp

# the march with CLK high for exactly TCH_NS
$(WAKE_DIR)/march_tch_stim.sp: scripts/march.py
	@mkdir -p $(WAKE_DIR)
	$(PYTHON) scripts/march.py stim march $@ --high-ns $(TCH_NS)

$(WAKE_DIR)/march_tch.sp: benches/march.sp $(WAKE_DIR)/march_tch_stim.sp scripts/wake.py
	$(PYTHON) scripts/wake.py deck $< $(WAKE_DIR)/march_tch_stim.sp $@

$(WAKE_DIR)/march_tch_$(TCH_CORNER).log: | $(WAKE_CONFIG) $(WAKE_DIR)/march_tch.sp $(WAKE_INPUTS)
	signoff sim $(WAKE_CONFIG) march_tch --corner $(TCH_CORNER) --out $(WAKE_DIR)/march_tch_$(TCH_CORNER) > $@.part
	mv $@.part $@

tch-march: $(WAKE_DIR)/march_tch_$(TCH_CORNER).log
	cat $<

# short back-to-back accesses at several high times, for the shortest that works
$(WAKE_DIR)/clock_$(TCH_CORNER).log: | $(WAKE_CONFIG) benches/clock.sp $(WAKE_INPUTS)
	signoff sim $(WAKE_CONFIG) clock --corner $(TCH_CORNER) --at clock_high_ns=$(TCH_SEARCH_NS) \
	  -j $(TCH_CORES) --out $(WAKE_DIR)/clock_$(TCH_CORNER) > $@.part; echo "status $$?" >> $@.part
	mv $@.part $@

tch-search: $(WAKE_DIR)/clock_$(TCH_CORNER).log
	cat $<
