* cicsom_inbuf: terminated common-source cascode input buffer.
* Carrier and RF from a 50 ohm source are terminated on chip, DC-blocked by a MIM and turned into a
* current by a common-source nfet; a cascode delivers that current into tank side TP (coil centre tap
* at VDD, so TP sits at VDD DC and swings about +-0.4 V). The injected current locks the core (the
* Adler lock range grows with this transconductance), and the RF rides on it into the mixer.
*
* Ports: RFIN  50 ohm input (carrier + RF)
*        TP    tank side; DC path to VDD through the coil, outside this block
*        VBN   bias: gate of the tail block's diode nfet_01v8 w=4 l=0.5 at 50 uA; VSS when EN is low
*        VDD, VSS
*
* Current (tt): 57 uA reference + 57 uA mirrored reference + 2.33 mA signal branch = 2.44 mA
* (budget 2.5 mA). The signal branch follows VDD by about 1.4 mA/V through the CS device's output
* conductance (the cascode gate is VDD, so the CS drain moves with it). With VBN at VSS the
* reference is zero, the CS gate falls to VSS and the block carries only leakage.
*
* Wire loads (kit-free estimates, to be dropped once drawn): CwRFIN on the pad-to-termination route
* plus the MIM's bottom plate to substrate (2025 um2 of met3, ~32 fF), CwG on the gate net, CwTP on
* the route to the tank.

.subckt cicsom_inbuf RFIN TP VBN VDD VSS

* --- input: termination and DC block ---
* 50 ohm to VSS: generic poly at 48.2 ohm/sq (tt), 1.04 squares; 8 um wide so the carrier's
* current density is low and the square count is insensitive to edge bias (44-53.5 ohm over the
* resistor corners keeps |S11| well below -10 dB on its own).
XRT RFIN VSS sky130_fd_pr__res_generic_po w=8 l=8.3
* DC block, 45 x 45 um MIM = 4 pF: about 13x the gate's load (Cgg 180 fF plus the Miller share of
* the overlap, ~0.3 pF), so the divider keeps 0.92 of v(RFIN); its 16 ohm reactance is in series
* with the gate, not across the termination. Bottom plate (c0) on the low-impedance RFIN side, top
* plate on the gate.
XCB RFIN G sky130_fd_pr__cap_mim_m3_1 w=45 l=45
CwRFIN RFIN VSS 50f
CwG G VSS 5f

* --- bias reference: nfet mirror from VBN -> pfet mirror -> diode matched to the CS device ---
* 57 uA from VBN (w=4 per 50 uA at l=0.5, as the tail block's diode).
XMNR PR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.6 l=0.5 nf=1 ad=1.33 as=1.33 pd=9.8 ps=9.8
* pfet diode and mirror, 1:1. l=1 for output resistance (the mirror's drain moves with VDD);
* w=20 (5 x 4 um) keeps |Vgs| low enough to leave XMNR >= 0.1 V above vdsat at ss_cold.
XMPD PR PR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=2.9 pd=30 ps=30
XMPM D PR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=2.9 pd=30 ps=30
* diode matched to the CS device: same l=0.18 and the same 2.5 um finger, 2 fingers against the
* CS device's 80, so 40x (41x at tt, with the CS drain a little above the diode's).
* Two fingers rather than one halve its mismatch, which the 40x ratio carries into the gm.
XMD D D VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=2 ad=0.73 as=0.73 pd=9 ps=9
* gate bias feed: high-resistance poly, ~4 kohm (0.35 um wide, 3.5 um long), far above the 25 ohm
* that drives the gate through the MIM, so it neither loads the input (0.4 %) nor adds noise. Not
* more: after EN rises the diode's 57 uA must charge the MIM and the gate (~4.3 pF) to 0.8 V
* (~60 ns), then settle with tau = (1/gm_D + R) x 4.3 pF ~ 25 ns, and the current, exponential in
* Vgs here, needs the gate within a few mV: 99 % of the current 0.2 us after EN (tt; 37 kohm took
* 0.37 us). The input's high-pass corner is ~9 MHz.
XRB D G VSS sky130_fd_pr__res_high_po w=0.35 l=3.5

* --- signal branch ---
* common source: l=0.18 rather than 0.15 halves the DIBL that lets VDD pull the current off the
* mirror ratio, for 6% less gm. 200 um (80 x 2.5 um) runs 2.33 mA at 12 uA/um, moderate
* inversion: gm 29 mS (gm/Id 12.5) at tt, 32 mS at ff_hot; more width would cost input match.
XMCS X G VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.18 nf=80 ad=29 as=29 pd=360 ps=360
* cascode, gate at VDD: its source sits near VDD - 0.95 V (0.64-1.07 V over the corners), leaving
* the CS device >= 0.55 V of Vds and the cascode >= 0.4 V above vdsat at TP = VDD - 0.45 V
* (ss_cold). 80 um (16 x 5 um) gives gm 24 mS, so its source node (CS drain capacitance,
* output conductance) loses only 6% of the current and the input sees little Miller gain (1.03);
* its drain on TP is ~50 fF of the tank's capacitance.
XMCA TP VDD X VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=112 ps=112
CwTP TP VSS 10f

.ends cicsom_inbuf
