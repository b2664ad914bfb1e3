# 95: CI ran past its time with the search in it, and its logic fault was not caught

**Seen.** The CI run of d3190fe ended after 6,709 s (112 min) with SIGNOFF FAIL on the first
configuration, before signoff/core.toml had started: its faults check took 1,853 s, and the
logic's fault was reported as "the command exited with 0 and printed 'FAIL: window_bounds'".
Every whole-macro run of the CI run of 893c72a (8 cores, shared) cost 250-290 s a simulated
microsecond, about twice the 111-117 s of note 16's; the convert run at tt took 774 s, the search
run 2,000 s, the model bench's two transistor runs 14 minutes at tt.

**Causes.**
- A planted fault's command must fail (exit non-zero) as well as print its message; `make
  logic-test` printed the failures as figures and exited 0.
- The lock detector's self-biased inverters work in their linear region all the time, so none of
  its devices is bypassed: a 300 ns piece of the receive deck at tt (plain ngspice, four runs side
  by side) took 46.9 s with the detector, the boundary and d_cosim, 45.1 s without d_cosim, 30.3 s
  also without the detector and 27.6 s also without the boundary. Matrix load time rose from 4.49 s
  to 6.54 s and factor time from 1.11 s to 1.89 s a 100 ns piece, at the same 2.06 Newton
  iterations a step and no rejected step.
- Each of the 39 channel-searching runs (convert, ripple, lock, lockweak, receive, search,
  core_push and the model's two, at three corners and six seeds) spent 0.86-1.01 us on its channel
  search and free-running window (260 ns start, 150 ns segments, a window 200 ns after the last
  change and 100 ns long); the search bench's free-running records (CI run of 893c72a) show a
  VTUNE step settled to under 1 % 70 ns after it at all three corners (ss_cold, a 0.36 V step:
  2.4549 GHz 70-90 ns after, 2.4531 final), and to 0.2 MHz or less 130 ns after a step under 50 mV.
- The model bench's core run (3.16 us) carried the detector, the boundary and the logic, which it
  neither drives nor measures; the input buffer's fault (row model_lock_range) reruns that bench
  at three corners.

**Fixes.**
- `make logic-test` runs the logic bench with -check: exit 1 when a check failed or an output was
  unknown (a copy with tests/faults/bandsel_good_window_upper_bound.patch: exit 2 from make, "FAIL:
  window_bounds" printed; the clean copy exits 0).
- bench/channel.inc: 110 ns segments; the free-running window 130 ns after the last change and
  64 ns (140 cycles) long; bench/inject.inc's free window between the two sides the same. At tt the
  channel now ends at 674 ns instead of 860 ns, at the same VTUNE within 0.1 mV and the same f_free
  within 0.02 MHz (2.44207 against 2.44209 GHz, `signoff sim ... lock --corner tt`).
- bench/model_core.sp runs the macro's analog blocks alone (subcircuit cicsom_analog, the band
  switch's gate driven by BAND through the frame's 100 ohm), inside the frame's sources and loads,
  now in bench/frame_ports.inc. Model bench at tt: phase_err_deg 0.244 (0.320 before), lock range
  8.171 MHz (8.218), k_core 0.03266 GHz/mA (0.03288), cg_model 5.11 dB (5.21); the core run 2.97 us.

**Not cut.** The per-microsecond cost of the detector is the design's own (24 transistors that all
conduct); the specification's and the plan's windows (lock confirmed over 1 us, convert's 400 ns
windows, ripple's 1 us, the search's 0.5 us of LOCK, receive's 1.6 us) stay.

**Runs.** `.ci/run` in a clean clone of c76e6cc: exit 0 after 4,837 s (8 cores): signoff/cicsom.toml
SIGNOFF OPEN (rows 3,805 s, faults 622 s, all four caught), signoff/core.toml SIGNOFF PASS; 109.8 us
in 29,221 s of ngspice, 266 s per us. Of c76e6cc's runs, the model bench's core run took 509-534 s
for 2.97-3.08 us and its macro run 535-576 s for 1.47-1.58 us. The same on 985a9ec (the ripple window
of note 96 added): exit 0 after 5,803 s (rows 4,503 s, faults 822 s), 111.3 us in 34,801 s, 313 s
per us; the same circuit and decks but for ripple's window, so most of the difference is the
machine's. Both are over the plan's 30 minutes (signoff/pending: ci_transient).
