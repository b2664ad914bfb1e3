# 96: the ripple window held the IF amplifier's settling when the channel came early

**Seen.** In the CI run of c76e6cc, seed 4 of bench ripple read 31.8 dB of rejection against
40.4-44.4 dB for the other seeds and 43.6 dB at tt (row ripple_mm, still met against 26). Its
channel search had ended after one step, so the carrier came at 454 ns and the window began at
704 ns. IFOUT's mean over 100 ns rose from 478.6 mV (700 ns) to 480.8 mV (900 ns), then drifted
down by 0.6 mV to 1.7 us.

**Cause.** The IF amplifier's start window ends about 0.6 us after EN (row reenable_window,
613-647 ns); its level then steps by about 2 mV and settles over some 200 ns. The baseline that the
tone measure removes (a degree-5 fit to the one-period moving mean, note 43) follows a slow ramp, not
a step near the window's start, so part of it read as 5 MHz. The shorter channel search (note 95)
brought the carrier earlier; before it, seed 3 (channel at the first measurement, window from
610 ns) read 37.3 dB for the same reason.

**Fix.** bench/ripple.sp starts its window at the carrier plus 250 ns but not before 1 us after EN
(as convert's first window, row ifamp_settle). The runs whose channel comes after 770 ns keep their
window.
