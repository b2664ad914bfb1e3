# cicsom: 2.4 GHz injection-locked self-oscillating mixer on SKY130

cicsom is the wake-up and data receiver front end of a wireless sensor chip: one analog macro on
SKY130 (sky130A, 1.8 V devices). The base station sends an LO carrier with its data; the carrier
locks an LC oscillator, and that oscillator's own swing is the LO that converts the RF to a 40 MHz
IF. Because the core's amplitude is set by its tail current and not by the carrier, the conversion
gain barely depends on how much carrier arrives. The IF leaves through an amplifier that senses the
mixer against a replica, so the supply ripple of the chip's logic stays out of the IF.

```
 RFIN -[50 ohm]-[inbuf: CS + cascode]-> TP --+-- coil 2 nH, centre tap VDD --+-- TN -> [lomon] -> LOMON
                                             +---- cross-coupled pair -------+
 VTUNE -> tune network -> varactor S/D (VDD-referred); gates MIM-coupled       BAND -> MIM bit
 IBIAS -> [tail: mirror, RC-filtered gate, EN] -> tail device -> CS
 CS -[LPF 2f0]-[HP2]-> PMOS-input pair, NMOS loads <-[HP2]-[LPF]- replica
                              +-[MIM]-> NMOS follower -> IFOUT (2 pF || 10 kohm)
```

| block | file | what it does |
|---|---|---|
| cicsom_inbuf | spice/cicsom_inbuf.spice | 50 ohm poly termination, MIM DC block, common-source nfet with cascode injecting carrier and RF into TP |
| cicsom_core | spice/cicsom_core.spice | NMOS cross-coupled pair, tail, nfet varactors with their tune network, switched MIM band bit, fixed MIM |
| cicsom_tail | spice/cicsom_tail.spice | reference diode from IBIAS, enable, RC-filtered tail gate |
| cicsom_ifamp | spice/cicsom_ifamp.spice | replica of the CS node, matched low-pass and high-pass filters, PMOS-input pair, NMOS follower |
| cicsom_lomon | spice/cicsom_lomon.spice | common-source LO monitor from TN |
| cicsom_coil | spice/cicsom_coil.spice | lumped coil model of the specification (two 0.625 nH halves, k = 0.6, Q = 10) |
| cicsom | spice/cicsom.spice | the macro: VDD VSS RFIN IBIAS VTUNE EN BAND IFOUT LOMON |

## Results

Run: `.ci/run` (the tests, then `signoff run signoff/cicsom.toml`) in a clean clone of commit
d5883ea, 2026-12-21, on 8 cores: verdict **SIGNOFF OPEN** (everything that failed is on
signoff/pending). Corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R
and C), ff_hot (ff, 1.98 V, 85 C, low R and C); six fixed-seed mismatch samples at tt. Every figure
is from the **schematic** (no block is drawn yet; wire loads are estimates). The values are copied
from the run's spec/values.csv and the status from its spec/table.md. The first sixteen rows are
the specification's (locked); the rest are the project's own budgets from the design review
(docs/review.md).

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| tune_low | <= 2.4 | GHz | 2.247 | 2.136 | 2.373 | met on the schematic |
| tune_high | >= 2.48 | GHz | 2.623 | 2.486 | 2.766 | met on the schematic |
| tune_gap | <= 0 | MHz | 0 | 0 | 0 | met on the schematic |
| lock_time | <= 2000 | ns | 91.92 | 34.47 | 19.25 | met on the schematic |
| conv_gain | >= -25 | dB | 4.993 | 6.478 | 1.683 | met on the schematic |
| conv_flat | <= 3 | dB | 0.539 | 0.558 | 0.306 | met on the schematic |
| ripple_rej | >= 26 | dB | 43.08 | 44.99 | 45.76 | met on the schematic |
| startup | <= 1000 | ns | 96.42 | 113.1 | 82.66 | met on the schematic |
| power | <= 25 | mW | 13.9 |  |  | met on the schematic |
| receive_tt | >= -25 | dB | 4.991 |  |  | met on the schematic |
| receive | >= -25 | dB | 4.991 | 6.475 | 1.878 | met on the schematic |
| conv_gain_mm | >= -25 | dB | 4.659 to 5.352 (6 seeds) |  |  | met on the schematic |
| ripple_mm | >= 26 | dB | 42.64 to 44.27 (6 seeds) |  |  | met on the schematic |
| model_phase | <= 10 | deg |  |  |  | not measured |
| lock_weak (stretch) | <= 2000 | ns | 302.1 | 96.43 | 60.84 | met on the schematic (stretch) |
| fm_sidebands (stretch) | <= -30 | dBc |  |  |  | not measured (stretch) |
| inbuf_gm | >= 20 | mS | 25.3 | 25.9 | 27.28 | met on the schematic |
| inbuf_match | <= -10 | dB | -17.34 | -16.53 | -17.31 | met on the schematic |
| ifamp_supply | <= -46 | dB | -45.39 | -41.57 | -46.36 | missed on the schematic |
| ifamp_highpass | >= 20 | dB | 24.37 | 22.19 | 26.9 | met on the schematic |
| ifamp_gain | >= 0, <= 12 | dB | 5.018 | 6.725 | 2.39 | met on the schematic |
| ifamp_dc_mm | >= 0.3, <= 0.8 | V | 0.4712 to 0.5273 (6 seeds) |  |  | met on the schematic |
| ifamp_saturated | >= 0 | mV | 316.5 | 192.1 | 188.6 | met on the schematic |
| ifamp_settle | <= 900 | ns | 675 | 700 | 425 | met on the schematic |
| lomon_gain | >= -10 | dB | -4.428 | -3.825 | -4.146 | met on the schematic |
| pushing | <= 20 | MHz/V | 29.15 | 35.59 | 24.52 | missed on the schematic |
| lock_step | >= 1 |  | 1 | 1 | 1 | met on the schematic |

Open: model_phase and fm_sidebands wait for the Adler model. ifamp_supply and pushing miss the
project's own budgets; the specified rows that they serve are met (ripple_rej 43-46 dB against
26 dB). The drawn core, the model, the datasheet, make crossings and the band-select logic are
not built. signoff/pending gives each item with its reason.

Cost of simulation (design-review finding R9), from the same run (tools/sim_cost.tcl):
- 83.8 us of whole-macro transient in 36 ngspice runs took 17,310 s of ngspice time: 207 s per
  simulated microsecond on one thread, at the pinned 4 ps step (2 ps in tuning).
- `make check` took 42 min on 8 cores, against the 30 min aim and the 120 min limit.

## Use

Two commands do all the set-up on a fresh machine with this project's tools (signoff, ngspice 45,
the SKY130 kit under $PDK_ROOT, tclsh with tcllib):

    make sim      # the main job: the whole macro at typical, from the enable edge, locking and
                  # converting (bench receive); prints cg_db and power_mw (schematic)
    make check    # the Tcl measures' cases (tests/), then `signoff run` on every configuration in
                  # signoff/, then the transient simulated and its cost

`signoff` is the sign-off tool this project needs: it runs the benches at every corner and with
mismatch, and judges every figure against the locked limits (signoff/cicsom.limits.toml). Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items, signoff/pending, which CI prints. CI is `.ci/run`.

## Layout of the project

- spice/: the blocks, one subcircuit a file, with the reason for each size beside the device.
- bench/: plain ngspice decks. The whole-macro benches include bench/cicsom_frame.inc (the
  specification's sources and loads); inbuf, lomon and ifamp are block benches.
- meas/: Tcl post scripts that measure the decks' waveforms (frequency, lock, tone amplitude, start),
  tested by tests/ on synthetic waveforms; tools/sim_cost.tcl reports the simulation cost.
- signoff/: cicsom.limits.toml (locked, copied unchanged), cicsom.toml (benches, the project's own
  rows), pending (open items).
- docs/review.md: the design review's findings and the run that shows each; docs/notes/: each design
  failure met, with its cause and fix.
