# 81: the detector's low-pass was loaded by the first stage's bias resistor

**Seen.** The second-order RC low-pass (20 kohm / 0.1 pF, 80 kohm / 10 fF) read -6.6 dB at 40 MHz
from IFOUT to its output instead of about -2 (AC run, tt, scratch), though the first stage's input
capacitance seen through its 0.3 pF coupling capacitor is only about 10 fF.

**Cause.** The first stage's bias resistor (1 Mohm from its output to its input) appears at its input
divided by 1 + A (A about 8.5 at 40 MHz): about 100 kohm, resistive, seen through 0.3 pF (13 kohm at
40 MHz) at the filter's output. Against an 80 kohm second section that is a divider, not a pole.

**Fix.** The first stage's bias resistor doubled (2 Mohm, the others 1 Mohm) and the filter's second
section brought down to 30 kohm and 40 fF (first section 17.5 kohm, 0.1 pF). A passive ladder with
a resistive load cannot reach an isolated double pole's -1.9 dB at 40 MHz with 13 dB at 150 MHz: as
built the filter reads -4.3 dB at 40 MHz and -15.5 dB at 150 MHz at tt (11.2 dB between them),
-5.3/-18.3 at ss_cold and -3.4/-12.6 at ff_hot (bench ifdet, AC). The flat part (about 2 dB) costs
limiter gain only; the selectivity between the IF and the wrong band's beats is the difference. A
buffer or a replica-biased first stage would isolate it; a replica's offset times the stage's DC
gain (about 15) is the reason the stages are self-biased, so neither was taken.
