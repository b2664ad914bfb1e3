# The band-select logic (rtl/, top cicsom_bandsel, one module a file), included by the top Makefile
# (run from the top of the tree).
#   make logic-test         the logic's self-checking bench around the model and the reset test
#                           (models/logic_bench.tcl): on the RTL, then on the flow's gate netlist
#                           $(LOGIC_NETLIST); fails when that netlist is missing, and when a
#                           check fails or an output is unknown (-check). Prints failures = N
#                           and reset_unknowns = N; writes under build/logic/.
#   make logic-dev-netlist  a gate netlist of the RTL by Yosys alone (no place and route) into
#                           build/logic-dev/, for trying the gate-level path before the flow's:
#                           make logic-test LOGIC_NETLIST=build/logic-dev/cicsom_bandsel.v
# RTL_SRCS lists the sources; models/logic_bench.tcl reads it from this line, keep it on one line.

RTL_SRCS := rtl/cicsom_bs_sync.sv rtl/cicsom_bs_edgecnt.sv rtl/cicsom_bandsel.sv

YOSYS         ?= yosys
LOGIC_NETLIST ?= build/flow/cicsom_bandsel.v
LOGIC_DEV     := build/logic-dev
LOGIC_LIB     := $${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: logic-test logic-dev-netlist

logic-test:
	LOGIC_NETLIST=$(LOGIC_NETLIST) tclsh models/logic_bench.tcl -check

logic-dev-netlist: $(LOGIC_DEV)/cicsom_bandsel.v

# The kit's typical Liberty; no low-power (lpflow) cells, as the stock flow leaves them out.
$(LOGIC_DEV)/cicsom_bandsel.v: $(RTL_SRCS)
	@mkdir -p $(LOGIC_DEV)
	$(YOSYS) -q -l $(LOGIC_DEV)/synth.log -p "read_slang $(RTL_SRCS) --top cicsom_bandsel; \
	  synth -top cicsom_bandsel -flatten; \
	  dfflibmap -liberty $(LOGIC_LIB) -dont_use *lpflow*; \
	  abc -liberty $(LOGIC_LIB) -dont_use *lpflow*; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; stat -liberty $(LOGIC_LIB); write_verilog -noattr -noexpr $@"
	@grep -E "Chip area|cells$$" $(LOGIC_DEV)/synth.log | tail -2
