cicsom curve_tune: free-running frequency against VTUNE, 0 to 1.8 V in 0.15 V steps, BAND 0 and BAND 1
* Two runs of the whole macro, one a band, free-running (no carrier), EN at 20 ns, BAND held from
* the start. Each run holds VTUNE at 0 for a first segment of 260 ns (the start-up transient settled
* to under 1 MHz, doc/notes 13), then steps it by 0.15 V every 150 ns up to 1.8 V: 13 segments,
* 2.06 us. A VTUNE step settles with a time constant of about 35 ns (doc/notes 13), so the last
* 40 ns of each segment (about 100 cycles) hold under 2 % of the step, as in bench/core_push.sp.
* meas/post_curve_tune.tcl measures each segment's frequency over those 40 ns from the records
* written here and takes the trapezoidal integrator's shift out of it with the step in
* curve_tune.par (3.1 MHz at 8 ps and 2.44 GHz, doc/notes 16), as meas/post_tuning.tcl does.
* Step pinned at 8 ps, as in the other whole-macro benches.
.param vtune=0 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn)
.tran 8p 2.06u 0 8p
.control
set wr_singlescale
set wr_vecnames
echo "t_step_s 8e-12" > curve_tune.par
echo "t_first_s 260e-9" >> curve_tune.par
echo "t_seg_s 150e-9" >> curve_tune.par
echo "t_meas_s 40e-9" >> curve_tune.par
echo "vt_step_v 0.15" >> curve_tune.par
echo "n_seg 13" >> curve_tune.par
let b = 0
while b < 2
  alterparam band = $&b
  alterparam vtune = 0
  reset
  let vt = 0
  let tseg = 260n
  delete all
  stop when time > $&tseg
  tran 8p 2.06u 0 8p
  let k = 1
  while k < 13
    let vt = 0.15*k
    alter vtun dc = $&vt
    let tseg = tseg + 150n
    delete all
    if k < 12
      stop when time > $&tseg
    end
    resume
    let k = k + 1
  end
  let vd = v(xdut.tp) - v(xdut.tn)
  if b = 0
    wrdata curve_tune_b0.txt vd
  else
    wrdata curve_tune_b1.txt vd
  end
  let simus = time[length(time)-1]*1e6
  echo "sim_us $&simus"
  let b = b + 1
end
.endc
.end
