cicsom ripple: 10 mV of 5 MHz supply ripple to the IF output, locked, at the channel
* The whole macro, EN at 20 ns, free-running while the deck finds its channel (bench/channel.inc:
* BAND and VTUNE for 2.44 GHz +- 3 MHz, design-review findings R2, R10) and measures the
* free-running frequency over a settled window; at the window's end (tcar) a -30 dBm carrier comes at
* f_free + 2 MHz, no RF. The supply carries 10 mV at 5 MHz from the start (the chip's logic runs
* whenever the receiver does). meas/post_ripple.tcl takes the 5 MHz amplitude at IFOUT over
* [tw0, tw0 + 1 us] (five ripple periods), tw0 = tcar + 250 ns but not before 1 us after EN, and
* prints the rejection only if the core stayed locked from tcar to the window's end. The IF
* amplifier's level steps by about 2 mV when its start window ends (about 0.6 us after EN, row
* reenable_window) and settles over some 200 ns: a window that held it read 31.8 dB instead of
* about 44 (seed 4 of the CI run of c76e6cc, whose channel search ended after one step; doc/notes
* 96). The pushing row (bench core_push) is taken at the steepest tune.
* Step pinned throughout (the integrator's shift is common to every segment).
.param vtune=0.8 band=0 auto=0 ten=20n vrip=10m trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(ifout) v(enx)
.tran 8p 5u 0 8p
.control
set wr_singlescale
set wr_vecnames
let vc1 = sqrt(100*1e-3*10^(-30/10))
.include bench/channel.inc
let tcar = t_free1
* rounded to 10 kHz so that the value echoed (six digits) is exact
let fcar = floor((ffree + 2e6)/1e4 + 0.5)*1e4
alter vtc dc = $&tcar
alter vfc dc = $&fcar
alter vac dc = $&vc1
let tw0 = tcar + 250n
* not before 1 us after EN's edge (ten = 20 ns): the IF amplifier's level has settled there
if tw0 < 1.02u
  let tw0 = 1.02u
end
let tend = tw0 + 1u
delete all
stop when time > $&tend
resume
let vd = v(xdut.tp) - v(xdut.tn)
let ifout = v(ifout)
wrdata ripple.txt vd ifout
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
echo "f_car_hz $&fcar" > ripple.par
echo "f_free_hz $&ffree" >> ripple.par
echo "t_car_s $&tcar" >> ripple.par
echo "t_free0_s $&t_free0" >> ripple.par
echo "t_free1_s $&t_free1" >> ripple.par
echo "band $&ch_band" >> ripple.par
echo "vtune_v $&ch_vt" >> ripple.par
echo "channel_found $&ch_ok" >> ripple.par
echo "f_rip_hz 5e6" >> ripple.par
echo "v_rip_v 0.01" >> ripple.par
echo "w_t0_s $&tw0" >> ripple.par
echo "w_len_s 1000e-9" >> ripple.par
echo "channel_found = $&ch_ok"
.endc
.end
