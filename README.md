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

@RESULTS@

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
