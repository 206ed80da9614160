# one module at a time: FATRAMP_MODULE is fatramp_column_count, fatramp_column_hold or fatramp_sequencer
FATRAMP_MODULE ?= fatramp_column_count

export DESIGN_NAME = $(FATRAMP_MODULE)
export DESIGN_NICKNAME = $(FATRAMP_MODULE)
export PLATFORM = ihp-sg13g2

export FATRAMP_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export FATRAMP_SDC := $(FATRAMP_FLOW)$(FATRAMP_MODULE).sdc

ifeq ($(FATRAMP_MODULE),fatramp_sequencer)
export VERILOG_FILES = $(FATRAMP_FLOW)../rtl/fatramp_clock_gate.sv $(FATRAMP_FLOW)../rtl/fatramp_sequencer.sv
else
export VERILOG_FILES = $(FATRAMP_FLOW)../rtl/fatramp_clock_gate.sv $(FATRAMP_FLOW)../rtl/fatramp_column.sv
endif
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FATRAMP_SDC)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the output latch has few cells and 28 pins, so its core is set by the pins; it stays powered
# between rows, so the flow adds no port buffers, whose leakage would count in power-down
ifeq ($(FATRAMP_MODULE),fatramp_column_hold)
export CORE_UTILIZATION = 15
export DONT_BUFFER_PORTS = 1
endif

# both corners repaired, with some hold margin for the fast one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(FATRAMP_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(FATRAMP_FLOW)fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
