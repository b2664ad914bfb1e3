cicsom search: from the enable edge on the wrong band, the logic finds the band, locks and converts
* The band-select search in the whole circuit (the specification's later work; architecture,
* "Band-select search"; design-review findings R23-R26): the detector (cicsom_ifdet) and the
* boundary (cicsom_bsdrv) as transistors, the logic (rtl/) in Icarus through d_cosim.
* One transient (the logic's Icarus simulation cannot be started a second time in one ngspice
* session: doc/notes 78), in two segments as receive's. First: EN at 20 ns, AUTO low, no carrier;
* the deck finds its channel (bench/channel.inc: BAND and VTUNE for 2.44 GHz +- 3 MHz, design-review
* finding R10) and measures the free-running frequency over a window ending at t_free1. Then EN
* falls at t_off = t_free1 for 400 ns (every branch off, the logic reset), and meanwhile AUTO goes
* high and BAND to the other band than the channel's (the search starts on the wrong band), VTUNE
* stays at the channel, and the carrier at f_free + 2 MHz and -30 dBm and the RF at carrier + 40 MHz
* and -40 dBm come on at t_off (their phase origin). EN rises again at t_on = t_off + 400 ns; the run
* stops 0.5 us after LOCK rises, or 5.5 us after t_on (5 us of search and that 0.5 us) if it never
* does. The deck measures EN's second rise, LOCK's first rise after it, the band bit and LOCK's
* lowest level from LOCK's rise to the end; meas/post_search.tcl prints search_us (EN's edge to
* LOCK), band_ok, lock_flag and the conversion gain over the last 400 ns (16 IF periods), the core
* locked over the 1 us that ends there (receive's definition).
* Step pinned at 8 ps throughout (doc/notes 16), as in every whole-macro bench.
.param vtune=0.8 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(ifout) v(lock) v(xdut.bsel) v(enx)
.tran 8p 8u 0 8p
.control
set wr_singlescale
set wr_vecnames
let vrf = sqrt(100*1e-3*10^(-40/10))
let vc1 = sqrt(100*1e-3*10^(-30/10))
.include bench/channel.inc
let vd = v(xdut.tp) - v(xdut.tn)
wrdata search_free.txt vd
* rounded to 10 kHz so that the value echoed (six digits) is exact
let fcar = floor((ffree + 2e6)/1e4 + 0.5)*1e4
let wrong = 1 - ch_band
let vth = vddv/2
let t_off = t_free1
let t_on = t_off + 400n
let tmax = t_on + 5.5u
echo "f_car_hz $&fcar" > search.par
echo "f_free_hz $&ffree" >> search.par
echo "t_car_s $&t_off" >> search.par
echo "t_free0_s $&t_free0" >> search.par
echo "t_free1_s $&t_free1" >> search.par
echo "band $&ch_band" >> search.par
echo "vtune_v $&ch_vt" >> search.par
echo "channel_found $&ch_ok" >> search.par
echo "start_band $&wrong" >> search.par
echo "f_if_hz 40e6" >> search.par
echo "v_av_v $&vrf" >> search.par
echo "n_if_periods 16" >> search.par
echo "vdd_v $&vddv" >> search.par
echo "channel_found = $&ch_ok"
* EN low at t_off for 400 ns; AUTO high and BAND on the wrong band from 100 ns into it (the logic
* held in reset), the carrier and the RF on from t_off
let t_pin = t_off + 100n
let rb0 = ch_band*vddv
let rb1 = wrong*vddv
alter @ven[pulse] = [ $&vddv 0 $&t_off 0.5n 0.5n 400n 1 ]
alter @vbd[pulse] = [ $&rb0 $&rb1 $&t_pin 0.5n 0.5n 1 2 ]
alter @vau[pulse] = [ 0 $&vddv $&t_pin 0.5n 0.5n 1 2 ]
alter vtc dc = $&t_off
alter vfc dc = $&fcar
alter vac dc = $&vc1
alter var dc = $&vrf
* LOCK is watched only after EN's new rise (it is held low while EN is low)
delete all
stop when time > $&t_on
resume
delete all
stop when v(lock) > $&vth
stop when time > $&tmax
resume
let tnow = time[length(time)-1]
let lk = v(lock)[length(time)-1]
if lk > vth
  let tstop = tnow + 0.5u
  delete all
  stop when time > $&tstop
  resume
end
let tend = time[length(time)-1]
let simus = tend*1e6
echo "sim_us $&simus"
let vd = v(xdut.tp) - v(xdut.tn)
let ifout = v(ifout)
wrdata search.txt vd ifout
* EN's second 50 % rise (the frame's EN source, before its 100 ohm), LOCK's first rise after it
let t_lock = -1
let lock_min = 0
let bsel_min = 0
let bsel_max = 0
meas tran t_en when v(enx)=$&vth rise=2
if lk > vth
  meas tran t_lock when v(lock)=$&vth rise=1 from=$&t_on
  let tl1 = t_lock + 1n
  meas tran lock_min min v(lock) from=$&tl1 to=$&tend
  meas tran bsel_min min v(xdut.bsel) from=$&tl1 to=$&tend
  meas tran bsel_max max v(xdut.bsel) from=$&tl1 to=$&tend
end
echo "t_en_s $&t_en" >> search.par
echo "t_lock_s $&t_lock" >> search.par
echo "t_end_s $&tend" >> search.par
echo "lock_min_v $&lock_min" >> search.par
echo "bsel_min_v $&bsel_min" >> search.par
echo "bsel_max_v $&bsel_max" >> search.par
.endc
.end
