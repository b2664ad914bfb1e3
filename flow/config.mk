# cicsom_bandsel through the kit's stock OpenROAD flow (ORFS, platform sky130hd).
# Read by $(FLOW_HOME)'s Makefile as DESIGN_CONFIG (an absolute path); flow/run_flow.sh runs it with
# WORK_HOME under build/flow/orfs, so nothing is written in $(FLOW_HOME).

CICSOM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
CICSOM_ROOT := $(abspath $(CICSOM_FLOW)/..)

export DESIGN_NAME     = cicsom_bandsel
export DESIGN_NICKNAME = cicsom_bandsel
export PLATFORM        = sky130hd

# Every SystemVerilog file of the logic; CICSOM_RTL may point elsewhere for a scratch run.
CICSOM_RTL ?= $(CICSOM_ROOT)/rtl
export VERILOG_FILES = $(sort $(wildcard $(CICSOM_RTL)/*.sv))
# yosys's built-in read_slang (SystemVerilog 2017); the default read_verilog -sv misses much of it.
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(CICSOM_FLOW)/constraint.sdc
# ABC's mapping target: the fastest clock (edet), read from the SDC's one setting of it. The flow's
# own guess reads the first "-period" word, which in this SDC is a Tcl variable.
CICSOM_EDET_NS := $(shell sed -nE 's/^set edet_period_ns +([0-9.]+).*/\1/p' $(SDC_FILE))
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk 'BEGIN { printf "%d", $(CICSOM_EDET_NS) * 1000 }')

# The flow repairs at both sign-off corners, not at its typical one.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
# Sign-off derates hold by 5 %; repair a little beyond zero so that it holds there.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A few dozen registers: a small square core, loosely filled.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# The clock trees: a few dozen sinks at 16 MHz and eight in the edge domain need no 16x buffers,
# which the tree builder picks by default and which then carry most of the logic's supply current.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
