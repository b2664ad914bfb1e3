# 84: leakage with EN low: the detector's lvt headers (2.4 uA at ff_hot), the boundary's BSEL driver

**Seen.** bench ifdet, EN held low: off_ua 0.025 at tt, 0.000 at ss_cold, 2.37 at ff_hot, against the
whole macro's 0.07 uA at ff_hot today (budget 20 uA).

**Cause.** The four headers that cut the limiter's supply were pfet_01v8_lvt (w=2-4, l=0.35); at ff,
85 C their off-current is in the uA range.

**Fix.** Standard-V_t headers (pfet_01v8 w=4, the last stage's w=8, l=0.15): with their gate at VSS
they still have about 0.6 V of overdrive at 1.62 V. off_ua after the change: 0.0016 / 0.000 / 0.41
at tt / ss_cold / ff_hot (bench ifdet). The 0.41 uA left at ff_hot was not traced further; the lvt
hysteresis inverter, powered while EN is low with its input at VSS, is a likely part of it.

**The boundary (cicsom_bsdrv), the same kind of slip.** Its BSEL driver was first sized from an
estimate of the band switch's gate (about 0.25 pF): nfet w=6 / pfet w=14. Against the core itself
(bench bsdrv) BSEL's edges were 0.10 / 0.15 / 0.09 ns at tt / ss_cold / ff_hot, and the off pfet
leaked: static_ua 1.08 at ff_hot with every input low, over the project's 1 uA row. Half the width
(n 3 / p 7, pre-driver n 0.6 / p 1.5): edges 0.20 / 0.28 / 0.19 ns, static_ua 0.0027 / 0.0029 /
0.76. The bench's first static window, 18-23 ns after the inputs' edge, read 47 uA at tt: the band
switch's source and drain settle through the core's 60 kohm and 0.6 pF (36 ns) and BSEL supplies
the gate's share of that; the windows now end 200 ns after each edge.
