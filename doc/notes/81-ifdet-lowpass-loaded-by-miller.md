# 81: the detector's low-pass was loaded by the first stage's bias resistor

**Seen.** The second-order RC low-pass (20 kohm / 0.1 pF, 80 kohm / 10 fF) read -6.6 dB at 40 MHz
from IFOUT to its output instead of about -2 (AC run, tt, scratch), though the first stage's input
capacitance seen through its 0.3 pF coupling capacitor is only about 10 fF.

**Cause.** The first stage's bias resistor (1 Mohm from its output to its input) appears at its input
divided by 1 + A (A about 8.5 at 40 MHz): about 100 kohm, resistive, seen through 0.3 pF (13 kohm at
40 MHz) at the filter's output. Against an 80 kohm second section that is a divider, not a pole.

**Fix.** The first stage's bias resistor doubled (2 Mohm; the others 0.5 Mohm, note 80) and the
filter's second section brought down to 33 kohm and 40 fF (first section 19 kohm, 0.1 pF; 17.5 and
30 kohm gave only 12.6 dB at 150 MHz at ff_hot, with low R and C). A passive ladder with a resistive
load cannot reach an isolated double pole's -1.9 dB at 40 MHz with 13 dB at 150 MHz: as built the
filter (IFOUT to its output N2, loaded) reads -4.9 dB at 40 MHz and -16.6 dB at 150 MHz at tt,
-6.0 / -19.5 at ss_cold and -3.7 / -13.6 at ff_hot (bench ifdet, AC). The flat part (about 2 dB)
costs limiter gain only (60-65 dB remain from N2 to the last stage at 40 MHz); what separates the
IF from the wrong band's beats is the difference, 9.9-13.5 dB between 40 and 150 MHz. A buffer or a
replica-biased first stage would isolate the filter; a replica's offset times the stage's DC gain
(about 15) is why the stages are self-biased, so neither was taken.
