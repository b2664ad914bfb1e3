# 72: the IF spectrum read IFOUT's DC level as a tone near 0 MHz

**Seen.** The first IF spectrum at tt (bench curve_ifspec, Hann window over 2 us, levels every
0.25 MHz) read -6.0 dBV at 0 MHz but -1.4 dBV at 0.25 MHz, -15.4 at 0.75 and -41.8 at 1.75 MHz:
a peak above IFOUT's own mean level beside it, and the first 2 MHz above the IF's -44.6 dBV.

**Cause.** Every frequency but 0 was scaled as a tone's peak, 2|X(f)|/sum(w). IFOUT's 0.5 V mean
leaks into the Hann window's main lobe (+-1 MHz over 2 us): 1.4 dB down at half a bin, then
doubled by the tone's scale.

**Fix.** The window-weighted mean, sum(x*w)/sum(w), is taken out before the DFT and printed alone
at 0 MHz. The same record then reads -6.0 dBV at 0, -73.6 dBV at 0.25 MHz and -71.2 at 0.5 MHz
(IFOUT's slow settling), and the IF unchanged at -44.551 dBV; a synthetic record (0.5 V, 5 mV at
40 MHz, 1 mV at 80 MHz, 20 and 10 mV at 2.44 and 4.88 GHz) reads -6.021, -46.021 and -60.001 dBV,
and under -146 dBV between the tones from 100 MHz on.
