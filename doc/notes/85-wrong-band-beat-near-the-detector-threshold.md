# 85: the wrong band reads good where its beat meets the detector's threshold

**Seen.** The model with the IF's two beats and its detector (models/cicsom.sv; the optional keys
at their defaults: Q_L 8, IF high-pass 20 MHz twice, low-pass 300 MHz, detector 80 MHz twice,
threshold 1 mV, hysteresis 0.5 mV), on tests/cases/logic_params_tt.txt (f_free 2.50 GHz), the
carrier at f_free + S, the RF 10 dB under it at carrier + 40 MHz, six 0.5 us windows at each S
(a scratch sweep in Icarus, S from 120 to 312 MHz in 6 MHz steps, and 100 to 292 MHz in 4 MHz
steps). Rising edges of det a window:
- carrier -30 dBm: 60-108 from 120 to about 240 MHz, then 40-43 at -258, 18-21 at -264 and
  23-26 at +252 MHz, 0 above; the tb_cicsom case at +200 MHz gives 100, not "fewer than 19".
- carrier -40 dBm: exactly 20 in every window at S = +160 and -180 MHz; -35 dBm: 20-30 at
  -220 MHz; -45 dBm: 20 at +120 and 20-24 at -136 MHz.
So a wrong band 160-180 MHz away at -40 dBm, or about 255-265 MHz away at -30 dBm, can give two
good windows in a row and a false LOCK on the wrong band: finding R24's hazard, still there.

**Cause.** Where the beat after the 80 MHz low-pass is well over the threshold, det follows the
beat (S/40 times 20 edges, a bad window); well under, it gives nothing. In between, the RF's beat
at S + 40 MHz modulates the carrier's at exactly 40 MHz, and only the cycles at the envelope's
peaks cross the threshold: one edge an envelope period is 20 edges a window, whatever S is. Any
level or offset that takes the beat through the threshold passes that point. The low-pass only
moves where it happens (13 dB at 150 MHz, 21 dB at 250 MHz), and the carrier's level moves it
across the whole 150-250 MHz range between -40 and -30 dBm.

**Fix.** Not made here: the logic counts edges and cannot tell an envelope at 40 MHz from an IF at
40 MHz. It needs the detector's side: a low-pass steep enough that the strongest wrong-band beat
(60 mV at 150 MHz in the detector's block bench) stays under the threshold (about 36 dB at
150 MHz with a 1 mV threshold, where two poles at 80 MHz give 13), or a threshold set by the IF's
level. Handed to the lead with the detector's figures; the model's tb_cicsom checks the 200 MHz
case as a bad window (99-100 edges) and a -40 dBm carrier at 200 MHz as no edge, with their
answers worked in its comments.
