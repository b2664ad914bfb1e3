cicsom ripple: 10 mV of 5 MHz supply ripple to the IF output, locked
* The whole macro, EN at 20 ns, free-running until tcar (the deck measures f_free over
* [500 ns, tcar = 700 ns]), then locked by a -30 dBm carrier at f_free + 2 MHz, no RF. From 900 ns the supply
* carries 10 mV at 5 MHz; meas/post_ripple.tcl takes the 5 MHz amplitude at IFOUT over
* [1.2 us, 2.2 us] and prints the rejection only if the core stayed locked over that window.
* VTUNE = 0.9 V in band 0 is the steepest point of the tuning curve at tt (bench core_push), where
* supply ripple turned into tune ripple would be worst (design-review findings R2, R3).
* Step pinned at 4 ps (about 100 points a cycle; the integrator's shift is common to every segment).
.param vtune=0.9 band=0 ten=20n vrip=10m trip=900n tcar=700n fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(ifout)
.tran 4p 2.2u 0 4p
.control
set wr_singlescale
set wr_vecnames
let tcar = 700n
let vc1 = sqrt(100*1e-3*10^(-30/10))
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
delete all
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ifout = v(ifout)
wrdata ripple.txt vd ifout
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
echo "f_car_hz $&fcar" > ripple.par
echo "f_free_hz $&ffree" >> ripple.par
echo "t_car_s $&tcar" >> ripple.par
echo "f_rip_hz 5e6" >> ripple.par
echo "v_rip_v 0.01" >> ripple.par
echo "w_t0_s 1200e-9" >> ripple.par
echo "w_len_s 1000e-9" >> ripple.par
.endc
.end
