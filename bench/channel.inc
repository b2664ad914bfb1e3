* channel.inc: the channel search of every injecting bench (design-review finding R10), control
* lines included inside a deck's .control block, before its carrier. It runs the deck's transient
* from t = 0 (EN rises at 20 ns), free-running, and finds BAND and VTUNE such that the free-running
* frequency lies at 2.44 GHz +- ch_tol, by its own measurements (nothing is read from another bench
* or run). Then it measures the free-running frequency over a settled window and stops there:
*   ch_band, ch_vt   the channel found (BAND 0/1, VTUNE in V)
*   ch_f             the last frequency of the search (Hz)
*   t_free0, t_free1 the window of the free-running measure; the deck starts its carrier at t_free1
*   ffree            the free-running frequency over that window (Hz; 8 ps pinned step, whose
*                    integrator shift is common to this window and the injected run)
*   ch_ok            1 when a channel was found within ch_tol, else 0 (the deck prints it)
* Search: the frequency is measured over the last 40 ns (about 100 cycles) of the start (260 ns from
* t = 0) and of each 110 ns segment after it (a VTUNE step settles with a time constant of about
* 25-35 ns, the gates' bias RC and the tune level's: 70-110 ns after a step under 1 % of it is left
* at every corner, in the search bench's free-running records of the CI run of 893c72a; doc/notes 95);
* VTUNE moves by a secant step on the measured curve (the first step on an assumed slope of
* 400 MHz/V), limited to +-0.5 V and to 0-1.8 V. A frequency within ch_tol ends the search only if
* the step before it was under 50 mV (or it is the first measurement): after a larger step or a
* band switch the part still settling can be several MHz on the steep part of the curve (at ss_cold,
* 5.7 MHz in the first version), so one more, small, step is taken. BAND 0 first, at VTUNE ch_v0;
* a first frequency more than 60 MHz above the channel is out of band 0's reach below that VTUNE at
* every corner, so BAND goes to 1 at once. When a band cannot reach the channel (VTUNE at its end and the frequency
* still on the wrong side), BAND switches with a 0.5 ns edge (the deck's BAND source is a pulse that
* alter re-times) and VTUNE restarts at ch_v0. At most 6 segments; the measure window then follows
* the last change by 130 ns (under 1 % of a step under 50 mV left, 0.2 MHz or less) and lasts 64 ns
* (140 cycles; at least 2.19 GHz fits). The start, the segments and this window were 260, 150 and
* 200 + 100 ns before CI's time was cut (doc/notes 95).
* It needs v(enx) saved (EN's source, whose high level is the supply value) and the frame's VBD
* pulse source for BAND.
let ch_ft = 2.44e9
let vddv = 0
let ch_tol = 3e6
let ch_band = 0
let ch_v0 = 0.71
let ch_vt = ch_v0
let ch_vtp = -1
let ch_fp = 0
let ch_f = 0
let ch_slope = 400e6
let ch_t = 260n
let ch_n = 0
let ch_sw = 0
let ch_est = 0
let ch_ok = 0
let ch_done = 0
let ch_tl = 0
let t_free0 = 0
let t_free1 = 0
let ffree = 0
alter vtun dc = $&ch_v0
alter @vbd[pulse] = [ 0 0 0 0.5n 0.5n 1 2 ]
alter vac dc = 0
alter var dc = 0
alter vfc dc = 0
alter vtc dc = 0
delete all
stop when time > 260n
run
meas tran ch_vdd max v(enx) from=100n to=260n
let vddv = ch_vdd
while ch_done = 0
  let vd = v(xdut.tp) - v(xdut.tn)
  let ta = ch_t - 40n
  meas tran chf1 when vd=0 rise=1 from=$&ta
  meas tran chf2 when vd=0 rise=81 from=$&ta
  let ch_f = 80/(chf2 - chf1)
  let ch_err = ch_ft - ch_f
  echo "channel step $&ch_n: band $&ch_band vtune $&ch_vt V, $&ch_f Hz at $&ch_t s"
  if abs(ch_err) < ch_tol
    if abs(ch_vt - ch_vtp) < 0.05
      let ch_ok = 1
      let ch_done = 1
    end
    if ch_n = 0
      let ch_ok = 1
      let ch_done = 1
    end
  end
  if ch_done = 0
  if ch_n = 0
    if ch_err < -60e6
      * far above the channel at the first point: band 1 at once
      let ch_sw = 1
      let ch_b1 = vddv
      let ch_band = 1
      alter @vbd[pulse] = [ 0 $&ch_b1 $&ch_t 0.5n 0.5n 1 2 ]
      * band 1 lies about 150 MHz below band 0 at the same VTUNE: the first step's estimate
      let ch_f = ch_f - 150e6
      let ch_err = ch_ft - ch_f
      let ch_est = 1
    end
  end
    if ch_vtp >= 0
      if abs(ch_vt - ch_vtp) > 0.02
        let ch_s = (ch_f - ch_fp)/(ch_vt - ch_vtp)
        if ch_s > 100e6
          let ch_slope = ch_s
        end
      end
    end
    let ch_step = ch_err/ch_slope
    if ch_step > 0.5
      let ch_step = 0.5
    end
    if ch_step < -0.5
      let ch_step = -0.5
    end
    let ch_new = ch_vt + ch_step
    if ch_new > 1.8
      let ch_new = 1.8
    end
    if ch_new < 0
      let ch_new = 0
    end
    let ch_vtp = ch_vt
    let ch_fp = ch_f
    if ch_est > 0
      * an estimate (band 1 guessed from band 0) is no point of the curve
      let ch_vtp = -1
      let ch_est = 0
    end
    if abs(ch_new - ch_vt) < 1m
      * the band ends short of the channel: the other band, once
      if ch_sw > 0
        let ch_done = 1
      else
        let ch_sw = 1
        let ch_b0 = ch_band*vddv
        let ch_band = 1 - ch_band
        let ch_b1 = ch_band*vddv
        let ch_new = ch_v0
        let ch_vtp = -1
        let ch_slope = 400e6
        alter @vbd[pulse] = [ $&ch_b0 $&ch_b1 $&ch_t 0.5n 0.5n 1 2 ]
      end
    end
    let ch_vt = ch_new
    alter vtun dc = $&ch_vt
    let ch_tl = ch_t
    let ch_n = ch_n + 1
    if ch_n > 5
      let ch_done = 1
    end
  end
  if ch_done = 0
    let ch_t = ch_t + 110n
    delete all
    stop when time > $&ch_t
    resume
  end
end
* The measure window: 130 ns after the last change, 64 ns long.
let t_free0 = ch_tl + 130n
if t_free0 < ch_t
  let t_free0 = ch_t
end
let t_free1 = t_free0 + 64n
delete all
stop when time > $&t_free1
resume
let vd = v(xdut.tp) - v(xdut.tn)
meas tran chf1 when vd=0 rise=1 from=$&t_free0
meas tran chf2 when vd=0 rise=141 from=$&t_free0
let ffree = 140/(chf2 - chf1)
let ch_vtv = ch_vt
echo "channel: band $&ch_band vtune $&ch_vtv V, found $&ch_ok after $&ch_n steps, f_free $&ffree Hz over $&t_free0 .. $&t_free1 s"
