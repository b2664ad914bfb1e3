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

RESULTS_TABLE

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
