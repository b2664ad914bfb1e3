cicsom startup: enable edge to steady oscillation, no initial condition
* The operating point is taken with EN low (every branch off); EN rises at 20 ns with a 0.5 ns edge
* through 100 ohm. No .ic, uic or kick: the start comes from the macro's own asymmetry at the edge
* (the input buffer's current turns on into TP alone). meas/post_startup.tcl finds the first cycle
* from which every peak of V(TP)-V(TN) stays above 0.3 V and 80 % of the final amplitude, the final
* amplitude being steady in a record that reached the stop time the deck writes (design-review
* finding R19).
* The run stops once the envelope is steady: from 500 ns, every 100 ns, the largest |V(TP)-V(TN)| of
* the last 100 ns and of the 100 ns before it within 1 % of each other and above 0.3 V; at most
* 1.2 us. (The deck's rule only saves time; the post judges steadiness by its own definition.)
* Step pinned at 8 ps (about 50 points a cycle, doc/notes 16; the integrator's shift is common to
* every segment).
.param vtune=0.6 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn)
.tran 8p 1.2u 0 8p
.control
set wr_singlescale
set wr_vecnames
let tst = 500n
let done = 0
stop when time > 500n
run
while done = 0
  let vd = v(xdut.tp) - v(xdut.tn)
  let avd = abs(vd)
  let ta = tst - 200n
  let tb = tst - 100n
  meas tran ma max avd from=$&ta to=$&tb
  meas tran mb max avd from=$&tb to=$&tst
  if abs(mb - ma) < 0.01*mb
    if mb > 0.3
      let done = 1
    end
  end
  if tst > 1.19u
    let done = 1
  end
  if done = 0
    let tst = tst + 100n
    delete all
    stop when time > $&tst
    resume
  end
end
let vd = v(xdut.tp) - v(xdut.tn)
wrdata startup.txt vd
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
echo "t_en_s 20.25e-9" > startup.par
echo "t_stop_s $&tst" >> startup.par
.endc
.end
