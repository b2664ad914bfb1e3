cicsom convert: conversion gain with the carrier at -30, -25 and -20 dBm, RF at -40 dBm
* One run of the whole macro (design-review finding R9): EN at 20 ns, free-running while the deck
* finds its channel (bench/channel.inc: BAND and VTUNE for 2.44 GHz +- 3 MHz) and measures the
* free-running frequency over a settled window; at the window's end (tcar) the carrier comes at
* f_free + 2 MHz and -30 dBm with the RF at carrier + 40 MHz and -40 dBm; the carrier steps to -25 and
* to -20 dBm. Windows of 400 ns (16 IF periods): the first ends 1.15 us after the carrier (lock
* included); the carrier steps at its end (s2) and the second window is [s2 + 100 ns, s2 + 500 ns];
* it steps again at that window's end (s3), and the third is [s3 + 100 ns, s3 + 500 ns].
* meas/post_convert.tcl prints a gain only where the core is locked over the 1 us that ends with the
* window (findings R5, R17); a level step moves the locked phase by a few degrees and settles in a
* few tens of ns, and the judge, told the step times, fits one phase slope across the steps.
* Step pinned throughout.
.param vtune=0.8 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(ifout) v(enx)
.tran 8p 5u 0 8p
.control
set wr_singlescale
set wr_vecnames
let vrf = sqrt(100*1e-3*10^(-40/10))
let vc1 = sqrt(100*1e-3*10^(-30/10))
let vc2 = sqrt(100*1e-3*10^(-25/10))
let vc3 = sqrt(100*1e-3*10^(-20/10))
.include bench/channel.inc
let tcar = t_free1
* rounded to 10 kHz so that the value echoed (six digits) is exact
let fcar = floor((ffree + 2e6)/1e4 + 0.5)*1e4
alter vtc dc = $&tcar
alter vfc dc = $&fcar
alter vac dc = $&vc1
alter var dc = $&vrf
let ts2 = tcar + 1.15u
let ts3 = ts2 + 500n
let tend = ts3 + 500n
delete all
stop when time > $&ts2
resume
alter vac dc = $&vc2
delete all
stop when time > $&ts3
resume
alter vac dc = $&vc3
delete all
stop when time > $&tend
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ifout = v(ifout)
wrdata convert.txt vd ifout
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
let w1 = ts2 - 400n
let w2 = ts3 - 400n
let w3 = tend - 400n
echo "f_car_hz $&fcar" > convert.par
echo "f_free_hz $&ffree" >> convert.par
echo "t_car_s $&tcar" >> convert.par
echo "t_free0_s $&t_free0" >> convert.par
echo "t_free1_s $&t_free1" >> convert.par
echo "band $&ch_band" >> convert.par
echo "vtune_v $&ch_vt" >> convert.par
echo "channel_found $&ch_ok" >> convert.par
echo "f_if_hz 40e6" >> convert.par
echo "v_av_v $&vrf" >> convert.par
echo "n_if_periods 16" >> convert.par
echo "s2_t_s $&ts2" >> convert.par
echo "s3_t_s $&ts3" >> convert.par
echo "w1_t0_s $&w1" >> convert.par
echo "w2_t0_s $&w2" >> convert.par
echo "w3_t0_s $&w3" >> convert.par
echo "p1_dbm -30" >> convert.par
echo "p2_dbm -25" >> convert.par
echo "p3_dbm -20" >> convert.par
echo "channel_found = $&ch_ok"
.endc
.end
