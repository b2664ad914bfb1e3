cicsom convert: conversion gain with the carrier at -30, -25 and -20 dBm, RF at -40 dBm
* One run of the whole macro (design-review finding R9): EN at 20 ns, free-running until tcar, where
* the deck has measured the free-running frequency over [500 ns, tcar = 700 ns]; then the carrier at
* f_free + 2 MHz and -30 dBm with the RF at carrier + 40 MHz and -40 dBm; the carrier steps to -25
* and to -20 dBm. Each level settles, then is measured over 400 ns (16 IF periods) by
* meas/post_convert.tcl, which prints a gain only where the core stayed locked over the window
* (finding R5). Step pinned at 4 ps throughout.
.param vtune=0.6 band=0 ten=20n vrip=0 trip=0 tcar=700n fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(ifout)
.tran 4p 2.6u 0 4p
.control
set wr_singlescale
set wr_vecnames
let tcar = 700n
let vrf = sqrt(100*1e-3*10^(-40/10))
let vc1 = sqrt(100*1e-3*10^(-30/10))
let vc2 = sqrt(100*1e-3*10^(-25/10))
let vc3 = sqrt(100*1e-3*10^(-20/10))
stop when time > 700n
run
let vd = v(xdut.tp) - v(xdut.tn)
meas tran tf1 when vd=0 rise=1 from=500n
meas tran tf2 when vd=0 rise=401 from=500n
let ffree = 400/(tf2 - tf1)
* rounded to 10 kHz so that the value echoed (six digits) is exact
let fcar = floor((ffree + 2e6)/1e4 + 0.5)*1e4
alter vfc dc = $&fcar
alter vac dc = $&vc1
alter var dc = $&vrf
delete all
stop when time > 1400n
resume
alter vac dc = $&vc2
delete all
stop when time > 2000n
resume
alter vac dc = $&vc3
delete all
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ifout = v(ifout)
wrdata convert.txt vd ifout
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
echo "f_car_hz $&fcar" > convert.par
echo "f_free_hz $&ffree" >> convert.par
echo "t_car_s $&tcar" >> convert.par
echo "f_if_hz 40e6" >> convert.par
echo "v_av_v $&vrf" >> convert.par
echo "n_if_periods 16" >> convert.par
echo "w1_t0_s 1000e-9" >> convert.par
echo "w2_t0_s 1600e-9" >> convert.par
echo "w3_t0_s 2200e-9" >> convert.par
echo "p1_dbm -30" >> convert.par
echo "p2_dbm -25" >> convert.par
echo "p3_dbm -20" >> convert.par
.endc
.end
