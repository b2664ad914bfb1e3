cicsom curve_startup: the start-up envelope of V(TP)-V(TN) from the enable edge, no initial condition
* As bench/startup.sp: the operating point is taken with EN low (every branch off); EN rises at
* 20 ns with a 0.5 ns edge through 100 ohm. No .ic, uic or kick: the start comes from the macro's
* own asymmetry at the edge (the input buffer's current turns on into TP alone).
* The run stops once the envelope is steady: from 500 ns, every 100 ns, the largest |V(TP)-V(TN)|
* of the last 100 ns and of the 100 ns before it within 1 % of each other and above 0.3 V; at most
* 1.2 us. meas/post_curve_startup.tcl writes the envelope (the largest V(TP)-V(TN) in each 2 ns)
* and the start time by the definitions' rule (cicsom::meas::start).
* Step pinned at 8 ps, as in the other whole-macro benches.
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
wrdata curve_startup.txt vd
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
echo "t_en_s 20.25e-9" > curve_startup.par
echo "t_stop_s $&tst" >> curve_startup.par
echo "t_bin_s 2e-9" >> curve_startup.par
.endc
.end
