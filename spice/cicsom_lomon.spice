* cicsom_lomon: LO monitor buffer.
* A common-source nfet senses tank side TN through a MIM and drives LOMON (0.5 pF) from a poly load.
* Why a MIM-coupled gate: TN sits at VDD DC (1.62-1.98 V), so a gate on TN directly would set the
* current by VDD and could never turn off. Coupled through a MIM, the gate is biased from a
* VSS-referred level, a diode matched to the CS device and fed by a current mirrored from VBN: the
* quiescent current follows the bench reference, not VDD (only the mirrors' finite output
* resistance and the CS device's DIBL remain, hence l=0.18 and l=1 pfets), and with VBN at VSS
* (EN low) every branch is off.
*
* Ports: TN     tank side (VDD DC, about +-0.4 V at 2.40-2.48 GHz)
*        LOMON  monitor output, 0.5 pF load
*        VBN    bias: gate of the tail block's diode nfet_01v8 w=4 l=0.5 at 50 uA; VSS when EN is low
*        VDD, VSS
*
* Current (tt): 36 uA + 71 uA reference branches + 0.83 mA quiescent output branch = 0.94 mA.
* Driven by the LO the output stage runs class AB: 0.5 pF at 2.44 GHz is 130 ohm, so a 0.2 V peak
* needs ~1.6 mA peak of fundamental current, more than any class-A bias within budget. The
* quiescent point is set so that the average under a 0.4 V peak drive stays within the 1.5 mA
* budget (1.37 mA at tt, 1.47 mA at ff_hot) for ~0.21 V peak at LOMON.
*
* Wire loads (kit-free estimates, to be dropped once drawn): CwTN on the tap from the tank,
* CwG on the gate net (with the MIM's bottom plate, ~4 fF), CwLOMON on the route to the output.

.subckt cicsom_lomon TN LOMON VBN VDD VSS

* --- input coupling ---
* 0.24 pF MIM (11 x 11 um): about 5x the gate's load (Cgg 19 fF plus the Miller share of the
* overlap), so the divider keeps ~0.87 of TN's swing while TN sees only ~35 fF in series. Top
* plate (c1) on TN and bottom plate on the gate: the bottom plate's substrate capacitance then
* stays off the tank.
XCC G TN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
CwTN TN VSS 5f
CwG G VSS 6f

* --- bias reference: nfet mirror from VBN -> pfet mirror (x2) -> diode matched to the CS device ---
* 39 uA from VBN (w=4 per 50 uA at l=0.5, as the tail block's diode); 36 uA at tt, its drain
* being lower than the tail diode's.
XMNR PR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 nf=1 ad=0.9 as=0.9 pd=7.2 ps=7.2
* pfet diode and two equal mirror devices in parallel (separate instances): 2x.
* l=1 for output resistance (the mirror's drain sits at a VSS-referred level while VDD moves);
* w=16 (4 x 4 um) keeps |Vgs| low enough to leave XMNR >= 0.1 V above vdsat at ss_cold.
XMPD PR PR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.3 as=2.3 pd=24 ps=24
XMPM1 D PR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.3 as=2.3 pd=24 ps=24
XMPM2 D PR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.3 as=2.3 pd=24 ps=24
* diode: one 2 um finger at l=0.18, the same finger as the CS device's 10, so 10x
* (71 uA -> 0.83 mA at tt: the CS drain, near 1.46 V, sits above the diode's 0.91 V).
XMD D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
* gate bias feed: ~37 kohm high-resistance poly (0.35 x 40 um); with the 0.24 pF MIM the input's
* high-pass corner is ~18 MHz, far below the LO, and the feed does not load the gate at 2.44 GHz.
XRB D G VSS sky130_fd_pr__res_high_po w=0.35 l=40

* --- output stage ---
* CS device: 10 x 2 um fingers at l=0.18 (less DIBL than l=0.15, so VDD barely moves the
* current). Its width sets the drive, and with it the driven average current: 20 um gives
* ~0.21 V peak at LOMON for 0.4 V peak on TN within 1.5 mA; narrow so that its gate, seen from
* TN through the MIM, stays small.
XMCS LOMON G VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=10 ad=2.9 as=2.9 pd=40 ps=40
* load: ~410 ohm high-resistance poly, 5.73 um wide for up to 1.5 mA; LOMON sits ~0.35 V below
* VDD at rest and ~0.55 V below under drive, keeping the CS device out of deep triode at 1.62 V.
* At 2.44 GHz the 0.5 pF load (130 ohm) dominates, so the resistor's spread moves the gain little.
XRL VDD LOMON VSS sky130_fd_pr__res_high_po w=5.73 l=6
CwLOMON LOMON VSS 10f

.ends cicsom_lomon
