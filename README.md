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

Runs behind the table (2026-12-23, this machine, 8 cores): the **CI run of commit 61b68b3**, `.ci/run`
in a clean clone with an empty HOME and a read-only copy of the shared folder beside it. The tests
passed (411 tcltest cases, none listed as a miss; the model's bench 111 checks), the flow ran,
and `signoff run` ended SIGNOFF OPEN on signoff/cicsom.toml (the only failures are pushing and
ifamp_supply, both on signoff/pending; all four faults caught) and SIGNOFF PASS on
signoff/core.toml; make check took 5225 s (4096 s of it the first configuration's rows, 629 s its
faults), with 111.29 us of whole-macro transient in 31350 s of ngspice (281.7 s per us, one thread a
run). The table below is written from that run by tools/datasheet.tcl (the datasheet's table is
the same run's); the band, VTUNE and carrier side behind its whole-macro figures are in the
datasheet's "Sign-off figures".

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

<!-- BEGIN rows generated by tools/datasheet.tcl -->
*Generated by tools/datasheet.tcl from the sign-off run of commit 61b68b3 (.ci/run in a clean clone, 2026-12-23, 8 cores); do not edit.*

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
| core_amp | differential oscillation amplitude of the extracted core with the coil, BAND 0, VTUNE 0.8 V | ≥ 0.4 | 0.6612 | 0.5632 | 0.7655 | V | extracted (core alone) |
<!-- END rows -->

`signoff` is the sign-off tool this project needs: it runs the benches at every corner and with
mismatch, judges every figure against the locked limits (signoff/cicsom.limits.toml), and for the
drawn core (signoff/core.toml) runs DRC, LVS and the extraction. Its last line is the verdict, and
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
signoff/pending, which CI prints.

Open (signoff/pending): pushing and ifamp_supply (ss_cold) miss the project's own budgets, as
before; the stretch row fm_sidebands; the model's dense tuning table and its f_free row (R28) and
the model's detector thresholds from the detector's bench; CI's time (97 min for make check on 8
cores in the CI run of 985a9ec, against the plan's 30; the search bench adds about 5 us a corner,
and the detector's transistors, which all conduct, make every whole-macro microsecond cost about
1.7 times as much; doc/notes 95). On 2 cores CI would not end within 120 minutes.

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
  bench/channel.inc; inbuf, lomon, ifamp, reenable and noise are block benches; ifdet and
  bsdrv the band-select search's transistor blocks; strap_band and strap_auto the logic's
  boundary (bench/strap_frame.inc) with BAND or AUTO strapped high from time zero; core_osc is
  the drawn core's; model_*.sp are the model bench's block and macro runs; curve_*.sp and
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
