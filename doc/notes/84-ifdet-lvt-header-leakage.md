# 84: the detector's lvt headers leaked 2.4 uA with EN low at ff_hot

**Seen.** bench ifdet, EN held low: off_ua 0.025 at tt, 0.000 at ss_cold, 2.37 at ff_hot, against the
whole macro's 0.07 uA at ff_hot today (budget 20 uA).

**Cause.** The four headers that cut the limiter's supply were pfet_01v8_lvt (w=2-4, l=0.35); at ff,
85 C their off-current is in the uA range.

**Fix.** Standard-V_t headers (pfet_01v8 w=4, the last stage's w=8, l=0.15): with their gate at VSS
they still have about 0.6 V of overdrive at 1.62 V. off_ua after the change: 0.0016 / 0.000 / 0.41
at tt / ss_cold / ff_hot (bench ifdet). The 0.41 uA left at ff_hot was not traced further; the lvt
hysteresis inverter, powered while EN is low with its input at VSS, is a likely part of it.
