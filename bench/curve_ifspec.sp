cicsom curve_ifspec: the IF output's spectrum, locked at the channel, 0 to 200 MHz
* One run of the whole macro: EN at 20 ns, free-running while the deck finds its channel
* (bench/channel.inc: BAND and VTUNE for 2.44 GHz +- 3 MHz) and measures the free-running
* frequency over a settled window; at the window's end (tcar) the carrier comes at f_free + 2 MHz
* and -30 dBm, with the RF at carrier + 40 MHz and -40 dBm, as in bench/convert.sp's first level.
* IFOUT is recorded to 2.5 us after the carrier; meas/post_curve_ifspec.tcl takes its spectrum over
* [tcar + 0.5 us, tcar + 2.5 us] (80 IF periods; lock takes about 90 ns at tt) with a Hann window,
* once locked_over finds the core locked over that whole window.
* Writes curve_ifspec.txt (vd, ifout) and curve_ifspec.par.
* Step pinned at 8 ps throughout, as in the other whole-macro benches.
.param vtune=0.8 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(ifout) v(enx)
.tran 8p 4.5u 0 8p
.control
set wr_singlescale
set wr_vecnames
let vrf = sqrt(100*1e-3*10^(-40/10))
let vc1 = sqrt(100*1e-3*10^(-30/10))
.include bench/channel.inc
let tcar = t_free1
* rounded to 10 kHz so that the value echoed (six digits) is exact
let fcar = floor((ffree + 2e6)/1e4 + 0.5)*1e4
alter vtc dc = $&tcar
alter vfc dc = $&fcar
alter vac dc = $&vc1
alter var dc = $&vrf
let w0 = tcar + 0.5u
let tend = tcar + 2.5u
delete all
stop when time > $&tend
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ifout = v(ifout)
wrdata curve_ifspec.txt vd ifout
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
echo "f_car_hz $&fcar" > curve_ifspec.par
echo "f_free_hz $&ffree" >> curve_ifspec.par
echo "t_car_s $&tcar" >> curve_ifspec.par
echo "t_free0_s $&t_free0" >> curve_ifspec.par
echo "t_free1_s $&t_free1" >> curve_ifspec.par
echo "band $&ch_band" >> curve_ifspec.par
echo "vtune_v $&ch_vt" >> curve_ifspec.par
echo "channel_found $&ch_ok" >> curve_ifspec.par
echo "f_if_hz 40e6" >> curve_ifspec.par
echo "v_av_v $&vrf" >> curve_ifspec.par
echo "w_t0_s $&w0" >> curve_ifspec.par
echo "n_if_periods 80" >> curve_ifspec.par
echo "channel_found = $&ch_ok"
.endc
.end
