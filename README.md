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
| cicsom_core | spice/cicsom_core.spice, drawn in layout/core.tcl | NMOS cross-coupled pair (common-centroid), tail, nfet varactors behind coupling MIMs, switched MIM band bit, fixed MIMs |
| cicsom_tune | spice/cicsom_tune.spice | the varactors' bias: gate level VBD and tune level VTI, both VDD-referred by currents, a threshold-tracking clamp, the tune transconductor from VTUNE, EN switch |
| cicsom_tail | spice/cicsom_tail.spice | reference diode from IBIAS, enable, RC-filtered tail gate |
| cicsom_ifamp | spice/cicsom_ifamp.spice | replica of the CS node, matched low-pass and high-pass filters, PMOS-input pair, NMOS follower, start window re-armed by EN |
| cicsom_lomon | spice/cicsom_lomon.spice | common-source LO monitor from TN |
| cicsom_coil | spice/cicsom_coil.spice | lumped coil model of the specification (two 0.625 nH halves, k = 0.6, Q = 10) |
| cicsom | spice/cicsom.spice | the macro: VDD VSS RFIN IBIAS VTUNE EN BAND IFOUT LOMON |

The core is drawn (doc/core_layout.png; 157.5 x 109.2 um as `make layout` prints it, 17,235 um2 by
signoff's figure in the CI run of 668476a); every whole-macro bench simulates its
C-only extraction (fingers merged, layout/merge_fingers.tcl), the other blocks as schematics.

## Results

Run: `.ci/run` (the tests, then `make check`: the tcltests and the model's bench, the core drawn and
extracted, `signoff run` on signoff/cicsom.toml and signoff/core.toml) in a clean clone of commit
210f6e8 with an empty HOME and a read-only copy of the shared folder beside it, 2026-12-22, on 8
cores: exit 0; 321 tcltest cases passed (none listed as a miss); the model's bench in Icarus, 95
checks passed. cicsom: **SIGNOFF OPEN** (everything that failed is on signoff/pending); its three
planted faults caught: the IF amplifier's high-pass resistors ten times too long, by
ifamp_highpass; the input buffer's bias diode drawn with 10 um fingers, by the model's
model_lock_range (3.42 / 2.24 / 5.63 MHz at tt / ss_cold / ff_hot against at least 5); the model's
injection term of the wrong sign, by the model's own bench. core: **SIGNOFF PASS**: DRC clean in
the kit's KLayout deck and Magic's rules, LVS match, C-only extraction, area 17,235 um2, row
core_amp 0.661 / 0.563 / 0.765 V, the planted layout fault (a varactor's gate via stack left out)
caught by LVS. Corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R
and C), ff_hot (ff, 1.98 V, 85 C, low R and C); six fixed-seed mismatch samples at tt. Every
whole-macro figure is simulated with the core **extracted** from its layout (C only, fingers
merged) and the other blocks as **schematics** with estimated wire loads; the block benches (inbuf,
ifamp, lomon, reenable, noise) are schematic; the **model** rows come from the Adler model
(models/cicsom.sv) with its parameters from block runs at that corner (the core extracted). The
values are copied from the run's spec/values.csv, the status from its spec/table.md. The first
sixteen rows are the specification's (locked); the rest are the project's own budgets from the
design review (doc/design_review.rst). The datasheet (doc/datasheet.md) has the same table with
each row's words, the model's parameters and the noise estimate.

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| tune_low | <= 2.40 | GHz | 2.236 | 2.137 | 2.341 | met, core extracted |
| tune_high | >= 2.48 | GHz | 2.66 | 2.537 | 2.787 | met, core extracted |
| tune_gap | <= 0 | MHz | 0 | 0 | 0 | met, core extracted |
| lock_time | <= 2000 | ns | 89.02 | 75.27 | 103.2 | met, core extracted |
| conv_gain | >= -25 | dB | 5.45 | 6.746 | 0.719 | met, core extracted |
| conv_flat | <= 3 | dB | 0.472 | 0.239 | 0.113 | met, core extracted |
| ripple_rej | >= 26 | dB | 43.98 | 45.08 | 45.74 | met, core extracted |
| startup | <= 1000 | ns | 104.4 | 121.2 | 88.86 | met, core extracted |
| power | <= 25 | mW | 14.54 |  |  | met, core extracted |
| receive_tt | >= -25 | dB | 5.451 |  |  | met, core extracted |
| receive | >= -25 | dB | 5.451 | 6.986 | 0.721 | met, core extracted |
| conv_gain_mm | >= -25 | dB | 5.217 to 5.856 (6 samples) |  |  | met, core extracted |
| ripple_mm | >= 26 | dB | 37.38 to 44.52 (6 samples) |  |  | met, core extracted |
| model_phase | <= 10 | deg | 0.3178 | 0.242 | 0.08524 | met, model (block runs, core extracted) |
| lock_weak (stretch) | <= 2000 | ns | 279 | 205.6 | 153.6 | met, core extracted (stretch) |
| fm_sidebands (stretch) | <= -30 | dBc | -28.19 | -27.96 | -28.44 | missed, model (stretch; open) |
| noise_figure (stretch) |  | dB | 9.725 | 8.475 | 10.21 | estimate, schematic block bench (stretch, no limit) |
| inbuf_gm | >= 20 | mS | 25.3 | 25.9 | 27.28 | met, schematic block bench |
| inbuf_match | <= -10 | dB | -17.34 | -16.53 | -17.31 | met, schematic block bench |
| ifamp_supply | <= -46 | dB | -46.72 | -43.32 | -47.35 | missed, schematic block bench (open) |
| ifamp_highpass | >= 20 | dB | 24.38 | 22.19 | 26.92 | met, schematic block bench |
| ifamp_gain | >= 0, <= 12 | dB | 5.006 | 6.713 | 2.379 | met, schematic block bench |
| ifamp_dc_mm | >= 0.3, <= 0.8 | V | 0.4712 to 0.5273 (6 samples) |  |  | met, schematic block bench |
| ifamp_saturated | >= 0 | mV | 316.5 | 192.1 | 188.6 | met, schematic block bench |
| ifamp_settle | <= 900 | ns | 450 | 475 | 425 | met, schematic block bench |
| lomon_gain | >= -10 | dB | -4.428 | -3.825 | -4.146 | met, schematic block bench |
| pushing | <= 20 | MHz/V | 40.78 | 42.33 | 51.34 | missed, core extracted (open) |
| lock_step | >= 1 |  | 1 | 1 | 1 | met, core extracted |
| channel_lock | >= 2.43, <= 2.45 | GHz | 2.442 | 2.44 | 2.439 | met, core extracted |
| channel_lockweak | >= 2.43, <= 2.45 | GHz | 2.442 | 2.44 | 2.439 | met, core extracted |
| channel_convert | >= 2.43, <= 2.45 | GHz | 2.442 | 2.44 | 2.439 | met, core extracted |
| channel_convert_mm | >= 2.43, <= 2.45 | GHz | 2.438 to 2.441 (6 samples) |  |  | met, core extracted |
| channel_ripple | >= 2.43, <= 2.45 | GHz | 2.442 | 2.44 | 2.44 | met, core extracted |
| channel_ripple_mm | >= 2.43, <= 2.45 | GHz | 2.44 to 2.443 (6 samples) |  |  | met, core extracted |
| channel_receive | >= 2.43, <= 2.45 | GHz | 2.442 | 2.44 | 2.439 | met, core extracted |
| tune_low_margin | <= 2.375 | GHz | 2.236 | 2.137 | 2.341 | met, core extracted |
| tune_high_margin | >= 2.505 | GHz | 2.66 | 2.537 | 2.787 | met, core extracted |
| reenable_settle | <= 900 | ns | 275 | 300 | 225 | met, schematic block bench |
| reenable_window | >= 350 | ns | 624.7 | 646.9 | 613 | met, schematic block bench |
| ifamp_feedback | <= 5 | % | 0 | 0 | 0 | met, schematic block bench |
| off_current | <= 20 | uA | 0.001477 | 0.0005 | 0.07247 | met, core extracted |
| model_lock_range | >= 5 | MHz | 8.149 | 7.817 | 8.586 | met, model (block runs, core extracted) |

The channel rows are the free-running frequency each injecting bench found for itself before its
carrier (BAND 0 and VTUNE 0.714 V at tt, BAND 0 and 0.931 V at ss_cold, BAND 1 and 0.692 V at ff_hot),
as simulated at the pinned 8 ps step, which reads about 3 MHz below the circuit (doc/notes 16).
Beside the lock rows (bench lock, printed without a row): offsets +2.008 / -2.004 MHz at tt; half
the locked phase difference -14.6 / -15.0 / -14.0 deg at tt / ss_cold / ff_hot against the deck's
hand Adler estimate of 14.5 deg; power while receiving 12.5 mW at ss_cold and 17.4 mW at ff_hot.

The model (bench model, same run): the whole macro's locked phase offset at 2 MHz is -14.53 /
-15.07 / -13.57 deg, the model's -14.21 / -14.83 / -13.48 deg (row model_phase, the difference);
its lock range at -30 dBm 8.15 / 7.82 / 8.59 MHz; its conversion gain 5.14 / 6.62 / 0.45 dB
against convert's 5.45 / 6.75 / 0.72 (not fitted: g_inj at the RF times the CS node's response
times the IF amplifier's gain). Lock range against carrier power, the model's sweep beside the
transistors' points at -40, -30 and -20 dBm: doc/data/lockrange.csv (`make lockrange` at 52f3891):
at tt the transistors give 2.60, 8.09 and 23.5 MHz against the model's 2.58, 8.15 and 25.8.

Open: ifamp_supply (ss_cold) and pushing miss the project's own budgets; the specified row that
they serve, ripple_rej, is met with 18 dB to spare at the corners and 11 dB over the seeds. The
stretch row fm_sidebands misses by about 2 dB (analysis in signoff/pending). The band-select logic
is not built. signoff/pending gives each item with its reason.

Crossings (outside CI, `make crossings` at be42aea, the same circuit): doc/crossings.md. The core,
the tuning margins, start-up, input buffer, LO monitor and off current hold at all five crossings;
the IF amplifier misses ifamp_supply (-44.8 and -45.1 dB) and ifamp_highpass (19.8 and 18.7 dB) at
two each (signoff/pending, crossings_ifamp).

Cost of simulation (design-review findings R9, R22), from the same run (tools/sim_cost.tcl):
- 100.5 us of whole-macro transient in 42 ngspice runs took 7,288 s of ngspice time: 72.5 s per
  simulated microsecond on one thread, at the pinned 8 ps step (4 ps in tuning); of it, the model
  bench's core and macro runs 14.7 us and 1,238 s. The drawn core's own bench added 291 s; the
  faults' runs (the model bench again at three corners for the input buffer's fault) took 434 s
  on 8 cores and are not in that sum.
- `make check` took 1,488 s (25 min) on 8 cores. On a machine with 2 cores the same ngspice time,
  the faults' included, is about 70-80 min, within CI's 120; the plan's aim of 60 us of transient
  is not met (100.5 us: the channel search of every injecting run, the 1 us lock span ahead of
  each judged window, and the model's block and macro runs; signoff/pending, ci_transient).

## Use

Two commands do all the set-up on a fresh machine with this project's tools (signoff, ngspice 45,
Magic and the SKY130 kit under $PDK_ROOT, tclsh with tcllib, Icarus Verilog's iverilog and vvp):

    make sim      # the main job: draws and extracts the core (make layout), then the whole macro
                  # at typical from the enable edge, finding its channel, locking and converting
                  # (bench receive); prints cg_db and power_mw
    make check    # the Tcl measures' cases (tests/) and the model's self-checking bench
                  # (make test), the core drawn and extracted, then `signoff run` on every
                  # configuration in signoff/ and the transient's cost

`signoff` is the sign-off tool this project needs: it runs the benches at every corner and with
mismatch, judges every figure against the locked limits (signoff/cicsom.limits.toml), and for the
drawn core (signoff/core.toml) runs DRC, LVS and the extraction. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, signoff/pending, which CI prints. CI is `.ci/run`.

Outside CI: `make layout` (the core alone, into build/layout/), `make layout-png`
(doc/core_layout.png from it), `make crossings` (each block's shortest bench and the tuning bench
at the crossings of the specification's ranges; writes doc/crossings.md), `make curves` (the
datasheet's transistor curves: conversion gain against carrier power, tuning, the IF spectrum,
start-up; writes doc/data/*.csv), `make lockrange` (the model's lock-range sweep and the transistor
points at -40, -30 and -20 dBm; writes doc/data/lockrange.csv), `make plots` (doc/plots/*.png from
those CSVs with gnuplot, which CI does not need: `apt-get install gnuplot-nox`), `make model-test`
(the model's self-checking bench alone; `make test` runs it too).

The datasheet is doc/datasheet.md: pins, conditions, every row at each corner (its table written by
tools/datasheet.tcl from a whole sign-off run), the model's parameters, the noise estimate and the
main curves.

## Layout of the project

- spice/: the blocks, one subcircuit a file, with the reason for each size beside the device.
- layout/: core.tcl draws the core in Magic from the kit's generators; merge_fingers.tcl turns
  signoff's extraction into one instance a device (tested in tests/test_merge_fingers.tcl);
  render_png.py draws doc/core_layout.png from the built GDS.
- bench/: plain ngspice decks. The whole-macro benches include bench/cicsom_frame.inc (the
  specification's sources and loads); every injecting bench finds its own channel with
  bench/channel.inc; inbuf, lomon, ifamp, reenable and noise are block benches; core_osc is the
  drawn core's; model_*.sp are the model bench's block and macro runs; curve_*.sp and
  lockrange_m*.sp are the outside-CI curves'.
- meas/: Tcl post scripts that measure the decks' waveforms (frequency, lock, tone amplitude, start),
  the model's parameters from its block runs (cicsom_model.tcl) and the IF's sidebands
  (cicsom_spur.tcl), tested by tests/ on synthetic waveforms and logs; tools/sim_cost.tcl reports
  the simulation cost, tools/crossings.tcl writes the crossings page, tools/curves.tcl,
  tools/lockrange.tcl and tools/plots.tcl the datasheet's data and plots, tools/datasheet.tcl its
  table.
- models/: the Adler model (cicsom.sv, timed real-number SystemVerilog for Icarus), its driver
  (cicsom_run.sv: locked phase, lock-range sweep, shared-FM record), its self-checking bench
  (tb_cicsom.sv, model.mk), and the command bench `model` (model_bench.tcl) that makes its
  parameters from block runs (bench/model_*.sp) and judges it against the whole macro.
- curves/: the outside-CI configurations of the datasheet's curves (curves.toml, lockrange.toml);
  doc/data/ their CSVs (each names its generator and commit), doc/plots/ the plots.
- signoff/: cicsom.limits.toml (locked, copied unchanged), cicsom.toml (benches, the project's own
  rows, the drawn core's extraction), core.toml (the drawn core: DRC, LVS, one row), pending (open
  items). crossings/crossings.toml: the crossings configuration, outside CI.
- doc/design_review.rst: every finding of the design reviews with its severity, fix and the run that
  shows it, and every loop and self-biased part with its run; doc/notes/: each design failure met,
  with its cause and fix; doc/crossings.md: the crossings' figures; doc/core_layout.png.
