* model_settle.inc: the settle-then-measure step of the Adler model's block and macro runs
* (bench/model_core.sp, bench/model_macro.sp), control lines included inside a deck's .control loop
* right after it has switched a carrier on (or moved it) at time tcar with frequency fcar. It runs on
* from tcar + ms_tmin in 100 ns steps until the core's phase against the carrier over the last
* 100 ns agrees with the 100 ns before within 0.5 degrees (I/Q averages of V(TP)-V(TN) against the
* carrier, so no angle is needed here), or tcar + ms_tmax is reached. It then prints, for
* models/model_bench.tcl, one line
*   iq TAG DF FCAR T0 T1 SETTLED I Q AMP_FREE IC QC
* with I, Q the averages of vd*cos and vd*sin of the carrier's phase over the last 200 ns [T0, T1]
* (vd ~ A cos(phi_c + theta) gives I = A/2 cos(theta), Q = -A/2 sin(theta)), and IC, QC the same of
* v(xdut.cs) at the IF (fif above the carrier, so at fif) over the same 200 ns, eight IF periods.
* Needs: fcar, tcar, ffree, ms_tmin, ms_tmax, ms_tag (a number), ms_fif (the IF, Hz),
* ffree_amp (the free-running peak of vd, printed only).
let ms_tn = tcar + ms_tmin
let ms_tl = tcar + ms_tmax
let ms_done = 0
let ms_ok = 0
while ms_done = 0
  delete all
  stop when time > $&ms_tn
  resume
  let vd = v(xdut.tp) - v(xdut.tn)
  let wc = vd*cos(2*pi*fcar*(time - tcar))
  let ws = vd*sin(2*pi*fcar*(time - tcar))
  let ms_ta = ms_tn - 200n
  let ms_tb = ms_tn - 100n
  meas tran ms_i1 avg wc from=$&ms_ta to=$&ms_tb
  meas tran ms_q1 avg ws from=$&ms_ta to=$&ms_tb
  meas tran ms_i2 avg wc from=$&ms_tb to=$&ms_tn
  meas tran ms_q2 avg ws from=$&ms_tb to=$&ms_tn
  let ms_c = (ms_i1*ms_i2 + ms_q1*ms_q2)/sqrt((ms_i1^2 + ms_q1^2)*(ms_i2^2 + ms_q2^2))
  if ms_c > cos(0.5*pi/180)
    let ms_ok = 1
    let ms_done = 1
  end
  if ms_tn >= ms_tl
    let ms_done = 1
  end
  if ms_done = 0
    let ms_tn = ms_tn + 100n
  end
end
meas tran ms_i avg wc from=$&ms_ta to=$&ms_tn
meas tran ms_q avg ws from=$&ms_ta to=$&ms_tn
let cc = v(xdut.cs)*cos(2*pi*ms_fif*(time - tcar))
let cq = v(xdut.cs)*sin(2*pi*ms_fif*(time - tcar))
meas tran ms_ic avg cc from=$&ms_ta to=$&ms_tn
meas tran ms_qc avg cq from=$&ms_ta to=$&ms_tn
* DF is the carrier's actual offset from the measured f_free (fcar is rounded to 10 kHz)
let ms_df = fcar - ffree
echo "iq $&ms_tag $&ms_df $&fcar $&ms_ta $&ms_tn $&ms_ok $&ms_i $&ms_q $&ffree_amp $&ms_ic $&ms_qc"
