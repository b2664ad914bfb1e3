# 79: ngspice writes repeated time points once the logic is in the deck

**Seen.** The first tuning run with the logic in the macro (d_cosim, bridges) failed in its post:
"tuning_b0_t0.txt line 10337: time 4.125e-8 does not increase (previous 4.125e-8)". The record held
five rows at 41.25 ns (a CLK edge), their values equal to the ninth digit; eight such runs in the
longest record.

**Cause.** At a breakpoint where an event-driven (XSPICE) node changes, ngspice iterates between
the analog solution and the events at one instant and keeps each iteration's time point; wrdata
writes them all. The Tcl wave reader refused any time that did not strictly increase, which was
right for the records of the analog-only macro.

**Fix.** meas/cicsom_meas.tcl's read_wave keeps the last row of each run of equal times and still
refuses a time that goes back (tests read-7, read-7b, read-7c). Every post that reads a whole-macro
record uses it.
