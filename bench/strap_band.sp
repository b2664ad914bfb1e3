cicsom strap_band: BAND strapped high from time zero with AUTO low; the band bit follows BAND
* The logic's boundary, its bridges and the logic (bench/strap_frame.inc). BAND comes from a DC
* source at {vdd} through 100 ohm, so it is high in the operating point and from time zero, as a pin
* strapped to the supply is; AUTO is strapped low; the detector's output is held low (no IF). With
* AUTO low the band bit is BAND at once, before and after EN.
* One transient of 300 ns. Prints bsel_min_frac, BSEL's lowest level over [10, 300] ns over VDD
* (at least 0.9: the band bit stayed high), and lock_max_frac, LOCK's highest level there over VDD.
.include bench/strap_frame.inc
VBD bdx 0 DC {vdd}
RBD bdx band 100
VAU aux 0 DC 0
RAU aux auto 100
VDET det 0 DC 0
.save v(bsel) v(lock) v(vdd)

.control
tran 0.1n 300n 0 0.5n
let vddv = v(vdd)[0]
meas tran bsel_min min v(bsel) from=10n to=300n
meas tran lock_max max v(lock) from=10n to=300n
let bsel_min_frac = bsel_min/vddv
let lock_max_frac = lock_max/vddv
print bsel_min_frac lock_max_frac
.endc
.end
