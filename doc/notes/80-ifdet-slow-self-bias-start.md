# 80: the detector's self-biased stages took 0.8 us to start

**Seen.** The first limiter (four lvt inverters, each AC-coupled through 0.3 pF and biased by 1-2 Mohm
of poly from its output to its input, pfet headers on EN) reached its trip points only about 800 ns
after EN at tt (scratch runs in build/ifdet, 1.5 mV at 40 MHz): the first edges came at 700 ns. With
EN low every node sinks to about 0.3 V; at EN the inverter's output goes to the rail and its input
climbs through Rf x (Cc + C_in), 0.3-0.7 us, before the stage's own gain takes over, and each stage
then kicks the next through its coupling capacitor.

**Tried.** (1) An nfet across each bias resistor, gate on ENB delayed by an RC: with source and drain
at mid-supply its body effect left it off (V_GS 0.65 V against about 0.7 V). (2) A pfet whose gate
rose from 0 after EN through an RC (no sharp window): at ss_cold the window closed after 20-50 ns
(V_M - |V_tp| is only about 0.2 V there), before the first stage's coupling capacitor had charged
through the low-pass; the stages were released unsettled and slow waves of several hundred mV
followed for 0.5 us.

**Fix.** A start window: ENB through 150 kohm into 1 pF, an inverter (SUX, low about 100 ns after EN
at every corner, a ratio of one RC), then 150 kohm into 0.65 pF (SU), so the pfets across the bias
resistors (n-well at VDD, note 82) are fully on while each stage settles diode-connected and open
gradually afterwards. A switch of w=4 on the first stage kicked its input by about 5 mV at release
(its gate overlap), which the 60 dB behind it turned into rail-to-rail waves at ss_cold: w=1 on
every stage (a w=2 switch conducts 26 kohm at ss_cold in a survey run, w=1 about twice that, still
far below the 0.5-2 Mohm) and the 100 ns release.

A first cut with 1 Mohm bias resistors in stages 2-4 still turned the release (a slow step of a few
tenths of a mV at the first input) into waves of 0.8 V at the last output, crossing the threshold
0.6 us after EN at ss_cold (one edge in the quiet window): 0.5 Mohm there raises each stage's
high-pass corner to about 16 MHz and keeps the chain's gain a few MHz from DC low.

**Run.** bench ifdet at tt / ss_cold / ff_hot: start_ns (the limiter's last output within 5 % of its
final level, no input) 299 / 385 / 3 ns, edges_start_ns (the first of the regular 40 MHz edges at
1.5 mV) 176 / 255 / 172 ns after EN; no edge in the quiet case's window [0.5, 1.5] us at any corner.
