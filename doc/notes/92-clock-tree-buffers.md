# 92: 16x clock buffers carried most of the logic's supply current

**Seen.** The first routed logic (211 cells, 48 flip-flops) drew 53.5 uA at 16 MHz at the typical
Liberty corner (OpenSTA's report_power, edet at 40 MHz, EN, AUTO and BAND steady), against the
budget's "logic < 0.05 mA". The clock group was 57 % of it.

**Cause.** The tree builder picked sky130_fd_sc_hd__clkbuf_16 for every tree buffer: a root and
four leaves for the 40 CLK sinks, a root and two leaves for the 8 sinks of the edge domain, with
dummy loads to balance them, one of them a bufinv_16. Each toggles a large input and internal
capacitance on every edge, for trees that need no such drive.

**Fix.** CTS_BUF_LIST = clkbuf_2 clkbuf_4 in flow/config.mk. The same logic then drew 37.4 uA
(typical), the clock group 38 % of it, with hold slack still positive at the fast corner and no
change in the count of cells to speak of (210).
