# 62: the model's tick cost 44 us of CPU, and the lock range sweep minutes

**Seen.** The first model, with the equations in automatic functions and a NaN check per state
through a task taking a string, ran 40,000 ticks (10 us at 250 ps) in 1.8 s: 44 us a tick. The lock
range sweep (13 powers, bisection from theta = 0 in each trial, runs up to 16 us at -45 dBm) needs
some 275 us of simulated time: over a minute at 250 ps.

**Cause.** vvp spends about 0.4 us on a real-valued statement and about 1 us on a function call;
the tick had about 100 of them, most recomputing things that change only when an input does
(table lookup, f_L, the lag's exponentials) or checking states one by one.

**Fix.** One tick now has about 25 statements: the RK4 stages written out, f_free's target and f_L
recomputed only at a tick that finds band, vtune, vdd or an amplitude changed, the lag's decay
computed once, one finiteness test on the sum of the states (diagnose names the culprit only when
it fails): 14 us a tick, 57 ms of CPU per simulated us. The range mode runs the model at a 1 ns tick
(set_step): RK4's fixed points are the equation's own at any step and h*2*pi*2f_L is 0.57 at
-15 dBm, so the lock range does not move; trials stop at the first slip or once theta stalls
(slower than 0.1*EPS*f_L, which a slipping theta never is). Run times at tt, on 8 cores shared with
other runs: bench 2.2 to 3.2 s, range 4.4 to 5.9 s, fm 2.6 to 4.4 s, phase under 0.1 s locked
(0.65 to 1.0 s for the 10 us limit unlocked); make model-test 5.8 s in all. A first version
marked changed inputs from an `always @(...)` block; the tick compares the inputs with their last
values instead, so every input is sampled at a tick and nothing hangs on the order of events.
