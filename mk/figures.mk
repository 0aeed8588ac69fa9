# datasheet figures: access-time model and timing diagram, from runs made here, never in CI

FIGURES_DIR := build/figures
FIGURE_SUPPLIES ?= 1.62,1.7,1.8,1.9,1.98
FIGURE_CORNERS ?= ss_cold,ff_hot,sf_cold,fs_hot
FIGURE_CORES ?= 2
FIGURE_CONFIG := $(FIGURES_DIR)/figures.toml
FIGURE_INPUTS := $(NETLISTS) $(GENERATED) $(STIMULI) $(SEQ_DIR)/sleep_sequencer.sp build/layout/array.gds
FIGURE_LIMITS := signoff/sram16x16.limits.toml

# the points expected: every supply at tt, then one for each other corner
comma := ,
FIGURE_POINTS := $(words $(subst $(comma), ,$(FIGURE_SUPPLIES) $(FIGURE_CORNERS)))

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

# signoff sim prints a failed run's log without failing itself, so the fit counts the points
$(FIGURES_DIR)/supplies.log: $(FIGURE_CONFIG) $(FIGURE_INPUTS) scripts/access_runs.py scripts/penalty.py
	signoff sim $(FIGURE_CONFIG) read_stages --corner tt --at vdd=$(FIGURE_SUPPLIES) \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/supplies > $@.part
	mv $@.part $@

$(FIGURES_DIR)/corners.log: $(FIGURE_CONFIG) $(FIGURE_INPUTS) scripts/access_runs.py scripts/penalty.py
	signoff sim $(FIGURE_CONFIG) read_stages --corner $(FIGURE_CORNERS) \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/corners > $@.part
	mv $@.part $@

$(FIGURES_DIR)/march_tt.log: $(FIGURE_CONFIG) $(FIGURES_DIR)/march_waves.sp $(FIGURE_INPUTS)
	signoff sim $(FIGURE_CONFIG) march_waves --corner tt -j 1 --out $(FIGURES_DIR)/march_tt > $@.part
	mv $@.part $@

$(FIGURES_DIR)/access_fit.json: $(FIGURES_DIR)/supplies.log $(FIGURES_DIR)/corners.log model/access.py
	$(PYTHON) model/access.py $(FIGURES_DIR)/supplies $(FIGURES_DIR)/corners \
	  --expect $(FIGURE_POINTS) --out $@ > $(FIGURES_DIR)/access_fit.txt
	cat $(FIGURES_DIR)/access_fit.txt

doc/access_time.png: $(FIGURES_DIR)/access_fit.json $(FIGURES_DIR)/march_tt.log scripts/access_figure.py
	$(PYTHON) scripts/access_figure.py $< $@ --limits $(FIGURE_LIMITS) --march tt=$(FIGURES_DIR)/march_tt \
	  --caption "Made by make figures at commit $(FIGURE_COMMIT): model/access.py fitted to signoff sim $(FIGURE_CONFIG) read_stages (tt at $(FIGURE_SUPPLIES) V, 25 C; $(FIGURE_CORNERS) at their own supply and temperature); march_waves at tt. Extracted array." \
	  --notes doc/access_time.txt

doc/timing_diagram.png: $(FIGURES_DIR)/march_tt.log scripts/timing_diagram.py
	$(PYTHON) scripts/timing_diagram.py plot $(FIGURES_DIR)/march_tt $@ --vdd 1.8 \
	  --caption "Made by make figures at commit $(FIGURE_COMMIT): signoff sim $(FIGURE_CONFIG) march_waves --corner tt (tt, 1.8 V, 25 C), a copy of benches/march.sp that saves these nodes. Extracted array. The bench presets each source line to its settled value for 2 ns after SWON falls."
