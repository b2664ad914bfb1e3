# 97: the logic's d_cosim boundary lost an input that was high from time zero

**Seen.** With BAND from a DC source at VDD (high in the operating point and from time zero) and
AUTO low, the band bit stayed low: bench strap_band on the wrapper of commit 4a0df17 gave BSEL's
lowest level over [10, 300] ns as 1.1e-7 of VDD at tt (table below), while the band bit follows a
BAND that rises by an edge. AUTO high from time zero likewise never reached the logic (bench
strap_auto): no search ran. Every earlier deck starts each input low and raises it by an edge, so
none showed it.

**Cause.** ngspice's Icarus shim (its VPI module) writes every input port at the start of the
simulation, 0 and then the bridge's first level, before any process of the wrapper
cosim/cicsom_bandsel_cosim.sv waits on the port; later it writes a port only when its input
changes. The wrapper's `always @(band_b)` processes, which copy each port into the logic's input
while it is 0 or 1, therefore never saw the level at time zero, and at 1 ps its initial block set
every input still unknown to 0 without reading the port.

**Fix.** At 1 ps the initial block sets each input that no process has copied yet to its port's
level (`band = (band_b === 1'b1)`, and the same for CLK, EN, AUTO and the detector's output), so an
unknown port still reads as 0. An input that starts low is 0 as before, and EN low at the start is
still a falling edge at 1 ps that resets the logic. EN high from time zero now reaches the logic high
and resets nothing, as on silicon: in a scratch copy of bench strap_band with EN from a DC source at
VDD (tt), BSEL was low at 30 ns and at VDD from 250 ns (AUTO low: the band bit is BAND once AUTO's
synchroniser holds a known level), and LOCK stayed low.

**Check.** Benches strap_band (BAND high from time zero, AUTO low; row strap_band, BSEL's lowest
level over [10, 300] ns at least 0.9 of VDD) and strap_auto (AUTO high from time zero, BAND low, the
detector's output 40 MHz only on band 1; row strap_auto, the search leaves band 0, ends on band 1
with LOCK high), each `signoff sim signoff/cicsom.toml BENCH --corner C` with the logic compiled
from this tree (schematic boundary):

| wrapper | strap_band tt / ss_cold / ff_hot (of VDD) | strap_auto search_ok | EN to LOCK |
|---|---|---|---|
| before (commit 4a0df17) | 1.1e-7 / 2.9e-10 / 4.0e-5 | 0 / 0 / 0 | never |
| after | 1.000 / 1.000 / 1.000 | 1 / 1 / 1 | 3.3665 / 3.3667 / 3.3664 us |

Every other deck starts its inputs low, so the fix gives them the same inputs at 1 ps as before.
Each strap deck runs in 2-5 s at a corner; neither is a whole-macro run, so neither prints sim_us.
