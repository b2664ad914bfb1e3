cicsom core_push: tuning slope and supply pushing at the steepest tune inside the band (finding R3)
* One run of the whole macro, free-running (no carrier), EN at 20 ns. The deck first finds its
* channel (bench/channel.inc: BAND and VTUNE for 2.44 GHz), then, in that band, steps VTUNE to the
* channel's value -0.15, -0.05, +0.05 and +0.15 V, 150 ns each, the frequency of each step taken
* over its last 40 ns (80 interpolated rising crossings of V(TP)-V(TN)), when a step has settled to
* under 2 % (time constant about 40 ns, doc/notes 13; with 100 ns segments the slope read low). Of the intervals between
* successive points (the channel's own included) whose ends both lie inside 2.40-2.48 GHz, the
* steepest is taken; VTUNE goes to its midpoint and settles for 150 ns, then the supply steps to
* VDD - 50 mV and to VDD + 50 mV, 150 ns each, measured alike. Prints the steepest in-band tuning
* slope, where it lies, and the pushing there in MHz/V (budget: at most 20 MHz/V).
* Step pinned at 8 ps (doc/notes 16; the integrator's shift is common to every segment).
.param vtune=0.8 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(enx)
.tran 8p 3u 0 8p
.control
.include bench/channel.inc
let np = 5
let vts = vector(5)
let fs = vector(5)
let vts[0] = ch_vt - 0.15
let vts[1] = ch_vt - 0.05
let vts[2] = ch_vt
let vts[3] = ch_vt + 0.05
let vts[4] = ch_vt + 0.15
let fs[2] = ffree
let tseg = t_free1
let k = 0
while k < np
  if k <> 2
    let vt = vts[k]
    alter vtun dc = $&vt
    let tseg = tseg + 150n
    delete all
    stop when time > $&tseg
    resume
    let vd = v(xdut.tp) - v(xdut.tn)
    let ta = tseg - 40n
    meas tran tf1 when vd=0 rise=1 from=$&ta
    meas tran tf2 when vd=0 rise=81 from=$&ta
    let fs[k] = 80/(tf2 - tf1)
  end
  let k = k + 1
end
let best = 0
let kbest = -1
let k = 0
while k < np - 1
  let sl = (fs[k+1] - fs[k])/(vts[k+1] - vts[k])
  let inb = 0
  if fs[k] >= 2.40e9
    if fs[k+1] <= 2.48e9
      let inb = 1
    end
  end
  if inb > 0
    if sl > best
      let best = sl
      let kbest = k
    end
  end
  let k = k + 1
end
if kbest < 0
  echo "core_push: no interval inside 2.40-2.48 GHz around the channel"
  let kbest = 1
  let best = (fs[2] - fs[1])/(vts[2] - vts[1])
end
let vtmid = (vts[kbest] + vts[kbest+1])/2
alter vtun dc = $&vtmid
let tseg = tseg + 150n
delete all
stop when time > $&tseg
resume
alter vpush dc = -0.05
let tseg = tseg + 150n
delete all
stop when time > $&tseg
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ta = tseg - 40n
meas tran tf1 when vd=0 rise=1 from=$&ta
meas tran tf2 when vd=0 rise=81 from=$&ta
let flo = 80/(tf2 - tf1)
alter vpush dc = 0.05
let tseg = tseg + 150n
delete all
stop when time > $&tseg
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ta = tseg - 40n
meas tran tf1 when vd=0 rise=1 from=$&ta
meas tran tf2 when vd=0 rise=81 from=$&ta
let fhi = 80/(tf2 - tf1)
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
let slope_mhz_v = best/1e6
let push_mhz_v = (fhi - flo)/0.1/1e6
let push_abs_mhz_v = abs(push_mhz_v)
let fmid = (flo + fhi)/2e9
echo "channel_found = $&ch_ok"
echo "band = $&ch_band"
echo "tune_slope_max_mhz_v = $&slope_mhz_v"
echo "vtune_steepest_v = $&vtmid"
echo "f_steepest_ghz = $&fmid"
echo "push_mhz_v = $&push_mhz_v"
echo "push_abs_mhz_v = $&push_abs_mhz_v"
.endc
.end
