# 87: a reset test whose EN was low before time began

**Seen.** Writing the reset test of models/tb_bandsel.sv with EN declared `logic en = 1'b0`: EN
is low from time 0 but no flop sees it fall, and in the RTL, which clears on `negedge rst_n`, the
registers stay unknown until CLK's first rising edge takes the reset branch; a gate netlist's
flop primitives likewise act only on a change of their inputs. Every register is then cleared by
CLK rather than by EN, which is not the asynchronous reset the test is meant to show.

**Cause.** A variable's initial value is given before time 0 and makes no event; a power-up with
EN driven low from the start has no edge on EN either.

**Fix.** The bench drives EN unknown at power-up and low from 10 ns, before CLK's first edge at
31.4 ns, as a supply ramp would, and counts BSEL or LOCK unknown at every CLK edge from the first.
To show the count sees an unknown, a scratch copy of the RTL without LOCK's reset ran the test:
43 unknowns (LOCK x at every edge while EN was low, and until the search cleared it a few CLK
after the release); the RTL and both gate
netlists give 0.
