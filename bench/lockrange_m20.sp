cicsom lockrange_m20: a -20 dBm carrier 12.0 MHz above, then below, the free-running frequency (lock-range point, outside CI)
* One of the three transistor points of the lock range against carrier power (curves/lockrange.toml,
* make lockrange). The run itself is bench/inject.inc, as the lock bench's; the offset is about half of
* the lock range that the design review's hand estimate gives at this level, so that the locked
* phase reads the range well: tools/lockrange.tcl takes f_L from the two sides' phases by Adler's
* law (meas/cicsom_model.tcl, lock_range).
.control
let pdbm = -20
let dfhz = 12e6
.endc
.include bench/inject.inc
.end
