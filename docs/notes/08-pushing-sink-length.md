# 08: longer current sinks in the tune network broke its operating point

**Seen.** With the tune network of note 05, the supply pushing (core_push, schematic, tt) was still
above the 20 MHz/V budget. The output conductance of the nfet sinks was suspected: a 0.1 V drain step moved the
w=8 l=0.5 sink by 0.76 uA at 100 uA, which is 7.6 %/V. Over the 12 kohm tune resistor, that moves
the tune level by about 90 mV per volt of supply. The sinks were tried at l=2 (w=32 and w=16, the
same W/L).

**Cause.** The l=2 sinks carried 160 uA where the l=0.5 reference gave 100 uA: the short reference
has a higher threshold. The tune level fell to 0.26-0.31 V and put the sink into triode, and the
frequency moved 40 MHz down. Their output conductance was hardly better either: 6.7 uA/V at 160 uA.
Length alone does not fix it in this kit.

**Fix.** Reverted to l=0.5. Still open (signoff/pending, row pushing): cascodes on the two sinks and
on the tune transconductor, biased from a VSS-referred level, for about 20x the output resistance.
