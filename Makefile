PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/spice/,$(addsuffix .spice,$(CELLS)))
GENERATED := spice/sram_core_tied.sp spice/sram16x16_tied.sp spice/array.sp spice/array_tied.sp spice/array_row.sp benches/march_states.sp benches/sleeping_row.sp benches/leakage_states.sp
STIMULI := benches/march_stim.sp benches/power_stim.sp benches/penalty_stim.sp benches/reset_stim.sp
CONFIG := signoff/sram16x16.toml

.PHONY: all netlists generated test signoff clean
all: netlists generated seq

include mk/sequencer.mk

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

spice/array.sp: scripts/gen_array.py
	$(PYTHON) $< array > $@
spice/array_tied.sp: scripts/gen_array.py
	$(PYTHON) $< tied > $@
spice/%_tied.sp: spice/%.sp scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py twin $< > $@
spice/array_row.sp: scripts/gen_array.py
	$(PYTHON) $< row > $@
benches/march_states.sp: scripts/gen_array.py
	$(PYTHON) $< states --prefix xdut.xcore.xarray --pattern zeros --keyword both > $@
benches/leakage_states.sp: scripts/gen_array.py
	$(PYTHON) $< states --prefix xarray --pattern checkerboard --keyword .nodeset > $@
benches/read_disturb_states.sp: scripts/gen_array.py
	$(PYTHON) $< states --prefix xarray --pattern checkerboard --keyword .ic > $@
benches/sleeping_row.sp: scripts/gen_array.py
	$(PYTHON) $< sleeping-row > $@

benches/%_stim.sp: scripts/march.py
	$(PYTHON) $< stim $* $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=march CORNER=tt
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
