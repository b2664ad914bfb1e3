cicsom curve_cg: conversion gain against carrier power, -40 to -5 dBm in 5 dB steps, RF at -40 dBm
* One run of the whole macro, as bench/convert.sp but over eight carrier levels: EN at 20 ns,
* free-running while the deck finds its channel (bench/channel.inc: BAND and VTUNE for 2.44 GHz
* +- 3 MHz) and measures the free-running frequency over a settled window; at the window's end
* (tcar) the carrier comes at f_free + 2 MHz and -40 dBm, with the RF at carrier + 40 MHz and
* -40 dBm. The carrier then steps by 5 dB up to -5 dBm. Windows of 400 ns (16 IF periods): the
* first ends 1.15 us after the carrier (lock included), and the carrier steps at its end; each
* later window is [step + 100 ns, step + 500 ns], and the next step comes at its end.
* meas/post_curve_cg.tcl prints a gain only where the core is locked over the 1 us that ends with
* the window (cicsom::meas::locked_over told the step times, as meas/post_convert.tcl does), so
* a level whose 1 us reaches back into an unlocked level reads unlocked too.
* Writes curve_cg.txt (vd, ifout), curve_cg.par and curve_cg.lvl (one line a level: index,
* carrier dBm, the level's start, its window's start).
* Step pinned at 8 ps throughout, as in the other whole-macro benches.
.param vtune=0.8 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(ifout) v(enx)
.tran 8p 6.5u 0 8p
.control
set wr_singlescale
set wr_vecnames
let vrf = sqrt(100*1e-3*10^(-40/10))
let p0 = -40
let nlvl = 8
.include bench/channel.inc
let tcar = t_free1
* rounded to 10 kHz so that the value echoed (six digits) is exact
let fcar = floor((ffree + 2e6)/1e4 + 0.5)*1e4
let vc = sqrt(100*1e-3*10^(p0/10))
alter vtc dc = $&tcar
alter vfc dc = $&fcar
alter vac dc = $&vc
alter var dc = $&vrf
let ts = tcar + 1.15u
let w0 = ts - 400n
echo "0 $&p0 $&tcar $&w0" > curve_cg.lvl
let k = 1
while k < nlvl
  delete all
  stop when time > $&ts
  resume
  let pk = p0 + 5*k
  let vc = sqrt(100*1e-3*10^(pk/10))
  alter vac dc = $&vc
  let w0 = ts + 100n
  echo "$&k $&pk $&ts $&w0" >> curve_cg.lvl
  let ts = ts + 500n
  let k = k + 1
end
delete all
stop when time > $&ts
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ifout = v(ifout)
wrdata curve_cg.txt vd ifout
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
echo "f_car_hz $&fcar" > curve_cg.par
echo "f_free_hz $&ffree" >> curve_cg.par
echo "t_car_s $&tcar" >> curve_cg.par
echo "t_free0_s $&t_free0" >> curve_cg.par
echo "t_free1_s $&t_free1" >> curve_cg.par
echo "t_end_s $&ts" >> curve_cg.par
echo "band $&ch_band" >> curve_cg.par
echo "vtune_v $&ch_vt" >> curve_cg.par
echo "channel_found $&ch_ok" >> curve_cg.par
echo "f_if_hz 40e6" >> curve_cg.par
echo "v_av_v $&vrf" >> curve_cg.par
echo "n_if_periods 16" >> curve_cg.par
echo "channel_found = $&ch_ok"
.endc
.end
