* Bench frame: the whole cicsom macro with the specification's sources and loads (those in
* bench/frame_ports.inc).
* Each bench defines, before including this file: vtune, band (0/1), ten (EN's rising edge),
* auto (0/1: AUTO's level; 0, BAND drives the band bit, unless the bench searches),
* vrip and trip (supply ripple amplitude and start; vrip = 0 for none), tcar (the phase origin of
* carrier and RF, the value of VTC until a deck alters it) and fif (RF offset above the carrier).
* The carrier's frequency and available peak voltage and the RF's are the values of the DC control
* sources VFC, VAC and VAR, and their phase origin the value of VTC, which a deck sets with alter
* once it has found its channel and measured the free-running frequency (so carrier and RF start
* with a continuous phase when they are switched on or stepped); both are zero until then.
.include spice/cicsom.spice
.include bench/frame_ports.inc
XDUT vdd 0 rfin ibias vtune en band auto clk ifout lomon lock cicsom
