cicsom lockweak: a -40 dBm carrier 0.5 MHz above, then 0.5 MHz below, the free-running frequency (stretch row)
* The runs themselves are in bench/inject.inc; this deck sets the carrier's level and offset.
.control
let pdbm = -40
let dfhz = 0.5e6
.endc
.include bench/inject.inc
.end
