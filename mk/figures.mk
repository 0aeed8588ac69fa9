# datasheet figures: access-time model and timing diagram, from runs made here, never in CI

FIGURES_DIR := build/figures
FIGURE_SUPPLIES ?= 1.62,1.7,1.8,1.9,1.98
FIGURE_CORNERS ?= ss_cold,ff_hot,sf_cold,fs_hot
FIGURE_CHECK_HIGH ?= ss_cold,sf_cold,fs_hot
FIGURE_CHECK_LOW ?= ff_hot
FIGURE_CORES ?= 2
FIGURE_CONFIG := $(FIGURES_DIR)/figures.toml
FIGURE_INPUTS := $(NETLISTS) $(GENERATED) $(STIMULI) $(SEQ_DIR)/sleep_sequencer.sp build/layout/array.gds
FIGURE_LIMITS := signoff/sram16x16.limits.toml

# the points expected: every supply at tt, then one for each other corner
comma := ,
FIGURE_POINTS := $(words $(subst $(comma), ,$(FIGURE_SUPPLIES) $(FIGURE_CORNERS)))
FIGURE_CHECKS := $(words $(subst $(comma), ,$(FIGURE_CHECK_HIGH) $(FIGURE_CHECK_LOW)))

# a tree with changes outside doc/ is named as such in the captions
FIGURE_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':(exclude)doc' || echo ' with uncommitted changes')

.PHONY: figures
figures: doc/access_time.png doc/timing_diagram.png

$(FIGURE_CONFIG): scripts/access_runs.py $(CONFIG)
	@mkdir -p $(FIGURES_DIR)
	$(PYTHON) scripts/access_runs.py config $(CONFIG) $@ --march-deck $(FIGURES_DIR)/march_waves.sp

$(FIGURES_DIR)/march_waves.sp: benches/march.sp scripts/timing_diagram.py
	@mkdir -p $(FIGURES_DIR)
	$(PYTHON) scripts/timing_diagram.py deck $< $@

# the fit counts the points too, so a run that wrote none is never fitted around
$(FIGURES_DIR)/supplies.log: $(FIGURE_CONFIG) $(FIGURE_INPUTS) scripts/access_runs.py scripts/penalty.py
	signoff sim $(FIGURE_CONFIG) read_stages --corner tt --at vdd=$(FIGURE_SUPPLIES) \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/supplies > $@.part
	mv $@.part $@

$(FIGURES_DIR)/corners.log: $(FIGURE_CONFIG) $(FIGURE_INPUTS) scripts/access_runs.py scripts/penalty.py
	signoff sim $(FIGURE_CONFIG) read_stages --corner $(FIGURE_CORNERS) \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/corners > $@.part
	mv $@.part $@

# the other end of the supply range at each corner, compared with the model and never fitted
$(FIGURES_DIR)/checks.log: $(FIGURE_CONFIG) $(FIGURE_INPUTS) scripts/access_runs.py scripts/penalty.py
	signoff sim $(FIGURE_CONFIG) read_stages --corner $(FIGURE_CHECK_HIGH) --at vdd=1.98 \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/checks_high > $@.part
	signoff sim $(FIGURE_CONFIG) read_stages --corner $(FIGURE_CHECK_LOW) --at vdd=1.62 \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/checks_low >> $@.part
	mv $@.part $@

$(FIGURES_DIR)/march_tt.log: $(FIGURE_CONFIG) $(FIGURES_DIR)/march_waves.sp $(FIGURE_INPUTS)
	signoff sim $(FIGURE_CONFIG) march_waves --corner tt -j 1 --out $(FIGURES_DIR)/march_tt > $@.part
	mv $@.part $@

$(FIGURES_DIR)/access_fit.json: $(FIGURES_DIR)/supplies.log $(FIGURES_DIR)/corners.log $(FIGURES_DIR)/checks.log model/access.py
	$(PYTHON) model/access.py $(FIGURES_DIR)/supplies $(FIGURES_DIR)/corners --expect $(FIGURE_POINTS) \
	  --check $(FIGURES_DIR)/checks_high --check $(FIGURES_DIR)/checks_low --expect-check $(FIGURE_CHECKS) \
	  --out $@ > $(FIGURES_DIR)/access_fit.txt
	cat $(FIGURES_DIR)/access_fit.txt

doc/access_time.png: $(FIGURES_DIR)/access_fit.json $(FIGURES_DIR)/march_tt.log scripts/access_figure.py
	$(PYTHON) scripts/access_figure.py $< $@ --limits $(FIGURE_LIMITS) --march tt=$(FIGURES_DIR)/march_tt \
	  --caption "Made by make figures at commit $(FIGURE_COMMIT): model/access.py fitted to signoff sim $(FIGURE_CONFIG) read_stages (tt at $(FIGURE_SUPPLIES) V, 25 C; $(FIGURE_CORNERS) at their own supply and temperature); not fitted, $(FIGURE_CHECK_HIGH) at 1.98 V and $(FIGURE_CHECK_LOW) at 1.62 V; march_waves at tt. Extracted array." \
	  --notes doc/access_time.txt

doc/timing_diagram.png: $(FIGURES_DIR)/march_tt.log scripts/timing_diagram.py
	$(PYTHON) scripts/timing_diagram.py plot $(FIGURES_DIR)/march_tt $@ --vdd 1.8 \
	  --caption "Made by make figures at commit $(FIGURE_COMMIT): signoff sim $(FIGURE_CONFIG) march_waves --corner tt (tt, 1.8 V, 25 C), a copy of benches/march.sp that saves these nodes. Extracted array. The bench presets each source line to its settled value for 2 ns after SWON falls."
