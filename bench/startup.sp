cicsom startup: enable edge to steady oscillation, no initial condition
* The operating point is taken with EN low (every branch off); EN rises at 20 ns with a 0.5 ns edge
* through 100 ohm. No .ic, uic or kick: the start comes from the macro's own asymmetry at the edge
* (the input buffer's current turns on into TP alone). meas/post_startup.tcl finds the first cycle
* from which every peak of V(TP)-V(TN) stays above 0.3 V and 80 % of the final amplitude.
* Step pinned at 4 ps (about 100 points a cycle; the integrator's shift is common to every segment).
.param vtune=0.6 band=0 ten=20n vrip=0 trip=0 tcar=1 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn)
.tran 4p 1.2u 0 4p
.control
set wr_singlescale
set wr_vecnames
run
let vd = v(xdut.tp) - v(xdut.tn)
wrdata startup.txt vd
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
echo "t_en_s 20.25e-9" > startup.par
.endc
.end
