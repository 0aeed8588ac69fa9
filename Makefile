PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/spice/,$(addsuffix .spice,$(CELLS)))
GENERATED := spice/array.sp spice/array_row.sp build/benches/march_states.sp build/benches/leakage_states.sp build/benches/snm_states.sp build/benches/array_states.sp build/benches/wake_phases.sp build/benches/standby_states.sp build/benches/power_states.sp build/benches/standby_devices.sp
STIMULI := build/benches/march_stim.sp build/benches/power_stim.sp build/benches/penalty_stim.sp build/benches/reset_stim.sp build/benches/reset_gate_stim.sp build/benches/wake_stim.sp build/benches/clock_stim.sp build/benches/standby_stim.sp build/benches/standby_clocked_stim.sp
CONFIG := signoff/sram16x16.toml

.PHONY: all netlists generated layout plots curves standby-devices test signoff clean
all: netlists generated seq layout

include mk/sequencer.mk
include mk/figures.mk
include mk/wake.mk

netlists: $(NETLISTS)

# xschem writes every level of a hierarchy; keep the cell's own subcircuit
build/spice/%.spice: cells/%.sch $(wildcard cells/*.sym)
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	@mkdir -p build/spice/$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" \
	  -o $(CURDIR)/build/spice/$* $<
	awk '/^\.subckt/ {keep = 1} keep {print} /^\.ends/ {exit}' build/spice/$*/$*.spice > $@
	@grep -q '^\.ends' $@ || (echo "no subcircuit in the netlist of $*" >&2; rm -f $@; exit 1)

generated: $(GENERATED) $(STIMULI)

# stimuli, cell states, the phase table and the listing deck are written here, never into benches/
$(filter build/%,$(GENERATED) $(STIMULI)): | build/benches
build/benches:
	mkdir -p $@

# the array and the single row, drawn flat by one Magic script
layout: build/layout/array.gds build/layout/array_row.gds

build/layout/array.gds build/layout/array_row.gds &: layout/array.tcl
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/array.tcl > magic.log 2>&1 || (cat magic.log >&2; exit 1)
	@test -s build/layout/array.gds && test -s build/layout/array_row.gds

# layout picture for the documentation, committed
plots: doc/array_layout.png

doc/array_layout.png: build/layout/array.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd width=900

# leakage curves of the datasheet: the model's lines with the leakage bench's points at 85 C (make -j3 curves)
LEAKAGE_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
CURVE_RUNS := $(addprefix build/curves/,$(addsuffix .log,$(LEAKAGE_CORNERS)))
curves: all $(CURVE_RUNS)
	$(PYTHON) model/curves.py --runs build/curves --png doc/leakage_curves.png

# signoff exits 1 where the ratio row is missed, so the run's status is kept in its log
# and curves.py fails on a run that printed no currents
build/curves/%.log: benches/leakage.sp build/layout/array.gds
	@mkdir -p build/curves
	signoff sim $(CONFIG) leakage --corner $* --out build/curves/$* > $@ 2>&1; echo "status $$?" >> $@

spice/array.sp: scripts/gen_array.py
	$(PYTHON) $< array > $@
build/benches/march_states.sp: scripts/gen_array.py
	$(PYTHON) $< states --prefix xdut.xcore.xarray --pattern checkerboard --hold .ic > $@
build/benches/leakage_states.sp: scripts/gen_array.py
	$(PYTHON) $< states --prefix xarray --pattern checkerboard --hold .nodeset > $@
spice/array_row.sp: scripts/gen_array.py
	$(PYTHON) $< row > $@
build/benches/snm_states.sp: scripts/gen_array.py
	$(PYTHON) $< states --prefix xrow --pattern checkerboard --hold .ic --single-row > $@
build/benches/array_states.sp: scripts/gen_array.py
	$(PYTHON) $< states --prefix xarray --pattern checkerboard --hold .ic > $@
build/benches/standby_states.sp: scripts/gen_array.py
	$(PYTHON) $< states --prefix xcore.xarray --pattern checkerboard --hold .ic > $@
# the words that the power bench's writes would leave
build/benches/power_states.sp: scripts/gen_array.py scripts/march.py
	$(PYTHON) $< states --prefix xdut.xcore.xarray --words $$($(PYTHON) scripts/march.py words power) --hold .ic > $@

# the standby deck with every device's current saved
build/benches/standby_devices.sp: benches/standby.sp scripts/standby_devices.py
	$(PYTHON) scripts/standby_devices.py deck $< $@

# the march and the wake bench take the wake with CLK high for the datasheet's tCH, so that
# the low phase is the longest it allows
CLOCK_HIGH_NS := 4

# SLEEP's worst phase for the march, from the wake bench's committed record (make wake-record)
build/benches/wake_phases.sp: benches/wake_runs.csv scripts/wake.py
	$(PYTHON) scripts/wake.py table $< $@ --high-ns $(CLOCK_HIGH_NS)

build/benches/%_stim.sp: scripts/march.py
	$(PYTHON) $< stim $* $@

build/benches/march_stim.sp build/benches/wake_stim.sp: build/benches/%_stim.sp: scripts/march.py
	$(PYTHON) $< stim $* $@ --high-ns $(CLOCK_HIGH_NS)

# the clock high time is a parameter, so that one deck runs at several (make tch-search)
build/benches/clock_stim.sp: scripts/march.py
	$(PYTHON) $< stim clock $@ --high-param clock_high_ns

# sorted device currents of the standby bench, awake and asleep, into build/standby
STANDBY_DEVICE_CORNERS := ff_hot fs_hot
standby-devices: all
	$(foreach corner,$(STANDBY_DEVICE_CORNERS),signoff sim $(CONFIG) standby_devices --corner $(corner) --out build/standby/$(corner) &&) true

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=march CORNER=tt
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
