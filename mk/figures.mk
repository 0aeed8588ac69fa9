# datasheet figures: access-time model and timing diagram, from runs made here, never in CI

FIGURES_DIR := build/figures
FIGURE_SUPPLIES ?= 1.62,1.7,1.8,1.9,1.98
FIGURE_CORNERS ?= ss_cold,ff_hot,sf_cold,fs_hot
FIGURE_ENDS_HIGH ?= ss_cold,sf_cold,fs_hot
FIGURE_ENDS_LOW ?= ff_hot
FIGURE_CHECK_SUPPLY ?= 1.8
FIGURE_CORES ?= 2
FIGURE_CONFIG := $(FIGURES_DIR)/figures.toml
FIGURE_INPUTS := $(NETLISTS) $(GENERATED) $(STIMULI) $(SEQ_DIR)/sleep_sequencer.sp build/layout/array.gds
FIGURE_LIMITS := signoff/sram16x16.limits.toml

# the points expected: every supply at tt, then both ends of the range at each other corner
comma := ,
FIGURE_POINTS := $(words $(subst $(comma), ,$(FIGURE_SUPPLIES) $(FIGURE_CORNERS) $(FIGURE_ENDS_HIGH) $(FIGURE_ENDS_LOW)))
FIGURE_CHECKS := $(words $(subst $(comma), ,$(FIGURE_CORNERS)))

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

# signoff sim fails with any run, and the fit also counts the points that it finds
$(FIGURES_DIR)/supplies.log: $(FIGURE_CONFIG) $(FIGURE_INPUTS) scripts/access_runs.py scripts/penalty.py
	signoff sim $(FIGURE_CONFIG) read_stages --corner tt --at vdd=$(FIGURE_SUPPLIES) \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/supplies > $@.part
	mv $@.part $@

$(FIGURES_DIR)/corners.log: $(FIGURE_CONFIG) $(FIGURE_INPUTS) scripts/access_runs.py scripts/penalty.py
	signoff sim $(FIGURE_CONFIG) read_stages --corner $(FIGURE_CORNERS) \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/corners > $@.part
	mv $@.part $@

# the other end of the supply range at each corner
$(FIGURES_DIR)/ends.log: $(FIGURE_CONFIG) $(FIGURE_INPUTS) scripts/access_runs.py scripts/penalty.py
	signoff sim $(FIGURE_CONFIG) read_stages --corner $(FIGURE_ENDS_HIGH) --at vdd=1.98 \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/ends_high > $@.part
	signoff sim $(FIGURE_CONFIG) read_stages --corner $(FIGURE_ENDS_LOW) --at vdd=1.62 \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/ends_low >> $@.part
	mv $@.part $@

# mid-range points of the other corners, compared with the model and never fitted
$(FIGURES_DIR)/checks.log: $(FIGURE_CONFIG) $(FIGURE_INPUTS) scripts/access_runs.py scripts/penalty.py
	signoff sim $(FIGURE_CONFIG) read_stages --corner $(FIGURE_CORNERS) --at vdd=$(FIGURE_CHECK_SUPPLY) \
	  -j $(FIGURE_CORES) --out $(FIGURES_DIR)/checks > $@.part
	mv $@.part $@

$(FIGURES_DIR)/march_tt.log: $(FIGURE_CONFIG) $(FIGURES_DIR)/march_waves.sp $(FIGURE_INPUTS)
	signoff sim $(FIGURE_CONFIG) march_waves --corner tt -j 1 --out $(FIGURES_DIR)/march_tt > $@.part
	mv $@.part $@

FIGURE_FITTED := $(addprefix $(FIGURES_DIR)/,supplies corners ends_high ends_low)

$(FIGURES_DIR)/access_fit.json: $(addprefix $(FIGURES_DIR)/,supplies.log corners.log ends.log checks.log) model/access.py
	$(PYTHON) model/access.py $(FIGURE_FITTED) --expect $(FIGURE_POINTS) \
	  --check $(FIGURES_DIR)/checks --expect-check $(FIGURE_CHECKS) \
	  --out $@ > $(FIGURES_DIR)/access_fit.txt
	cat $(FIGURES_DIR)/access_fit.txt

doc/access_time.png: $(FIGURES_DIR)/access_fit.json $(FIGURES_DIR)/march_tt.log scripts/access_figure.py
	$(PYTHON) scripts/access_figure.py $< $@ --limits $(FIGURE_LIMITS) --march tt=$(FIGURES_DIR)/march_tt \
	  --caption "Made by make figures at commit $(FIGURE_COMMIT): model/access.py fitted to signoff sim $(FIGURE_CONFIG) read_stages (tt at $(FIGURE_SUPPLIES) V, 25 C; $(FIGURE_CORNERS) at their own supply and temperature, $(FIGURE_ENDS_HIGH) at 1.98 V, $(FIGURE_ENDS_LOW) at 1.62 V); not fitted, $(FIGURE_CORNERS) at $(FIGURE_CHECK_SUPPLY) V; march_waves at tt. Extracted array." \
	  --notes doc/access_time.txt

doc/timing_diagram.png: $(FIGURES_DIR)/march_tt.log scripts/timing_diagram.py
	$(PYTHON) scripts/timing_diagram.py plot $(FIGURES_DIR)/march_tt $@ --vdd 1.8 \
	  --caption "Made by make figures at commit $(FIGURE_COMMIT): signoff sim $(FIGURE_CONFIG) march_waves --corner tt (tt, 1.8 V, 25 C), a copy of benches/march.sp that saves these nodes. Extracted array. The bench presets each source line to its settled value for 2 ns after SWON falls."
