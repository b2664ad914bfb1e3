# The band-select logic through the kit's stock OpenROAD flow; included by the top Makefile (run
# from the top of the tree).
#   make flow        rtl/*.sv through the flow (flow/run_flow.sh: ORFS, sky130hd, under
#                    build/flow/orfs; incremental), then OpenSTA at the slow, fast and typical
#                    Liberty corners; leaves build/flow/cicsom_bandsel.v (the routed gate netlist,
#                    for the logic's gate-level bench) and prints the flow bench's figures
#   make flow-clean  removes build/flow, so that the next make flow starts from clean
.PHONY: flow flow-clean

flow:
	flow/run_flow.sh
	tclsh flow/flow_bench.tcl --judge

flow-clean:
	rm -rf build/flow
