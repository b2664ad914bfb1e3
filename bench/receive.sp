cicsom receive: from the enable edge, lock to the carrier and convert the RF (the main function)
* First run: EN at 20 ns, no carrier, to 700 ns; the deck measures the free-running frequency over
* [500 ns, 700 ns]. Second run (identical circuit): carrier at f_free + 2 MHz and -30 dBm with the RF
* at carrier + 40 MHz and -40 dBm, both on from the start, EN at 20 ns, 1.6 us. meas/post_receive.tcl
* prints the conversion gain over the last 400 ns (16 IF periods) only if the core is locked there;
* the deck prints the power over the same window.
* Step pinned at 4 ps (about 100 points a cycle; the integrator's shift is common to every segment).
.param vtune=0.6 band=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(ifout) i(vsup) v(vdd) v(ibias)
.tran 4p 1.6u 0 4p
.control
set wr_singlescale
set wr_vecnames
let vrf = sqrt(100*1e-3*10^(-40/10))
let vc1 = sqrt(100*1e-3*10^(-30/10))
tran 4p 700n 0 4p
let vd = v(xdut.tp) - v(xdut.tn)
meas tran tf1 when vd=0 rise=1 from=500n
meas tran tf2 when vd=0 rise=401 from=500n
let ffree = 400/(tf2 - tf1)
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
* rounded to 10 kHz so that the value echoed (six digits) is exact
let fcar = floor((ffree + 2e6)/1e4 + 0.5)*1e4
alter vfc dc = $&fcar
alter vac dc = $&vc1
alter var dc = $&vrf
* (vectors made after the first run belong to its plot: write them before the second)
echo "f_car_hz $&fcar" > receive.par
echo "f_free_hz $&ffree" >> receive.par
echo "t_car_s 0" >> receive.par
echo "f_if_hz 40e6" >> receive.par
echo "v_av_v $&vrf" >> receive.par
echo "w_t0_s 1200e-9" >> receive.par
echo "n_if_periods 16" >> receive.par
tran 4p 1.6u 0 4p
let vd = v(xdut.tp) - v(xdut.tn)
let ifout = v(ifout)
wrdata receive.txt vd ifout
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
let pw = -i(vsup)*v(vdd) + 50u*v(ibias)
meas tran pavg avg pw from=1.2u to=1.6u
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
.endc
.end
