# sleep/wake sequencer: rtl to kit cells to spice

SEQ_DIR := build/seq
SEQ_WAKE_COUNT ?= 1

.PHONY: seq seq-wake-count
seq: $(SEQ_DIR)/sleep_sequencer.sp

# the stamp changes only with the value, so a new SEQ_WAKE_COUNT rebuilds the netlist
$(SEQ_DIR)/wake_count: seq-wake-count
	@mkdir -p $(SEQ_DIR)
	@echo $(SEQ_WAKE_COUNT) | cmp -s - $@ || echo $(SEQ_WAKE_COUNT) > $@

$(SEQ_DIR)/sleep_sequencer.v: rtl/sleep_sequencer.sv scripts/synth_sequencer.tcl $(SEQ_DIR)/wake_count
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	TMPDIR=/tmp SEQ_WAKE_COUNT=$(SEQ_WAKE_COUNT) SEQ_NETLIST=$@ \
	  yosys -q -l $(SEQ_DIR)/synth.log -c scripts/synth_sequencer.tcl

$(SEQ_DIR)/sleep_sequencer.sp: $(SEQ_DIR)/sleep_sequencer.v scripts/gate_to_spice.py mk/sequencer.mk
	python3 scripts/gate_to_spice.py --also sky130_fd_sc_hd__dfxtp_1 --also sky130_fd_sc_hd__dfrtp_1 --also sky130_fd_sc_hd__sdlclkp_4 --also sky130_fd_sc_hd__inv_1 --kit $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $< $@
