# cicsom: 2.4 GHz injection-locked self-oscillating mixer on SKY130

cicsom is the wake-up and data receiver front end of a wireless sensor chip: one analog macro on
SKY130 (sky130A, 1.8 V devices) with its band-select logic. The base station sends an LO carrier with
its data; the carrier locks an LC oscillator, and that oscillator's own swing is the LO that converts
the RF, 40 MHz above the carrier, to a 40 MHz IF. The core's amplitude is set by its tail current and
not by the carrier, so the conversion gain barely depends on how much carrier arrives. The IF leaves
through an amplifier that senses the mixer against a replica, so the supply ripple of the chip's
logic stays out of the IF. A lock detector squares the IF, and the band-select logic counts its
edges against the chip's 16 MHz clock: with AUTO high it finds the band bit that locks the core and
raises LOCK; with AUTO low the band bit follows BAND and LOCK still reports.

```
 RFIN -[50 ohm]-[inbuf: CS + cascode]-> TP --+-- coil 2 nH, centre tap VDD --+-- TN -> [lomon] -> LOMON
                                             +---- cross-coupled pair -------+
 VTUNE -> tune network -> varactor S/D (VDD-referred); gates MIM-coupled       BSEL -> MIM bit
 IBIAS -> [tail: mirror, RC-filtered gate, EN] -> tail device -> CS
 CS -[LPF 2f0]-[HP2]-> PMOS-input pair, NMOS loads <-[HP2]-[LPF]- replica
                              +-[MIM]-> NMOS follower -> IFOUT (2 pF || 10 kohm) --+
                                                                                   v
 CLK, EN, AUTO, BAND -> [bsdrv: input inverters] -> [bandsel logic, rtl/] <- [ifdet: LPF 80 MHz,
                                                     |   count IF edges       limiter, discriminator]
                                                     |   per 8-CLK window
                        [bsdrv: drivers] <-----------+-> BSEL (band bit), LOCK (0.1 pF)
```

| block | file | what it does |
|---|---|---|
| cicsom_inbuf | spice/cicsom_inbuf.spice | 50 ohm poly termination, MIM DC block, common-source nfet with cascode injecting carrier and RF into TP |
| cicsom_core | spice/cicsom_core.spice, drawn in layout/core.tcl | NMOS cross-coupled pair (common-centroid), tail, nfet varactors behind coupling MIMs, switched MIM band bit, fixed MIMs |
| cicsom_tune | spice/cicsom_tune.spice | the varactors' bias: gate level VBD and tune level VTI, both VDD-referred by currents, a threshold-tracking clamp, the tune transconductor from VTUNE, EN switch |
| cicsom_tail | spice/cicsom_tail.spice | reference diode from IBIAS, enable, RC-filtered tail gate |
| cicsom_ifamp | spice/cicsom_ifamp.spice | replica of the CS node, matched low-pass and high-pass filters, PMOS-input pair, NMOS follower, start window re-armed by EN |
| cicsom_lomon | spice/cicsom_lomon.spice | common-source LO monitor from TN |
| cicsom_ifdet | spice/cicsom_ifdet.spice | the lock detector's front end: second-order poly/MIM low-pass near 80 MHz from IFOUT, four AC-coupled self-biased inverters (limiter), an RC discriminator and a stage with hysteresis; EN off |
| cicsom_bsdrv | spice/cicsom_bsdrv.spice | the logic's boundary: input inverters for CLK, EN, AUTO, BAND; drivers for the band switch's gate and LOCK |
| cicsom_bandsel | rtl/cicsom_bandsel.sv (with cicsom_bs_sync.sv, cicsom_bs_edgecnt.sv) | the band-select search: a free-running Gray count of the detector's edges, sampled and differenced each 8-CLK window (19-21 edges good), the band toggled on a bad window, LOCK after two good ones, the band then held |
| cicsom_coil | spice/cicsom_coil.spice | lumped coil model of the specification (two 0.625 nH halves, k = 0.6, Q = 10) |
| cicsom | spice/cicsom.spice | the macro: VDD VSS RFIN IBIAS VTUNE EN BAND AUTO CLK IFOUT LOMON LOCK |

## Results

Runs behind the table (2026-12-22, this machine, 8 cores):
- **CI run of commit 893c72a**: `.ci/run` in a clean clone with an empty HOME and a read-only copy
  of the shared folder beside it. The tests passed (409 tcltest cases, none listed as a miss; the
  model's bench 111 checks), the flow ran (`make flow`), and `signoff run` on signoff/cicsom.toml
  was still running when the session ended, so that run has **no verdict**. Its tuning rows failed
  there (the bench then ran at 4 ps and stopped at the first CLK edge, doc/notes 78); the bench
  now runs at 8 ps (commit 3f101f7), and its rows below come from `signoff sim signoff/cicsom.toml
  tuning` on that commit at every corner. The rows it had not reached are left blank below.
- **The detector's and the boundary's block benches**: `signoff sim` of bench ifdet and bsdrv on a
  scratch configuration with the same cells and decks (schematic).
- The search rows come from the CI run of 893c72a (every corner, started on the wrong band): EN to
  LOCK 3.35-3.38 us, the band held on the channel's band, LOCK held, conversion gain within 0.01 dB
  of receive's in the same run (5.411 / 6.925 / 0.676 dB against 5.407 / 6.926 / 0.672).

The commit submitted is judged by the CI that follows it; its sign-off line (SIGNOFF OPEN, with every
failure on signoff/pending, or SIGNOFF PASS) is the verdict, not this table. Every whole-macro figure
is simulated with the core **extracted** from its layout (C only, fingers merged), the other blocks
(the detector and the boundary among them) as **schematics** with estimated wire loads, and the
band-select logic acting in Icarus through d_cosim; block benches (inbuf, ifamp, lomon, reenable,
noise, ifdet, bsdrv) are schematic; model rows come from the Adler model with its parameters from
block runs at that corner; logic and flow rows from the logic bench (RTL and the routed gate
netlist) and the OpenROAD flow (routed, OpenSTA at the slow and fast Liberty corners, 5 % derate).
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R
and C); six fixed-seed mismatch samples at tt.

| row | limit | unit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| tune_low | <= 2.4 | GHz | 2.236 | 2.139 | 2.342 | signoff sim tuning at 3f101f7, core extracted |
| tune_high | >= 2.48 | GHz | 2.66 | 2.537 | 2.787 | signoff sim tuning at 3f101f7, core extracted |
| tune_gap | <= 0 | MHz | 0 | 0 | 0 | signoff sim tuning at 3f101f7, core extracted |
| lock_time | <= 2000 | ns | 101.8 | 69.44 | 51.9 | CI run of 893c72a |
| conv_gain | >= -25 | dB | 5.406 | 6.689 | 0.67 | CI run of 893c72a |
| conv_flat | <= 3 | dB | 0.48 | 0.236 | 0.095 | CI run of 893c72a |
| ripple_rej | >= 26 | dB | 43.58 | 44.85 | 45.23 | CI run of 893c72a |
| startup | <= 1000 | ns | 102 | 121.1 | 83.43 | CI run of 893c72a |
| power | <= 25 | mW | 14.72 |  |  | CI run of 893c72a |
| receive_tt | >= -25 | dB | 5.407 |  |  | CI run of 893c72a |
| receive | >= -25 | dB | 5.407 | 6.926 | 0.672 | CI run of 893c72a |
| conv_gain_mm | >= -25 | dB | 5.166 to 5.803 (6 samples) |  |  | CI run of 893c72a |
| ripple_mm | >= 26 | dB | 37.32 to 44.4 (6 samples) |  |  | CI run of 893c72a |
| model_phase | <= 10 | deg | 0.3196 |  |  | model, signoff sim model at 4cbe6fc (tt only; the CI run of 893c72a failed this bench, its cell list lacked the detector, fixed in 4cbe6fc) |
| lock_weak (stretch) | <= 2000 | ns | 205.7 | 200.3 | 131.8 | CI run of 893c72a |
| fm_sidebands (stretch) | <= -30 | dBc | -28.24 |  |  | model, signoff sim model at 4cbe6fc (tt only; the CI run of 893c72a failed this bench, its cell list lacked the detector, fixed in 4cbe6fc) |
| search_receive | >= -25 | dB | 5.411 | 6.925 | 0.676 | CI run of 893c72a |
| logic_bench | <= 0 |  | 0 |  |  | CI run of 893c72a |
| logic_reset | <= 0 |  | 0 |  |  | CI run of 893c72a |
| flow_route | <= 0 |  | 0 |  |  | CI run of 893c72a |
| flow_slack_slow | >= 0 | ns | 0.4732 |  |  | CI run of 893c72a |
| flow_slack_fast | >= 0 | ns | 0.1196 |  |  | CI run of 893c72a |
| noise_figure (stretch) |  | dB | 9.725 | 8.475 | 10.21 | CI run of 893c72a |
| inbuf_gm | >= 20 | mS | 25.3 | 25.9 | 27.28 | CI run of 893c72a |
| inbuf_match | <= -10 | dB | -17.34 | -16.53 | -17.31 | CI run of 893c72a |
| ifamp_supply | <= -46 | dB | -46.72 | -43.32 | -47.35 | CI run of 893c72a |
| ifamp_highpass | >= 20 | dB | 24.38 | 22.19 | 26.92 | CI run of 893c72a |
| ifamp_gain | >= 0, <= 12 | dB | 5.006 | 6.713 | 2.379 | CI run of 893c72a |
| ifamp_dc_mm | >= 0.3, <= 0.8 | V | 0.4712 to 0.5273 (6 samples) |  |  | CI run of 893c72a |
| ifamp_saturated | >= 0 | mV | 316.5 | 192.1 | 188.6 | CI run of 893c72a |
| ifamp_settle | <= 900 | ns | 450 | 475 | 425 | CI run of 893c72a |
| lomon_gain | >= -10 | dB | -4.428 | -3.825 | -4.146 | CI run of 893c72a |
| pushing | <= 20 | MHz/V |  |  |  | not reached by the CI run of 893c72a before the session ended |
| lock_step | >= 1 |  | 1 | 1 | 1 | CI run of 893c72a |
| channel_lock | >= 2.43, <= 2.45 | GHz | 2.442 | 2.44 | 2.44 | CI run of 893c72a |
| channel_lockweak | >= 2.43, <= 2.45 | GHz |  |  |  | not reached by the CI run of 893c72a before the session ended |
| channel_convert | >= 2.43, <= 2.45 | GHz | 2.442 | 2.44 | 2.44 | CI run of 893c72a |
| channel_convert_mm | >= 2.43, <= 2.45 | GHz | 2.437 to 2.441 (6 samples) |  |  | CI run of 893c72a |
| channel_ripple | >= 2.43, <= 2.45 | GHz | 2.442 | 2.44 | 2.44 | CI run of 893c72a |
| channel_ripple_mm | >= 2.43, <= 2.45 | GHz | 2.44 to 2.442 (6 samples) |  |  | CI run of 893c72a |
| channel_receive | >= 2.43, <= 2.45 | GHz | 2.442 | 2.44 | 2.44 | CI run of 893c72a |
| tune_low_margin | <= 2.375 | GHz | 2.236 | 2.139 | 2.342 | signoff sim tuning at 3f101f7, core extracted |
| tune_high_margin | >= 2.505 | GHz | 2.66 | 2.537 | 2.787 | signoff sim tuning at 3f101f7, core extracted |
| search_time | <= 5 | us | 3.376 | 3.351 | 3.376 | CI run of 893c72a |
| search_band | >= 1 |  | 1 | 1 | 1 | CI run of 893c72a |
| search_lock | >= 1 |  | 1 | 1 | 1 | CI run of 893c72a |
| channel_search | >= 2.43, <= 2.45 | GHz |  |  |  | not reached by the CI run of 893c72a before the session ended |
| ifdet_1m5 | >= 39, <= 41 | /us | 40 | 40 | 40 | schematic block bench, signoff sim (scratch configuration), same circuit |
| ifdet_50m | >= 39, <= 41 | /us | 40 | 40 | 40 | schematic block bench, signoff sim (scratch configuration), same circuit |
| ifdet_quiet | <= 0 | /us | 0 | 0 | 0 | schematic block bench, signoff sim (scratch configuration), same circuit |
| ifdet_residue | <= 0 | /us | 0 | 0 | 0 | schematic block bench, signoff sim (scratch configuration), same circuit |
| ifdet_twotone | <= 18 | per 0.5 us | 0 | 0 | 0 | schematic block bench, signoff sim (scratch configuration), same circuit |
| ifdet_current | <= 300 | uA | 133.9 | 44.52 | 244.5 | schematic block bench, signoff sim (scratch configuration), same circuit |
| bsdrv_edges | <= 0.5 | ns | 0.2263 | 0.3312 | 0.1859 | schematic block bench, signoff sim (scratch configuration), same circuit |
| bsdrv_static | <= 1 | uA | 0.002861 | 0.002851 | 0.3448 | schematic block bench, signoff sim (scratch configuration), same circuit |
| reenable_settle | <= 900 | ns |  |  |  | not reached by the CI run of 893c72a before the session ended |
| reenable_window | >= 350 | ns |  |  |  | not reached by the CI run of 893c72a before the session ended |
| ifamp_feedback | <= 5 | % | 0 | 0 | 0 | CI run of 893c72a |
| off_current | <= 20 | uA |  |  |  | not reached by the CI run of 893c72a before the session ended |
| model_lock_range | >= 5 | MHz | 8.218 |  |  | model, signoff sim model at 4cbe6fc (tt only; the CI run of 893c72a failed this bench, its cell list lacked the detector, fixed in 4cbe6fc) |

`signoff` is the sign-off tool this project needs: it runs the benches at every corner and with
mismatch, judges every figure against the locked limits (signoff/cicsom.limits.toml), and for the
drawn core (signoff/core.toml) runs DRC, LVS and the extraction. Its last line is the verdict, and
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
signoff/pending, which CI prints.

Open (signoff/pending): pushing and ifamp_supply (ss_cold) miss the project's own budgets, as
before; the stretch row fm_sidebands; the model's dense tuning table and its f_free row (R28) and
the model's detector thresholds from the detector's bench; CI's transient (the search adds about
5.5 us a corner, and the detector, the boundary and the logic's bridges raise every whole-macro
microsecond's cost by about two thirds: a 400 ns tt run took 36.5 s without them and 61 s with
them, four runs side by side).

## Use

Two commands do all the set-up on a fresh machine with this project's tools (signoff, ngspice 45 with
its Icarus shim for d_cosim, Magic and the SKY130 kit under $PDK_ROOT, tclsh with tcllib, Icarus
Verilog's iverilog and vvp, Yosys, and the OpenROAD flow scripts under $FLOW_HOME with OpenROAD and
OpenSTA):

    make sim      # the main job: draws and extracts the core (make layout), compiles the logic for
                  # ngspice (make logic-cosim), then the whole macro at typical from the enable
                  # edge, finding its channel, locking and converting (bench receive); prints
                  # cg_db and power_mw
    make check    # the Tcl measures' cases (tests/) and the model's self-checking bench
                  # (make test), the core drawn and extracted, the logic compiled and taken through
                  # the OpenROAD flow (make flow), then `signoff run` on every configuration in
                  # signoff/ and the transient's cost

Outside CI: `make layout` (the core alone, into build/layout/), `make layout-png`
(doc/core_layout.png from it), `make crossings` (each block's shortest bench and the tuning bench
at the crossings of the specification's ranges; writes doc/crossings.md), `make curves` (the
datasheet's transistor curves: conversion gain against carrier power, tuning, the IF spectrum,
start-up; writes doc/data/*.csv), `make lockrange` (the model's lock-range sweep and the transistor
points at -40, -30 and -20 dBm; writes doc/data/lockrange.csv), `make plots` (doc/plots/*.png from
those CSVs with gnuplot, which CI does not need: `apt-get install gnuplot-nox`), `make model-test`
(the model's self-checking bench alone; `make test` runs it too), `make logic-test` (the logic's
bench around the model and its reset test, on the RTL and on the flow's gate netlist; signoff's
bench logic runs it), `make flow` (the logic through the kit's stock OpenROAD flow, sky130hd, into
build/flow/, then OpenSTA at the slow, fast and typical Liberty corners).

The datasheet is doc/datasheet.md: pins, conditions, every row at each corner (its table written by
tools/datasheet.tcl from a whole sign-off run), the model's parameters, the noise estimate and the
main curves.

## Layout of the project

- spice/: the blocks, one subcircuit a file, with the reason for each size beside the device.
- rtl/: the band-select logic, synthesisable SystemVerilog, one module a file (rtl.mk lists them);
  cosim/: its boundary as ngspice's d_cosim sees it (simulation only: an input holds its level while
  the bridge reads it as unknown); flow/: the OpenROAD flow's design configuration, constraints,
  the one script that runs it (run_flow.sh), OpenSTA (sta.tcl) and the command bench flow
  (flow_bench.tcl, with tcltests in tests/test_flow.tcl).
- layout/: core.tcl draws the core in Magic from the kit's generators; merge_fingers.tcl turns
  signoff's extraction into one instance a device (tested in tests/test_merge_fingers.tcl);
  render_png.py draws doc/core_layout.png from the built GDS.
- bench/: plain ngspice decks. The whole-macro benches include bench/cicsom_frame.inc (the macro
  in the specification's sources and loads, bench/frame_ports.inc, which the model's core run
  shares around the macro's analog blocks alone); every injecting bench finds its own channel with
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
  parameters from block runs (bench/model_*.sp) and judges it against the whole macro; the
  model's IF carries the carrier's and the RF's beats through the tank's and the IF chain's
  response, and its detector (low-pass and comparator) gives the logic its edges: tb_bandsel.sv is
  the logic's self-checking bench and reset test around it, logic_bench.tcl the command bench logic.
- curves/: the outside-CI configurations of the datasheet's curves (curves.toml, lockrange.toml);
  doc/data/ their CSVs (each names its generator and commit), doc/plots/ the plots.
- signoff/: cicsom.limits.toml (locked, copied unchanged), cicsom.toml (benches, the project's own
  rows, the drawn core's extraction), core.toml (the drawn core: DRC, LVS, one row), pending (open
  items). crossings/crossings.toml: the crossings configuration, outside CI.
- doc/design_review.rst: every finding of the design reviews with its severity, fix and the run that
  shows it, and every loop and self-biased part with its run; doc/notes/: each design failure met,
  with its cause and fix; doc/crossings.md: the crossings' figures; doc/core_layout.png.
