* cicsom_ifdet: the lock detector's front end. Squares the IF at IFOUT into rail-to-rail edges on
* DET, which the band-select logic counts against CLK (40 MHz +- 2 MHz = 19-21 edges in 0.5 us).
*
*   IN -[19k]-+-[33k]-+-||0.3p-- G1 [inv 1] O1 -||- [inv 2] -||- [inv 3] -||- G4 [inv 4] O4
*            0.1p    40f          |__Rf1 2M__|       Rf2 0.5M    Rf3 0.5M      |__Rf4 0.5M__|
*   O4 -[20k]- DA -[60k]- DB -[200k]- D [INV1 lvt] SO [inverter] DET
*             0.125p     40f          8f    DA -[550k]- DET (hysteresis), DA -[395k]- VSS (offset)
*
* 1. Low-pass, kit poly and MIM, poles near 80 MHz: the wrong band's beats (the carrier's at
*    S = 150-250 MHz and the RF's at S + 40 MHz, whose sum's envelope beats at exactly 40 MHz,
*    design-review finding R24) are attenuated before any stage limits. Its input is a 19 kohm
*    resistor into 0.1 pF: IFOUT sees under 0.09 pF at 40 MHz. The first stage's bias resistor seen
*    through its gain (Rf1 / (1 + A), about 200 kohm) loads the second section, so the filter's flat
*    loss is about 2 dB on top of its shape (note 81).
* 2. Limiter: four self-biased CMOS inverters (lvt, l = 0.35), each AC-coupled (0.3 pF) so that the
*    offsets of the stages do not add, each biased at its own trip point by a poly resistor from its
*    output to its input; about 65 dB at 40 MHz at tt, 60 dB at ss_cold. lvt devices: a
*    self-biased inverter of the standard ones sat in weak inversion at ss_cold (0.04 uA, its gm 11
*    times below tt's in a survey run; lvt: 0.7 times).
* 3. Discriminator and hysteresis: three RC sections (poles near 70 MHz) take the limiter's square
*    wave to D; a 40 MHz square wave swings D by several hundred mV, while a limited 150 MHz one
*    (the wrong band's beat) moves it by tens of mV. The divider XRBOT holds D's rest level (no IF)
*    below INV1's trip point by about 8 % of it, so DET rests low; XRFB from DET adds the hysteresis
*    (about 60 mV at DA). INV1 has the limiter's W/L ratio, so its trip point tracks the level the
*    last stage rests at (note 83).
* 4. Enable and start: EN low turns every limiter stage's header off (every node falls to VSS, D
*    with it, and DET rests low; no static path). While EN is low and for about 100 ns after it
*    rises (ENBD, 150 kohm and 1 pF), SU holds a pfet across each stage's bias resistor on, so each
*    inverter starts diode-connected at its trip point and its coupling capacitor charges through
*    that switch; SU then rises through 150 kohm and 0.65 pF, so the switches open gradually and the
*    charge they release is taken back by each stage's own bias loop. Without the window the stages
*    took 0.8 us to reach their trip points through the 1-2 Mohm resistors and 0.3 pF (note 80).
*    The switches' n-wells are at VDD: tied to the stage's output they clamped the input node at
*    large swings and shifted its bias (note 82).
*
* Sizes are for 1.8 V (1.62-1.98 V), -40 to 85 C; the figures quoted are from bench ifdet (the block
* alone, driven from IFOUT's source impedance and load) unless a survey run is named.
* Ports: IN (IFOUT: DC 0.45-0.55 V, IF a few mV), EN (1.8 V CMOS, high = on), DET (CMOS output to an
* adc_bridge at vdd/3 and 2 vdd/3), VDD, VSS.
.subckt cicsom_ifdet IN EN DET VDD VSS

* ---- wire-load estimates (schematic only; dropped once drawn) ----
* IN runs from the IF amplifier's output pad wire; DET to the logic's boundary; EN is shared.
CwIN IN VSS 5f
CwEN EN VSS 5f
CwG1 G1 VSS 2f
CwO1 O1 VSS 3f
CwO2 O2 VSS 3f
CwO3 O3 VSS 3f
CwO4 O4 VSS 5f
CwD D VSS 2f
CwDET DET VSS 10f

* ---- low-pass, second order ----
* 19k x 0.1 pF (84 MHz alone): the first pole; 0.1 pF keeps IFOUT's load small (IFOUT: a follower
* of about 380 ohm into 2 pF || 10 kohm). 19k and 33k rather than 17.5k and 30k: 13.5 dB at 150 MHz
* at ff_hot (low R and C) instead of 12.6
XR1 IN N1 VSS sky130_fd_pr__res_high_po w=0.35 l=19
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 33k into 40 fF plus the first stage's input (about 15 fF through 0.3 pF): the second pole, 33k being
* small against the first stage's Miller resistance (about 200 kohm)
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=0.35 l=33
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* ---- enable and the start window ----
* EN inverted for the headers; standard devices (rail-to-rail input, no static current)
XEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* window: ENB through 150k into 1 pF (150 ns); SUX falls when ENBD passes half the supply, about
* 100 ns after EN, a ratio of the same RC at every corner
XRD ENB ENBD VSS sky130_fd_pr__res_high_po w=0.35 l=150
XCD ENBD VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XUP SUX ENBD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN SUX ENBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gradual release: 150k into 0.65 pF (100 ns), so the switches' channel charge leaves while each
* stage's loop still holds its input
XRU SUX SU VSS sky130_fd_pr__res_high_po w=0.35 l=150
XCU SU VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* ---- limiter: four AC-coupled self-biased inverters ----
* Inverters 1-3: lvt nfet w=0.5 / pfet w=1, l=0.35 (the pfet lvt's shortest length): about 25 uA at
* the trip point at tt, gain about 8.5 at 40 MHz loaded by the next stage. Header: standard pfet
* w=4 l=0.15 in series with the inverter's pfet (gate at VSS: about 0.6 V of overdrive at 1.62 V,
* tens of mV at 25 uA), off with EN; lvt headers leaked 2.4 uA at ff_hot with EN low (note 84).
* Start switch: pfet lvt w=1, n-well at VDD: a w=2 one conducts 8 kohm at tt and 26 kohm at ss_cold
* at mid-supply (survey run), w=1 about twice that, against the stage's 0.5-2 Mohm; w=1 rather than
* 4, whose gate overlap kicked G1 by 5 mV at release.
* Stage 1. Rf1 2 Mohm rather than 1: its Miller resistance loads the low-pass's second section.
XCC1 N2 G1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRF1 O1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XW1 O1 SU G1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1 S1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 O1 G1 S1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 O1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Stage 2. 0.3 pF coupling against about 15 fF of input: 0.3 dB of division. Rf 0.5 Mohm: the stage's
* high-pass corner (1 + A) / (2 pi Rf C) near 16 MHz, so that the chain's gain a few MHz from DC stays
* low; with 1 Mohm the window's release (a slow step of a few tenths of a mV at G1) came out of the
* last stage as waves of 0.8 V that still crossed the threshold 0.6 us after EN at ss_cold (note 80)
XCC2 O1 G2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRF2 O2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
XW2 O2 SU G2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 S2 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 O2 G2 S2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 O2 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Stage 3
XCC3 O2 G3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRF3 O3 G3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
XW3 O3 SU G3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH3 S3 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 O3 G3 S3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 O3 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Stage 4, twice the width (same trip point): it drives the discriminator's 20 kohm near rail to rail
XCC4 O3 G4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRF4 O4 G4 VSS sky130_fd_pr__res_high_po w=0.35 l=500
XW4 O4 SU G4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH4 S4 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XP4 O4 G4 S4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 O4 G4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- discriminator ----
* Section A: 20k into 0.125 pF (with XRBOT and XRFB in parallel, about 2.3 ns). Rest level at DA:
* O4's trip point times (395k || 550k) / (20k + 395k || 550k) = 0.92 of it. Hysteresis: DET's swing
* through 550k against 20k || 395k, about 60 mV at DA.
XRA O4 DA VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCA DA VSS sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
XRBOT DA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=395
XRFB DET DA VSS sky130_fd_pr__res_high_po w=0.35 l=550
* Sections B and C, each about 2.3 ns and three times the impedance of the one before
XRB DA DB VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCB DB VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XRC DB D VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCD3 D VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* INV1: the limiter's inverter (lvt w=0.5/1, l=0.35), so that its trip point is the one D's rest level
* is offset from; about 10-20 uA while D rests 8 % below its trip point
XI1P SO D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N SO D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output inverter, standard devices: a rail-to-rail DET, low while D rests (and with EN low)
XOP DET SO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON DET SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends cicsom_ifdet
