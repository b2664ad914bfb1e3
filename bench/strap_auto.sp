cicsom strap_auto: AUTO strapped high from time zero; the search runs from EN and sets LOCK
* The logic's boundary, its bridges and the logic (bench/strap_frame.inc). AUTO comes from a DC
* source at {vdd} through 100 ohm, so it is high in the operating point and from time zero; BAND is
* strapped low (the search's first band is band 0). The detector's output stands for a core whose
* channel is on band 1: a 40 MHz square wave (0.5 ns edges) that a switch passes only while BSEL is
* high, and 0 V while it is low. The search judges its first window on band 0 (no edges), toggles
* to band 1, and sets LOCK at its second good window there, 54 CLK after EN (3.4 us; the logic's
* timing in rtl/cicsom_bandsel.sv).
* One transient of 4.2 us, at most 0.5 ns a step. Prints search_ok (1 when BSEL stayed low over
* [0.03, 1.5] us, before the first judged window, and BSEL and LOCK are both above 0.9 of VDD over
* [4.0, 4.2] us; else 0), lock_us (EN's edge to LOCK's first crossing of VDD/2, or -1 where LOCK
* never crosses), and the three levels over VDD that search_ok reads.
.include bench/strap_frame.inc
VAU aux 0 DC {vdd}
RAU aux auto 100
VBD bdx 0 DC 0
RBD bdx band 100
* the detector's output: 40 MHz while the band bit is 1, 0 V while it is 0
VDX detx 0 PULSE(0 {vdd} 0 0.5n 0.5n 12n 25n)
SDET detx det bsel 0 swdet
RDET det 0 100k
.model swdet sw vt={vdd/2} vh=0.1 ron=10 roff=1g
.save v(bsel) v(lock) v(vdd) v(en)

.control
tran 0.1n 4.2u 0 0.5n
let vddv = v(vdd)[0]
meas tran bsel_early max v(bsel) from=30n to=1.5u
meas tran bsel_end min v(bsel) from=4.0u to=4.2u
meas tran lock_end min v(lock) from=4.0u to=4.2u
let bsel_early_frac = bsel_early/vddv
let bsel_end_frac = bsel_end/vddv
let lock_end_frac = lock_end/vddv
let search_ok = (bsel_early_frac lt 0.1) and (bsel_end_frac gt 0.9) and (lock_end_frac gt 0.9)
* EN's edge and LOCK's first crossing of VDD/2, as the earliest time at which each is above it
meas tran t_en when v(en)=vddv/2 rise=1
let lk_t = time*(v(lock) gt vddv/2) + 1*(v(lock) le vddv/2)
let t_lock = vecmin(lk_t)
let lock_us = -1
if t_lock lt 1
  let lock_us = (t_lock - t_en)*1e6
end
print search_ok lock_us bsel_early_frac bsel_end_frac lock_end_frac
.endc
.end
