* Injection run shared by the lock and lockweak benches (they set pdbm and dfhz first).
* One run of the whole macro from EN (20 ns): free-running, it finds its channel (bench/channel.inc:
* BAND and VTUNE for 2.44 GHz +- 3 MHz, then the free-running frequency over a settled 64 ns
* window) and switches the carrier on at the window's end (t_car) at f_free + dfhz. Once lock is
* confirmed over 1 us (at most 3 us after the carrier; design-review finding R6) the carrier goes
* off; the core runs free again for 130 ns, its frequency is measured over the next 64 ns, and at
* that window's end (t_car_m) the carrier comes back at that frequency - dfhz, with its phase origin
* at its new start, until lock is confirmed again. meas/post_lock.tcl measures lock time and phase
* of each side from the waveforms written here (inj_p.txt to the end of the + side, inj_m.txt the
* whole run) and inj.par.
* The step is pinned from start to end (finding R7): the same step before and after each carrier, so
* the integrator's frequency shift is common to the free runs and the locked runs and cancels in
* the offsets.
.param vtune=0.8 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(enx)
.tran 8p 8u 0 8p
.control
set wr_singlescale
set wr_vecnames
let vav = sqrt(100*1e-3*10^(pdbm/10))
.include bench/channel.inc
let side = 0
let tcar = t_free1
let tcar_p = t_free1
let fcar_p = 0
let tfm0 = 0
let tfm1 = 0
let ffree_m = 0
while side < 2
  * The carrier's frequency is rounded to 10 kHz so that the value echoed (six digits) is exact.
  if side = 0
    let fcar = floor((ffree + dfhz)/1e4 + 0.5)*1e4
    let fcar_p = fcar
  else
    let fcar = floor((ffree_m - dfhz)/1e4 + 0.5)*1e4
  end
  let tmaxl = tcar + 3u
  alter vtc dc = $&tcar
  alter vfc dc = $&fcar
  alter vac dc = $&vav
  * Stop rule: every 100 ns from 1.2 us after the carrier, compare the carrier-referred phase of ten
  * 100 ns windows spanning the last 1 us with the last window's (I/Q averages); stop when all lie
  * within 2.5 degrees of it (so the span is under 5 degrees), or 3 us after the carrier.
  let tnext = tcar + 1.2u
  let done = 0
  while done = 0
    delete all
    stop when time > $&tnext
    resume
    let vd = v(xdut.tp) - v(xdut.tn)
    let wc = vd*cos(2*pi*fcar*(time - tcar))
    let ws = vd*sin(2*pi*fcar*(time - tcar))
    let tw1 = tnext - 100n
    meas tran il avg wc from=$&tw1 to=$&tnext
    meas tran ql avg ws from=$&tw1 to=$&tnext
    let worst = 1
    let k = 1
    while k < 10
      let ta = tnext - (k + 1)*100n
      let tb = tnext - k*100n
      meas tran ik avg wc from=$&ta to=$&tb
      meas tran qk avg ws from=$&ta to=$&tb
      let cosd = (ik*il + qk*ql)/sqrt((ik^2 + qk^2)*(il^2 + ql^2))
      if cosd < worst
        let worst = cosd
      end
      let k = k + 1
    end
    if worst > cos(2.5*pi/180)
      let done = 1
    end
    if tnext >= tmaxl
      let done = 1
    end
    let tnext = tnext + 100n
  end
  if side = 0
    wrdata inj_p.txt vd
    * the carrier off, the core free again: 130 ns to settle, 64 ns to measure (as bench/channel.inc)
    let toff = tnext - 100n
    alter vac dc = 0
    let tfm0 = toff + 130n
    let tfm1 = tfm0 + 64n
    delete all
    stop when time > $&tfm1
    resume
    let vd = v(xdut.tp) - v(xdut.tn)
    meas tran tm1 when vd=0 rise=1 from=$&tfm0
    meas tran tm2 when vd=0 rise=141 from=$&tfm0
    let ffree_m = 140/(tm2 - tm1)
    let tcar = tfm1
  else
    wrdata inj_m.txt vd
  end
  let side = side + 1
end
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
echo "t_car_s $&tcar_p" > inj.par
echo "t_free0_s $&t_free0" >> inj.par
echo "t_free1_s $&t_free1" >> inj.par
echo "t_car_m_s $&tcar" >> inj.par
echo "t_free0_m_s $&tfm0" >> inj.par
echo "t_free1_m_s $&tfm1" >> inj.par
echo "v_av_v $&vav" >> inj.par
echo "band $&ch_band" >> inj.par
echo "vtune_v $&ch_vt" >> inj.par
echo "channel_found $&ch_ok" >> inj.par
echo "f_car_p_hz $&fcar_p" >> inj.par
echo "f_car_m_hz $&fcar" >> inj.par
echo "f_free_hz $&ffree" >> inj.par
echo "channel_found = $&ch_ok"
* The hand Adler estimate beside which the measured phase is read (design-review finding R8):
* f_L = f0/(2Q) * I_d/I_osc with I_d = gm*V_c/2 (gm 25 mS, the input buffer's design value),
* I_osc = (2/pi)*3 mA (the core's tail), Q = 10; phase = asin(dfhz / f_L), printed only inside the
* estimated lock range (beyond it there is no locked phase to estimate: finding R20).
let fl_est = ffree/20*(25m*vav/2)/((2/pi)*3m)
let fl_mhz = fl_est/1e6
echo "adler_fl_mhz = $&fl_mhz"
let xs = dfhz/fl_est
if xs < 1
  let adler_deg = atan(xs/sqrt(1 - xs^2))*180/pi
  echo "adler_phase_deg = $&adler_deg"
end
.endc
