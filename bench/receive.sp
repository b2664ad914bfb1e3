cicsom receive: from the enable edge, lock to the carrier and convert the RF (the main function)
* One transient (the logic's Icarus simulation in d_cosim cannot be started a second time in one
* ngspice session: doc/notes 78). First segment: EN at 20 ns, no carrier; the deck finds its channel
* (bench/channel.inc: BAND and VTUNE for 2.44 GHz +- 3 MHz, design-review finding R10) and measures
* the free-running frequency over a settled window ending at t_free1. Then EN falls at t_off =
* t_free1, for 400 ns (every branch off; the varactor levels' time constant is about 70 ns and the
* tail gate's 40 ns, so the macro is back in its disabled state), with the carrier at f_free + 2 MHz
* and -30 dBm and the RF at carrier + 40 MHz and -40 dBm switched on at t_off (their phase origin),
* BAND and VTUNE held at the channel. EN rises again at t_on = t_off + 400 ns and the run goes on
* 1.58 us (the first run's 1.6 us less its 20 ns before EN). meas/post_receive.tcl prints the
* conversion gain over the last 400 ns (16 IF periods) only if the core is locked over the 1 us that
* ends there; the deck prints the power over the same window.
* Step pinned throughout.
.param vtune=0.8 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(ifout) i(vsup) v(vdd) v(ibias) v(enx)
.tran 8p 4u 0 8p
.control
set wr_singlescale
set wr_vecnames
let vrf = sqrt(100*1e-3*10^(-40/10))
let vc1 = sqrt(100*1e-3*10^(-30/10))
.include bench/channel.inc
let vd = v(xdut.tp) - v(xdut.tn)
wrdata receive_free.txt vd
* rounded to 10 kHz so that the value echoed (six digits) is exact
let fcar = floor((ffree + 2e6)/1e4 + 0.5)*1e4
let t_off = t_free1
let t_on = t_off + 400n
let tw0 = t_on + 1.18u
let tend = tw0 + 400n
echo "f_car_hz $&fcar" > receive.par
echo "f_free_hz $&ffree" >> receive.par
echo "t_car_s $&t_off" >> receive.par
echo "t_free0_s $&t_free0" >> receive.par
echo "t_free1_s $&t_free1" >> receive.par
echo "band $&ch_band" >> receive.par
echo "vtune_v $&ch_vt" >> receive.par
echo "channel_found $&ch_ok" >> receive.par
echo "f_if_hz 40e6" >> receive.par
echo "v_av_v $&vrf" >> receive.par
echo "w_t0_s $&tw0" >> receive.par
echo "n_if_periods 16" >> receive.par
echo "channel_found = $&ch_ok"
* EN low at t_off for 400 ns, then high again; the carrier and the RF on from t_off
alter @ven[pulse] = [ $&vddv 0 $&t_off 0.5n 0.5n 400n 1 ]
alter vtc dc = $&t_off
alter vfc dc = $&fcar
alter vac dc = $&vc1
alter var dc = $&vrf
delete all
stop when time > $&tend
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ifout = v(ifout)
wrdata receive.txt vd ifout
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
let pw = -i(vsup)*v(vdd) + 50u*v(ibias)
meas tran pavg avg pw from=$&tw0 to=$&tend
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
.endc
.end
