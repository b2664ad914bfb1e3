cicsom offcurrent: the whole macro's supply current with EN low and VTUNE at 1.8 V (finding R14)
* The frame's EN source stays low for the whole run (ten = 1 s), VTUNE sits at 1.8 V (the tune
* branch's largest current when enabled) and the bench's 50 uA flows into IBIAS, where EN low sinks it
* to VSS inside the tail block. Nothing oscillates, so the step is coarse (at most 2 ns).
* No .op figure: a failed operating point becomes a transient one without a word, so the current is
* the mean of -i(VSUP) over the last 1 us of a 2 us transient that starts from the EN-low state.
* off_ua counts only what VDD delivers. The bench's 50 uA into IBIAS comes from its own current
* source, not from VDD, and is not counted; ibias_off_v is the pin's level while it is sunk (the
* bench source's power is 50 uA times it).
.param vtune=1.8 band=0 auto=0 ten=1 vrip=0 trip=0 tcar=1 fif=40meg
.include bench/cicsom_frame.inc
.save i(vsup) v(vdd) v(ibias) v(en) v(xdut.vbn) v(xdut.vtg) v(xdut.vti)
.tran 2n 2u 0 2n
.control
run
let idd = -i(vsup)
meas tran off_a avg idd from=1u to=2u
meas tran off_first_a avg idd from=0.5u to=1u
meas tran ibias_off_v avg v(ibias) from=1u to=2u
meas tran en_max_v max v(en) from=0 to=2u
let off_ua = off_a*1e6
* drift between the two halves of the settled record: a settled transient shows none
let off_drift_ua = (off_a - off_first_a)*1e6
let vdd_v = v(vdd)[length(time)-1]
print off_ua off_drift_ua ibias_off_v en_max_v vdd_v
.endc
.end
