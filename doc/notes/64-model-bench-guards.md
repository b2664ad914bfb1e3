# 64: model bench checks that guarded nothing, and one that read the lag's tail

**Seen.** Twenty single changes to models/cicsom.sv, each run through tb_cicsom: with the brief's
checks alone, six passed the bench: Euler's method in place of RK4, theta integrated while EN is
low, the IF without theta in its phase, CG's sign flipped in a function the tick did not call,
the lock judge's rate condition removed, its frequency condition removed. And the pushing check
failed on the right model: f_free moved 4.115 MHz for 0.1 V against 4.100.

**Cause.** Every check looked at an equilibrium: Euler and RK4 share their fixed points and the
250 ps step is fine for either (slip rate 5.3067 against 5.3066 MHz); theta held at lock does not
move whether EN gates it or not; IF frequency and amplitude do not see theta's phase; a step inside
the lock range or far outside it trips the other lock condition anyway. The pushing check took its
start 10 tau after a 344 MHz BAND step, whose 15.6 kHz tail was still running out.

**Fix.** Checks with answers the slip changes: theta at 20 ns against Adler's closed form (Euler
misses by 0.07 deg, the tolerance is 0.001); the carrier moved to 1.2 f_L while EN is low; the
IF's rising zero at 2 pi 40 MHz t - theta = -90 deg; locked must fall 30 ns after a step from
+0.5 to -0.5 f_L (theta moving, both inside the range); a carrier at 1.0001 f_L, where theta
lingers near -90 deg moving 0.06 deg in 100 ns, must read unlocked. The unused CG function was
removed. Pushing starts after 20 tau. Of the twenty changes only one passes now: the lag's value
at RK4's half step taken as its target, which moves theta by less than the bench can see.
