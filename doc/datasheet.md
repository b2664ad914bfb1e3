# cicsom datasheet: 2.4 GHz injection-locked self-oscillating mixer (SKY130)

cicsom is the front end of a wireless sensor chip's wake-up and data receiver, one analog macro on
SKY130 (sky130A, 1.8 V devices). A carrier from the base station injection-locks an LC oscillator;
the oscillator's own swing is the LO that converts the RF, 40 MHz above the carrier, to a 40 MHz
IF. The core's amplitude is set by its tail current, not by the carrier, so the conversion gain
barely moves with the carrier's level. The IF leaves through an amplifier that senses the mixer
against a replica, so the supply ripple of the chip's logic stays out of the IF.

Every figure on this page says where it comes from: **extracted** (whole-macro transistor benches
with the core as drawn and extracted, C only; the other blocks schematic), **schematic** (a block's
own bench) or **model** (the Adler model, models/cicsom.sv, with its parameters from block runs at
that corner). Each table and curve names the run that made it. What is not met is listed at the
end and in signoff/pending.

## Pins

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| RFIN | in | carrier and RF from a 50 ohm source, terminated on chip (50 ohm poly), DC-blocked |
| IBIAS | in | bench bias current, 50 uA into the pin |
| VTUNE | in | tune voltage, 0-1.8 V (through 1 kohm in the benches) |
| BAND | in | AUTO low: the band bit, 1 = low band (the band MIM switched in), 0 = high band; AUTO high: the band the search starts from |
| AUTO | in | 1 = the band-select search drives the band bit; 0 = BAND drives it (LOCK reports in both) |
| CLK | in | reference clock from the chip, 16 MHz +- 100 ppm, 1.8 V CMOS; it may stop (band and LOCK hold) |
| EN | in | enable, high = on; low = every bias off and the logic reset (off current in the table). EN must be low while the supply comes up and rise after it: with EN high through the supply's ramp the IF amplifier's start window does not run, so ifamp_settle fails, and the logic is not reset |
| IFOUT | out | the IF, into the next stage's 2 pF and 10 kohm |
| LOMON | out | LO monitor (buffered TN), into 0.5 pF |
| LOCK | out | 1 = the IF has been at 40 MHz +- 2 MHz for two successive 0.5 us windows; drives 0.1 pF |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62-1.98 V (corners: tt 1.8 V, ss_cold 1.62 V, ff_hot 1.98 V) |
| temperature | -40 to 85 C (corners: tt 27 C, ss_cold -40 C, ff_hot 85 C) |
| passives | typical at tt; high R and C at ss_cold; low at ff_hot |
| carrier | -30 to -20 dBm for the specified rows, at 2.40-2.48 GHz (the channel, found by BAND and VTUNE; the band, VTUNE and the carrier's side behind each figure: Sign-off figures) |
| RF | -40 dBm, 40 MHz above the carrier |
| bias | 50 uA into IBIAS |
| loads | IFOUT 2 pF in parallel with 10 kohm; LOMON 0.5 pF |
| conversion gain | IF peak voltage at the load over the RF source's available peak voltage, V_av = sqrt(2 x 50 ohm x P) |

## Use

1. Enable (EN high) after the supply is up; EN must be low while the supply comes up. The core
   starts from the enable edge with no help (start-up row); the IF amplifier's start window
   settles IFOUT's level within its settle row (ifamp_settle). With EN high through the supply's
   ramp the start window does not run, so ifamp_settle fails (IFOUT's level settles on the bias
   filters' own time constants), and the logic is not reset.
2. Find the channel: with the carrier off, set VTUNE (and, with AUTO low, BAND) for a free-running
   frequency at the channel (each bench of the sign-off does this by a short search; the tuning
   curves below give the starting point at each corner). Both bands overlap inside 2.40-2.48 GHz at
   every corner.
3. Send the carrier within the lock range of the channel (7.8-8.6 MHz at -30 dBm over the corners:
   the model's model_lock_range in the table; lock-range curve below) and the RF 40 MHz above it;
   the IF appears at IFOUT within the lock-time row.

## Band-select search (AUTO high)

With AUTO high the macro picks the band bit itself. A lock detector (cicsom_ifdet: a second-order
low-pass near 80 MHz from IFOUT, a four-stage limiter, a discriminator and a stage with hysteresis)
squares the IF; the band-select logic (rtl/cicsom_bandsel.sv) counts its rising edges over windows
of 8 CLK (0.5 us at 16 MHz) and calls a window good at 19-21 edges, 40 MHz +- 2 MHz, which the IF
is only while the core is locked (f_IF = f_RF - f_LO, with f_LO = f_carrier).

**Contract.** VTUNE, from the chip, puts one band's free-running frequency within the carrier's
lock range at the die's own process and temperature: within about +-13 to +-40 mV of the channel's
VTUNE at the channel's slope of 200-600 MHz/V (the lock range at -30 dBm is 7.8-8.6 MHz, model). A
chip finds such a VTUNE by stepping its DAC while it watches LOCK. The search does not drive VTUNE,
and with VTUNE mis-set so that neither band locks it alternates the band for as long as EN stays
high (a wake-up receiver waits for its base station; logic bench case vtune_misset_3fl).

**Operating condition.** The base station's acquisition preamble carries the RF tone (-40 dBm or
more, 40 MHz above the carrier) with the carrier: the search counts the RF's beat, so a carrier
alone never raises LOCK.

**Timing** (CLK edges counted after EN's rise; logic bench on the RTL and the routed gate netlist,
and bench search on the whole circuit):
- EN low resets the logic at once (LOCK 0, the band bit = BAND); its release is synchronised to CLK
  (2 edges). After a 20-CLK start wait (the core's start and the IF amplifier's start window) the
  first window is judged at edge 32.
- A bad window toggles the band; 4 CLK settle, and the next window is judged 14 CLK later.
- LOCK rises with the second good window in a row: edge 40 when BAND names the right band, edge 54
  (3.4 us) when it names the wrong one, against the plan's 58 CLK (3.6 us) and 5 us.
- Once LOCK has risen the band is held until EN falls or AUTO is cycled. A missing IF (OOK data, a
  fade) clears LOCK after two bad windows and sets it again after two good ones; the
  band never moves.
- AUTO low: the band bit follows BAND at once (through the logic's input and its multiplexer); LOCK
  still reports. AUTO low then high restarts the search from BAND's band.
- CLK stopped: the band and LOCK hold. The window that spans the stop is judged on what it counted;
  LOCK is valid again after that window and two whole windows (at most 24 CLK after CLK resumes).

**Figures.** Logic bench (models/tb_bandsel.sv around the model, CI run of 985a9ec): 75 checks on
the RTL and 75 on the routed gate netlist, failures 0, reset_unknowns 0; LOCK at CLK edge 40 on the
right band and 54 from the wrong one. Search in the whole circuit (bench search, extracted core, CI run of
985a9ec, started on the wrong band): EN to LOCK 3.374 / 3.327 / 3.374 us at tt / ss_cold / ff_hot,
the band bit on the channel's band and LOCK held to the end at each, conversion gain 5.425 / 6.947 /
0.678 dB (rows search_time, search_band, search_lock, search_receive).

**Known limitation.** An unlocked core whose free-running frequency lies 40 +- 2 MHz from the
carrier (VTUNE mis-set by that much) puts the carrier's own beat at 40 MHz, and the detector
counts it as the IF: LOCK rises with the core unlocked. The logic bench shows the case (a listed
limitation, not counted as a pass). The contract above keeps VTUNE within the lock range, far
from it. A carrier that stops while the RF goes on leaves LOCK high with the core unlocked when the
carrier was within about 2 MHz of free-running: the free-running core converts the RF to 40 MHz plus
the carrier's former offset from free-running, which the detector counts as the IF.

**The logic's supply.** The logic is event-driven in the analog runs, so its supply current is not
in them. From the flow's power report (OpenSTA, routed design with its parasitics, CLK at 16 MHz and
the detector's edges at 40 MHz): mean supply current 44.2 uA at typical, 37.6 uA at the slow corner and 50.9 uA at the fast one (the flow bench of the CI run of 985a9ec; cells 191, 2,481 um2). Through the benches' 0.1 ohm rail that mean current is
a few microvolts, three orders under the 10 mV ripple condition; the report gives no peak current,
and none is estimated here. With EN low the logic's clocks stop and only its leakage remains:
1.69 uA at the fast Liberty corner (ff, 100 C, 1.95 V), to be added to the macro's off current
in the table (whose transistor figure, bench offcurrent, has the logic as events only).


## Sign-off figures

The table below is written by tools/datasheet.tcl from a whole sign-off run (`make check`, which
CI runs); it names that run's commit. Rows marked (stretch) are printed and gate nothing.

The channel behind the whole-macro figures: each injecting bench (lock, lockweak, convert, ripple,
receive, search) finds 2.44 GHz in its own free-running segment, and in the CI run of commit 61b68b3
(core extracted) all six found the same one at each corner (VTUNE within 0.5 mV; band = BAND's level, 1 the low
band): **tt band 0, VTUNE 0.714 V; ss_cold band 0, VTUNE 0.931 V; ff_hot band 1, VTUNE 0.692 V**.
conv_gain and conv_flat (as ripple_rej, receive and search_receive) have the carrier **2 MHz above
free-running** only; lock_time takes both sides. At tt band 1 also reaches the channel
(2.236-2.462 GHz in bench tuning, same run, extracted); its figures differ, and neither they nor the carrier's side below
free-running are in the table. At ss_cold band 1 ends at 2.343 GHz and at ff_hot band 0 starts at
2.489 GHz, so there only the band named reaches the channel.

<!-- BEGIN generated by tools/datasheet.tcl -->
*Generated by tools/datasheet.tcl from the sign-off run of commit 61b68b3 (.ci/run in a clean clone, 2026-12-23, 8 cores); do not edit.*

### Rows (signoff/cicsom.toml: the locked specification and the project's own rows)

From: *extracted* = whole-macro transistor benches with the core as drawn and extracted (C only),
the other blocks schematic; *schematic* = a block's own bench; *model* = the Adler model with
its parameters from block runs at that corner (core extracted). A row of several seeds shows
its least and greatest figure. "-" is a corner where the row is not run.

| row | what | limit | tt | ss_cold | ff_hot | unit | from |
|---|---|---|---|---|---|---|---|
| tune_low | lowest free-running frequency, band cap in, tune at most capacitance | ≤ 2.40 | 2.236 | 2.139 | 2.342 | GHz | extracted |
| tune_high | highest free-running frequency, band cap out, tune at least capacitance | ≥ 2.48 | 2.66 | 2.537 | 2.787 | GHz | extracted |
| tune_gap | longest stretch of 2.40-2.48 GHz that neither band reaches | ≤ 0 | 0 | 0 | 0 | MHz | extracted |
| lock_time | lock time of a -30 dBm carrier 2 MHz above and below free-running, the worse side | ≤ 2000 | 66.92 | 99.06 | 43.24 | ns | extracted |
| conv_gain | conversion gain, RF at -40 dBm, carrier -30 to -20 dBm, the least | ≥ -25 | 5.419 | 6.705 | 0.672 | dB | extracted |
| conv_flat | conversion gain variation while the carrier goes from -30 to -20 dBm | ≤ 3 | 0.473 | 0.243 | 0.093 | dB | extracted |
| ripple_rej | 10 mV 5 MHz supply ripple to the IF output, locked, measured over 1 us | ≥ 26 | 43.63 | 44.73 | 45.32 | dB | extracted |
| startup | enable edge to steady oscillation, no initial condition | ≤ 1000 | 102 | 121.1 | 83.43 | ns | extracted |
| power | power while receiving | ≤ 25 | 14.72 | - | - | mW | extracted |
| receive_tt | whole macro from enable: lock and convert, at typical | ≥ -25 | 5.42 | - | - | dB | extracted |
| receive | whole macro from enable: lock and convert | ≥ -25 | 5.42 | 6.946 | 0.674 | dB | extracted |
| conv_gain_mm | conversion gain under mismatch | ≥ -25 | 5.169 .. 5.832 (6 seeds) | - | - | dB | extracted |
| ripple_mm | supply ripple rejection under mismatch | ≥ 26 | 40.47 .. 44.43 (6 seeds) | - | - | dB | extracted |
| model_phase | locked phase offset at 2 MHz, model against transistors | ≤ 10 | 0.2436 | 0.1924 | 0.3411 | deg | model |
| lock_weak (stretch) | lock time of a -40 dBm carrier 0.5 MHz above and below free-running | ≤ 2000 | 207.4 | 193.7 | 132.2 | ns | extracted |
| fm_sidebands (stretch) | IF sidebands with shared FM (300 kHz at 100 kHz) 1 MHz inside the lock edge (model) | ≤ -30 | -28.17 | -27.96 | -28.37 | dBc | model |
| search_receive | whole macro with the band-select logic acting: from enable on the wrong band, search, lock and convert | ≥ -25 | 5.425 | 6.947 | 0.678 | dB | extracted |
| logic_bench | failed checks of the logic's self-checking bench around the model, RTL and gate netlist | ≤ 0 | 0 | - | - |  | logic, RTL and gates |
| logic_reset | outputs still unknown after reset, Icarus, RTL and gate netlist | ≤ 0 | 0 | - | - |  | logic, RTL and gates |
| flow_route | violations after detailed routing, the kit's stock OpenROAD flow | ≤ 0 | 0 | - | - |  | flow, routed |
| flow_slack_slow | worst setup or hold slack at the slow Liberty corner, 5 % derate | ≥ 0 | 0.4732 | - | - | ns | flow, routed |
| flow_slack_fast | worst setup or hold slack at the fast Liberty corner, 5 % derate | ≥ 0 | 0.1196 | - | - | ns | flow, routed |
| noise_figure (stretch) | noise figure estimate, .noise of the input buffer from 50 ohm into a stand-in tank (no limit: a row only so that the bench runs) |  | 9.725 | 8.475 | 10.21 | dB | schematic |
| inbuf_gm | input buffer's transconductance into TP at 2.44 GHz (lock range, finding R8) | ≥ 20 | 25.3 | 25.9 | 27.28 | mS | schematic |
| inbuf_match | input match at 2.44 GHz, 50 ohm source | ≤ -10 | -17.34 | -16.53 | -17.31 | dB | schematic |
| ifamp_supply | VDD to IFOUT at 5 MHz through the IF amplifier (finding R1) | ≤ -46 | -46.72 | -43.32 | -47.35 | dB | schematic |
| ifamp_highpass | gain at 40 MHz over gain at 5 MHz, CS to IFOUT (finding R2) | ≥ 20 | 24.38 | 22.19 | 26.92 | dB | schematic |
| ifamp_gain | CS to IFOUT at 40 MHz, filters and follower included; amplifier gain at most 4 (finding R4) | ≥ 0, ≤ 12 | 5.006 | 6.713 | 2.379 | dB | schematic |
| ifamp_dc_mm | IFOUT's DC level under mismatch: set by I*R and V_GS, not by r_o (finding R4) | ≥ 0.3, ≤ 0.8 | 0.4712 .. 0.5273 (6 seeds) | - | - | V | schematic |
| ifamp_saturated | least V_DS - V_DSsat of the IF amplifier's devices (finding R1) | ≥ 0 | 316.5 | 192.1 | 188.6 | mV | schematic |
| ifamp_settle | IFOUT's level settled after the bias steps on; convert measures from 1 us after enable | ≤ 900 | 450 | 475 | 425 | ns | schematic |
| lomon_gain | LO monitor, LOMON over TN at 2.44 GHz into 0.5 pF (small signal) | ≥ -10 | -4.428 | -3.825 | -4.146 | dB | schematic |
| pushing | supply pushing at the steepest tune inside 2.40-2.48 GHz, whole macro free-running (finding R3) | ≤ 20 | 41.55 | 43.09 | 51.37 | MHz/V | extracted |
| lock_step | time points per ns equal within 5 % before and after the carrier (finding R7) | ≥ 1 | 1 | 1 | 1 |  | extracted |
| channel_lock | free-running frequency before the carrier, bench lock (finding R10) | ≥ 2.43, ≤ 2.45 | 2.442 | 2.44 | 2.44 | GHz | extracted |
| channel_lockweak | free-running frequency before the carrier, bench lockweak (finding R10) | ≥ 2.43, ≤ 2.45 | 2.442 | 2.44 | 2.44 | GHz | extracted |
| channel_convert | free-running frequency before the carrier, bench convert (finding R10) | ≥ 2.43, ≤ 2.45 | 2.442 | 2.44 | 2.44 | GHz | extracted |
| channel_convert_mm | free-running frequency before the carrier, bench convert, under mismatch (finding R10) | ≥ 2.43, ≤ 2.45 | 2.439 .. 2.441 (6 seeds) | - | - | GHz | extracted |
| channel_ripple | free-running frequency before the carrier, bench ripple (finding R10) | ≥ 2.43, ≤ 2.45 | 2.442 | 2.44 | 2.44 | GHz | extracted |
| channel_ripple_mm | free-running frequency before the carrier, bench ripple, under mismatch (finding R10) | ≥ 2.43, ≤ 2.45 | 2.439 .. 2.441 (6 seeds) | - | - | GHz | extracted |
| channel_receive | free-running frequency of the deck's first run, bench receive (finding R10) | ≥ 2.43, ≤ 2.45 | 2.442 | 2.44 | 2.44 | GHz | extracted |
| tune_low_margin | lowest free-running frequency, 25 MHz below 2.40 GHz (finding R11) | ≤ 2.375 | 2.236 | 2.139 | 2.342 | GHz | extracted |
| tune_high_margin | highest free-running frequency, 25 MHz above 2.48 GHz (finding R11) | ≥ 2.505 | 2.66 | 2.537 | 2.787 | GHz | extracted |
| search_time | EN's edge to LOCK, the search started on the wrong band (finding R26) | ≤ 5 | 3.374 | 3.327 | 3.374 | us | extracted |
| search_band | the band bit on the channel's band from LOCK's rise to the end (findings R23, R24) | ≥ 1 | 1 | 1 | 1 |  | extracted |
| search_lock | LOCK risen and held high for 0.5 us | ≥ 1 | 1 | 1 | 1 |  | extracted |
| channel_search | free-running frequency of the deck's first run, bench search (finding R10) | ≥ 2.43, ≤ 2.45 | 2.442 | 2.44 | 2.44 | GHz | extracted |
| ifdet_1m5 | detector's edges per us, 40 MHz at 1.5 mV peak at IFOUT | ≥ 39, ≤ 41 | 40 | 40 | 40 | /us | schematic |
| ifdet_50m | detector's edges per us, 40 MHz at 50 mV peak at IFOUT | ≥ 39, ≤ 41 | 40 | 40 | 40 | /us | schematic |
| ifdet_quiet | detector's edges per us with no IF | ≤ 0 | 0 | 0 | 0 | /us | schematic |
| ifdet_residue | detector's edges per us from a small residue at IFOUT | ≤ 0 | 0 | 0 | 0 | /us | schematic |
| ifdet_twotone | most edges in any 0.5 us window from the wrong band's two beats, S and S + 40 MHz (finding R24) | ≤ 18 | 0 | 0 | 0 | per 0.5 us | schematic |
| ifdet_current | detector's supply current, EN high | ≤ 300 | 133.9 | 44.52 | 244.5 | uA | schematic |
| bsdrv_edges | the boundary's slowest 10-90 % edge, band switch gate and LOCK's 0.1 pF | ≤ 0.5 | 0.2263 | 0.3312 | 0.1977 | ns | schematic |
| bsdrv_static | the boundary's static supply current, inputs at the rails | ≤ 1 | 0.003758 | 0.005914 | 0.7648 | uA | schematic |
| strap_band | BSEL's lowest level over the run, BAND strapped high from time zero and AUTO low | ≥ 0.9 | 1 | 1 | 1 | of VDD | schematic |
| strap_auto | AUTO strapped high from time zero: the search leaves BAND's band, finds the band with the IF and sets LOCK | ≥ 1 | 1 | 1 | 1 |  | schematic |
| reenable_settle | IFOUT settled after a re-enable that ends 200 ns or 1 us of EN low, the worse of the two (finding R13) | ≤ 900 | 275 | 300 | 225 | ns | schematic |
| reenable_window | the IF amplifier's start window at the first enable and at both re-enables, the shortest (finding R21) | ≥ 350 | 624.7 | 646.9 | 613 | ns | schematic |
| ifamp_feedback | fall after the first peak of the output's response to a 1 uA step, feedback load XRL (finding R21) | ≤ 5 | 0 | 0 | 0 | % | schematic |
| off_current | supply current with EN low and VTUNE at 1.8 V, whole macro, settled transient (finding R14) | ≤ 20 | 0.2983 | 0.2407 | 1.701 | uA | extracted |
| model_lock_range | the model's lock range at -30 dBm, above f_free (the plan's budget; design-review finding R8) | ≥ 5 | 8.171 | 7.804 | 8.614 | MHz | model |

### The core alone (signoff/core.toml)

| row | what | limit | tt | ss_cold | ff_hot | unit | from |
|---|---|---|---|---|---|---|---|
| core_amp | differential oscillation amplitude of the extracted core with the coil, BAND 0, VTUNE 0.8 V | ≥ 0.4 | 0.6612 | 0.5632 | 0.7655 | V | extracted (core alone) |

### The Adler model at each corner (bench model)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_err_deg | 0.2436 | 0.1924 | 0.3411 |
| macro_dphase_deg | -14.43 | -15.06 | -13.78 |
| model_dphase_deg | -14.18 | -14.87 | -13.44 |
| lock_range_30_mhz | 8.171 | 7.804 | 8.614 |
| core_fl_mhz | 8.163 | 7.796 | 8.605 |
| g_inj_ms | 24.99 | 26.67 | 25.85 |
| k_core_ghz_per_ma | 0.03266 | 0.02923 | 0.0333 |
| ifamp_gain40_db | 5.006 | 6.713 | 2.379 |
| cg_model_db | 5.111 | 6.659 | 0.3321 |
| push_block_mhz_v | 36.53 | 45.39 | 50.6 |
| fm_spur_dbc | -28.17 | -27.96 | -28.37 |
| f_free_ghz | 2.44207 | 2.43981 | 2.44014 |

Parameters written by the bench (cicsom_params.txt of each corner's run):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdd0_v | 1.8 | 1.62 | 1.98 |
| ffree_vt_v | 0 0.6 1.2 1.8 | 0 0.6 1.2 1.8 | 0 0.6 1.2 1.8 |
| ffree_b0_hz | 2.3822e+09 2.4013e+09 2.654e+09 2.6557e+09 | 2.2846e+09 2.2902e+09 2.5316e+09 2.5333e+09 | 2.4883e+09 2.5407e+09 2.78e+09 2.7823e+09 |
| ffree_b1_hz | 2.2356e+09 2.2495e+09 2.458e+09 2.4589e+09 | 2.1378e+09 2.1415e+09 2.339e+09 2.3399e+09 | 2.3399e+09 2.3829e+09 2.5828e+09 2.5842e+09 |
| push_hz_per_v | 3.6527e+07 | 4.5394e+07 | 5.0602e+07 |
| g_inj_s | 0.024991 | 0.026672 | 0.025845 |
| g_inj_rf_s | 0.024977 | 0.026655 | 0.025834 |
| k_core_hz_per_a | 3.2662e+10 | 2.9229e+10 | 3.3296e+10 |
| cg0_vv | 1.9085 | 2.2816 | 1.1108 |
| cg1_vv | 0.43772 | 0.50339 | 0.30917 |
| tau_tune_s | 4e-08 | 4e-08 | 4e-08 |
| f_if_hz | 4e+07 | 4e+07 | 4e+07 |

### Noise figure estimate (bench noise; an estimate, see below)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nf_db | 9.725 | 8.475 | 10.21 |
| nf_band_max_db | 9.751 | 8.498 | 10.24 |
| nf_nocoil_db | 8.852 | 7.689 | 9.342 |
| gain_db | 5.639 | 6.225 | 5.843 |
| sens_dbm | -94.25 | -95.5 | -93.76 |
| nf_bw_hz | 1e+06 | 1e+06 | 1e+06 |
| nf_snr_db | 10 | 10 | 10 |
<!-- END generated -->

### The noise figure is an estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
figure above is the small-signal `.noise` of the linear path the RF takes before it mixes: the
50 ohm source, the input buffer and a lossless stand-in for the tank (bench/noise.sp). The core's
switching and mixing (the image folded onto the IF: up to 3 dB more for a single-sideband signal),
the pair's own noise and the IF amplifier are not in it, so the real figure is higher. Its
sensitivity line is -174 dBm/Hz + NF + 10 log10(BW) + SNR for the bandwidth and SNR it prints
(1 MHz, 10 dB), at the 290 K reference. Most of the buffer's noise is the shunt termination
(F = 2 alone) and the common-source device behind it (doc/notes 65).

## The Adler model

models/cicsom.sv is a timed real-number SystemVerilog model (Icarus Verilog):

    dtheta/dt = 2 pi (f_free(band, tune, vdd) - f_c(t)) - 2 pi f_L sin(theta),   f_L = k_core g_inj V_c
    IF(t)     = CG(theta) V_rf cos(phi_rf(t) - phi_c(t) - theta),                  CG(theta) = cg0 + cg1 sin(theta)
    f_free    = table_band(VTUNE) + push (VDD - VDD0), through the tune's first-order lag

theta is the core's phase minus the carrier's; a carrier above f_free locks at
theta = -asin(df / f_L). The command bench `model` (models/model_bench.tcl) takes every parameter
from block runs at the corner it runs, never from the whole macro's phase (design-review finding
R8):

- g_inj, the input buffer's AC transconductance into TP per volt of the source's available voltage
  (bench/model_inbuf.sp);
- k_core, the lock range per ampere of a bench current injected into TP of the core with its coil
  and its loads, from the locked phases at f_free +- 2 MHz with the -30 dBm carrier's current
  (bench/model_core.sp; the input buffer is there as a load and injects nothing);
- CG, from the CS node's 40 MHz response to the RF's current in the same run, times g_inj at the
  RF and the IF amplifier's gain from its own bench (bench/ifamp.sp);
- f_free's table (VTUNE 0, 0.6, 1.2, 1.8 V in both bands) and the pushing slope, from the same
  core run.

It is judged against the whole macro at its channel, locked to a -30 dBm carrier at f_free and at
f_free + 2 MHz (bench/model_macro.sp): row model_phase, the difference of the two locked-phase
offsets. The model's own bench (models/tb_cicsom.sv, `make model-test`) checks lock inside the
range, slip outside it at the rate sqrt(df^2 - f_L^2), the phase's sign with the offset's, the IF at
f_RF - f_c with amplitude CG V_rf, EN, BAND, VTUNE and VDD changed while running, and that no value is
unknown; bad parameter files and inputs stop it with a message.

The shared-FM record (fm_sidebands, stretch): carrier and RF both swept 300 kHz at 100 kHz, 1 MHz
inside the lock edge, 30 us. The IF's frequency stays put, but the locked phase follows the
carrier's offset, theta = -asin(df / f_L), and that phase rides on the IF: near the edge its slope is
1/(f_L cos theta), about 0.26 rad/MHz at f_L = 8 MHz, so +-300 kHz gives +-0.077 rad of phase
modulation and sidebands near -28 dBc by hand; the model's record reads -28.2 / -28.0 / -28.4 dBc
(fm_sidebands in the table, CI run of 210f6e8). Meeting -30 dBc 1 MHz inside the edge needs a lock range of
about 12 MHz at -30 dBm (1.45 times the input buffer's transconductance), which is not built.

## Curves

Each curve's data is in doc/data/ with its generator and commit in the file's first lines; the
plots are drawn by `make plots` (tools/plots.tcl, gnuplot) from those files. Transistor curves are
made outside CI by `make curves` (curves/curves.toml) and `make lockrange` (curves/lockrange.toml),
with the core extracted and the other blocks schematic.

**Tuning** (extracted; free-running frequency against VTUNE in both bands at the three corners):

![tuning curves](plots/tuning.png)

**Conversion gain against carrier power**, -40 to -5 dBm, RF -40 dBm at +40 MHz, carrier 2 MHz above
f_free (extracted). A point is printed only where the core is locked over the 1 us that ends with
its window; at -40 dBm the carrier is still pulling the core in when the first window ends at tt and
ss_cold (that level is outside the specified -30 to -20 dBm). Above -15 dBm the injected current
starts to rival the tail's and the gain falls (design-review finding R15).

![conversion gain against carrier power](plots/cg_vs_carrier.png)

**Lock range against carrier power**: the model's sweep (-45 to -15 dBm), the transistor points at
-40, -30 and -20 dBm (the whole macro, extracted; f_L taken from the locked phases of a carrier
above and below f_free by Adler's law), and the design review's hand estimate, which follows
Adler's square root of the carrier power.

![lock range against carrier power](plots/lockrange.png)

**IF spectrum at tt** (extracted; IFOUT over 2 us while locked, Hann window):

![IF spectrum at tt](plots/if_spectrum_tt.png)

**Start-up from enable** (extracted; the envelope of V(TP) - V(TN) from EN's edge, no initial
condition):

![start-up](plots/startup.png)

**The core's layout** (Magic, from layout/core.tcl; DRC clean, LVS match in signoff/core.toml):

![core layout](core_layout.png)

## Not met

signoff/pending lists every open item with its reason and figure. In short: the project's own
budgets for supply pushing (40.8-51.3 MHz/V against 20, extracted, CI run of 210f6e8) and the IF
amplifier's own supply rejection at ss_cold (-43.3 dB against -46, schematic) miss, while the
specified ripple row they serve is met; the stretch row fm_sidebands misses (-28.0 to -28.4 dBc
against -30, model); the model's dense tuning table and its f_free row (design-review finding R28)
and the model's detector thresholds from the detector's bench are not built; CI's transient is over
the plan's budget.
