# 94: a clock group would have left the Gray crossing untimed

**Seen.** The first constraints made clk and edet one asynchronous clock group. OpenSTA then
reported no path at all from the edge counter's flops to the first stage of its synchroniser in the
CLK domain.

**Cause.** A clock group makes every path between the two clocks false. The Gray code is safe to
sample only when its eight bits arrive at the first flops within one edet period of each other; a
layout that routed one bit the long way round could break that and nothing would say so.

**Fix.** flow/constraint.sdc keeps the clocks unrelated by exceptions instead: set_max_delay
-ignore_clock_latency of one edet period from edet to clk with no hold check across, and a false
path from clk to edet (only EN's asynchronous clear of the counter, a port, goes that way). On the
routed logic at the slow corner the crossing's worst bit arrives in 1.21 ns against 2.5 ns.
