cicsom tuning: free-running frequency at BAND 0/1 and VTUNE 0/1.8 V
* One transient of the whole macro, no carrier (the logic's Icarus simulation in d_cosim cannot be
* started a second time in one ngspice session: doc/notes 78), in four segments. EN rises at 20 ns
* with BAND 0 and VTUNE 0; BAND goes to 1 at 350 ns, VTUNE to 1.8 V at 650 ns, BAND back to 0 at
* 1250 ns, the run ends at 1550 ns. meas/post_tuning.tcl measures each segment's frequency from
* interpolated crossings of V(TP)-V(TN) over its last 50 ns (about 120 cycles): [300, 350] ns from
* EN (the gate level's time constant is about 70 ns: from 300 ns on the frequency lies within
* 0.2 MHz of its final value at tt, doc/notes 15), 250 ns after each band switch, and 550 ns after
* the VTUNE step (the tune level's and the gate level's settling, about 8 time constants; doc/notes
* 78 has the check against the four separate runs this replaces). Each record tuning_bB_tT.txt is
* the run up to the end of its segment, and tuning.par gives the start of its window.
* Step pinned at 8 ps, written to tuning.par: the post takes the trapezoidal integrator's shift,
* (w*h)^2/12 = 3.1 MHz at 2.44 GHz, out of each frequency (doc/notes 16). At 4 ps, the step this
* bench had before the logic was in the macro, ngspice stopped at the first CLK edge after EN
* ("timestep too small", every corner; doc/notes 78); the other whole-macro benches run at 8 ps.
.param vtune=0 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=1 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(enx)
.tran 8p 1550n 0 8p
.control
set wr_singlescale
set wr_vecnames
echo "t_settle_s 300e-9" > tuning.par
echo "t_step_s 8e-12" >> tuning.par
echo "t_settle_b0_t0_s 300e-9" >> tuning.par
echo "t_settle_b1_t0_s 600e-9" >> tuning.par
echo "t_settle_b1_t1_s 1200e-9" >> tuning.par
echo "t_settle_b0_t1_s 1500e-9" >> tuning.par
stop when time > 350n
run
let vd = v(xdut.tp) - v(xdut.tn)
wrdata tuning_b0_t0.txt vd
* BAND's high level: EN's source, high since 20 ns, is at the supply value
let vb1 = v(enx)[length(time)-1]
alter @vbd[pulse] = [ 0 $&vb1 350n 0.5n 0.5n 1 2 ]
delete all
stop when time > 650n
resume
let vd = v(xdut.tp) - v(xdut.tn)
wrdata tuning_b1_t0.txt vd
alter vtun dc = 1.8
delete all
stop when time > 1250n
resume
let vd = v(xdut.tp) - v(xdut.tn)
wrdata tuning_b1_t1.txt vd
alter @vbd[pulse] = [ $&vb1 0 1250n 0.5n 0.5n 1 2 ]
delete all
resume
let vd = v(xdut.tp) - v(xdut.tn)
wrdata tuning_b0_t1.txt vd
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
.endc
.end
