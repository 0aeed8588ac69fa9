export DESIGN_NAME = sleep_sequencer
export PLATFORM = sky130hd

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SEQ_WAKE_COUNT ?= 1

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sleep_sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WAKE_COUNT $(SEQ_WAKE_COUNT)

# kit corners nearest the macro's ss_cold and ff_hot
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# READY and SWON leave the falling-edge flop with half a period to go, so the ports drive their
# loads straight from the logic, without the flow's port buffers
export DONT_BUFFER_PORTS = 1

# the power straps repeat every 27 um, so the core holds at least one of each
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.5
