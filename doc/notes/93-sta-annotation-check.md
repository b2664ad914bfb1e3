# 93: the parasitics check counted unconnected outputs

**Seen.** OpenSTA's report_parasitic_annotation on the routed logic with the flow's SPEF listed 5
to 11 unannotated drivers (an adder's SUM, the clock tree's dummy loads clkload*, a tie cell's LO),
so a check that every driver is annotated failed on a complete SPEF. The first form of flow/sta.tcl
also called a command that this OpenSTA does not have (sta::find_unannotated_nets) and stopped.

**Cause.** Those outputs drive no net, or a net with no load: the extractor writes nothing for them.
The input ports are listed as drivers too when their nets are missing.

**Fix.** flow/sta.tcl reads the list (flowrep::unannotated in flow/flow_bench.tcl, which fails on a
count that the list does not match) and counts only a port or a driver whose net has a load; the
bench fails when that count is not 0. With an SPEF cut to its first net the same check counted 220
of 225 drivers, and 0 with the flow's whole SPEF.
