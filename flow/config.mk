# seq: sequencer on sky130hd
# Find the project from this file, wherever the flow runs.
export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = sky130hd
export DESIGN_NAME = seq

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/seq.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Time two corners, at the chip's supply ends of 1.60 V and 1.95 V.
# The kit has no 105 C view. At 1.60 V the -40 C cells are the slower (temperature inversion: the
# flop's clock-to-Q by 4 %, an inverter by up to 25 %, against 100 C), so the slow corner is
# ss_n40C_1v60. At 1.95 V the flop's clock-to-Q is shortest cold, and this block's short paths are
# flop to flop, so the fast corner is ff_n40C_1v95.
export LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES   = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Buffer ports with a plain buffer
# Left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1, which slows every port and CMPCLK's edges.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair hold with margin
export HOLD_SLACK_MARGIN = 0.1

# Size a small fixed floorplan
# The stock grid's met4 and met5 straps repeat every 27 um, so the core spans more than two pitches.
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32
