# 63: the lock range search read f_L exactly

**Seen.** The first range run printed D_sim equal to the formula's f_L to all seven digits at -45,
-30 and -25 dBm, and 0.1 % above it at other powers.

**Cause.** The bisection began on (0, 2 f_L): its first midpoint is f_L itself, where the Adler
equation has its saddle-node at -90 deg. Theta from 0 creeps to it and stalls, the trial reads
locked, and every later midpoint above f_L slips, so lo stayed at exactly f_L: the figure was the
formula fed back, not a simulated edge. Where rounding let theta pass -90 deg it slipped, and the
search went on to a trial just above f_L that had not yet slipped within its run.

**Fix.** The bracket is (f_L/2, 2 f_L), both ends simulated (f_L/2 must lock, 2 f_L slip): the
midpoints are dyadic fractions of f_L around 1 (1.25, 0.875, 1.0625, ...), never f_L, and eleven
halvings bring it under EPS*f_L = 0.1 %. The run length rule (T = 1/sqrt(D_e^2 - f_L^2) with
D_e = f_L(1 + EPS)) bounds the error to EPS above; the tt sweep reads 0.02 to 0.1 % above f_L at
every power.
