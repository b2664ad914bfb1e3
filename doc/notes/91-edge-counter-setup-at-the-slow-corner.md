# 91: the edge counter misses setup at the slow corner

**Seen.** The flow bench on the logic as written (rtl/, edet constrained at 2.5 ns, 400 MHz, the
SDC's placeholder until the lock detector's bench states its fastest edge rate) gave setup slack
-2.003 ns at the slow Liberty corner (ss_n40C_1v60, 5 % derate), +0.464 ns at typical and +1.177 ns
at fast; every other path met with tens of ns to spare. The same routed design with edet
constrained at 3.333 ns (300 MHz) gave -1.170 ns, at 4.5 ns -0.003 ns and at 5.0 ns +0.497 ns.

**Cause.** cicsom_bs_edgecnt computes each next Gray count from its flops alone: Gray to binary
(the low bit is the XOR of all eight), plus one, back to Gray, all between two edet edges. The worst
path is a flop's clock to Q (0.82 ns), then an xnor3 and four XOR gates (3.32 ns) into gray[0]:
4.1 ns of data for a 2.5 ns period. The flow's timing repair resized a few gates and gave up.

**Fix.** Not made here: the counter is the logic's. A scratch run of the whole flow with one change
(a binary count, its Gray copy registered one edge later: gray <= bin ^ (bin >> 1)) gave -1.135 ns
at the slow corner at 2.5 ns, +0.791 typical, +1.327 fast: its path is the flop's clock to Q
(0.87 ns), four half-adder carries and a multiplexer (2.20 ns) and a 0.35 ns setup, so it meets at
about 3.7 ns (270 MHz). The flop's own clock to Q, setup and the clock's uncertainty take 1.4 ns of
a 2.5 ns period, leaving about 1.1 ns for the next count, which took 3.3 and 2.2 ns in the two forms.
Either the detector's fastest edge rate is at most about 220 MHz (4.5 ns) with the counter as it
is, or about 270 MHz with the binary count, or the edges are divided before the counter. Open until
the detector states its rate and the logic is settled.

**Fix, made.** The counter is now binary in two nibbles with the carry between them registered one
edge ahead, and the Gray register is the binary count of the edge before, one XOR a bit
(rtl/cicsom_bs_edgecnt.sv). At a 2.5 ns edge period its worst path was still -0.366 ns at the slow
corner (a flop's clock to Q 0.87 ns, two half adders, 0.33 ns setup). The detector's bench then
stated its fastest edge rate: 60 / 60 / 80 MHz at tt / ss_cold / ff_hot in its final form (79 / 60 /
100 MHz in an earlier one; its discriminator's RC sections set it), and the SDC takes 200 MHz (5 ns). `make flow` on that: route
violations 0, worst slack +0.473 ns at slow (hold; setup +1.829) and +0.120 ns at fast (hold; setup
+3.977), leakage 1.69 uA at the fast corner.
