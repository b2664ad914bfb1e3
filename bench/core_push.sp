cicsom core_push: tuning slope and supply pushing (design-review finding R3)
* One run of the whole macro, free-running (no carrier), band 0, EN at 20 ns. From 300 ns VTUNE steps
* through 0.4, 0.6, 0.8, 1.0 and 1.2 V (the tune network's active range), 100 ns each; the
* frequency of each step is taken over its last 40 ns (80 interpolated rising crossings of
* V(TP)-V(TN)), once the tune level (about 60 ns) has settled. The steepest interval is found; VTUNE
* goes to its midpoint and settles for 100 ns, then the supply steps to VDD - 50 mV and to
* VDD + 50 mV, 100 ns each, measured alike. Prints the steepest tuning slope, where it lies, and the
* pushing there in MHz/V (budget: at most 20 MHz/V).
* Step pinned at 4 ps (about 100 points a cycle; the integrator's shift is common to every segment).
.param vtune=0 band=0 ten=20n vrip=0 trip=0 tcar=1 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn)
.tran 4p 1.1u 0 4p
.control
let np = 5
let vts = vector(5)*0.2 + 0.4
let fs = vector(5)
let tseg = 300n
stop when time > 300n
run
let k = 0
while k < np
  let vt = vts[k]
  alter vtun dc = $&vt
  let tseg = tseg + 100n
  delete all
  stop when time > $&tseg
  resume
  let vd = v(xdut.tp) - v(xdut.tn)
  let ta = tseg - 40n
  meas tran tf1 when vd=0 rise=1 from=$&ta
  meas tran tf2 when vd=0 rise=81 from=$&ta
  let fs[k] = 80/(tf2 - tf1)
  let k = k + 1
end
let best = 0
let kbest = 0
let k = 0
while k < np - 1
  let sl = (fs[k+1] - fs[k])/(vts[k+1] - vts[k])
  if sl > best
    let best = sl
    let kbest = k
  end
  let k = k + 1
end
let vtmid = (vts[kbest] + vts[kbest+1])/2
alter vtun dc = $&vtmid
let tseg = tseg + 100n
delete all
stop when time > $&tseg
resume
alter vpush dc = -0.05
let tseg = tseg + 100n
delete all
stop when time > $&tseg
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ta = tseg - 40n
meas tran tf1 when vd=0 rise=1 from=$&ta
meas tran tf2 when vd=0 rise=81 from=$&ta
let flo = 80/(tf2 - tf1)
alter vpush dc = 0.05
delete all
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ta = tseg + 60n
meas tran tf1 when vd=0 rise=1 from=$&ta
meas tran tf2 when vd=0 rise=81 from=$&ta
let fhi = 80/(tf2 - tf1)
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
let slope_mhz_v = best/1e6
let push_mhz_v = (fhi - flo)/0.1/1e6
let push_abs_mhz_v = abs(push_mhz_v)
echo "tune_slope_max_mhz_v = $&slope_mhz_v"
echo "vtune_steepest_v = $&vtmid"
echo "push_mhz_v = $&push_mhz_v"
echo "push_abs_mhz_v = $&push_abs_mhz_v"
let f0 = fs[0]/1e9
let f1 = fs[1]/1e9
let f2 = fs[2]/1e9
let f3 = fs[3]/1e9
let f4 = fs[4]/1e9
echo "f_vt040_ghz = $&f0"
echo "f_vt060_ghz = $&f1"
echo "f_vt080_ghz = $&f2"
echo "f_vt100_ghz = $&f3"
echo "f_vt120_ghz = $&f4"
.endc
.end
