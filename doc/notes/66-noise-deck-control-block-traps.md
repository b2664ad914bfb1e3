# 66: checks in the noise deck that could not fail

**Seen.** While writing bench/noise.sp:
- the check `let ok_bias = sbias[4] > 0` left a file named `0` in the run folder and set ok_bias to
  the noise density itself, so the check held whatever the resistor did;
- after `op`, two `ac` and `noise`, the noise plots were named noise2 and noise3, not noise1, and
  `let gain = 20*log10(ac1.ha)` and the like failed with "no such plot" or "invalid" as soon as an
  analysis was added or moved;
- the first checks were written `if fail` on vectors computed from those plots: when a vector was
  missing, ngspice warned, the condition read false, and the figures were printed anyway.

**Cause.** In ngspice's control language `>` is output redirection, not a comparison; plot numbers
count the analyses before them and are not fixed by type; an `if` on a missing vector is false.

**Fix.** Comparisons written gt, ge, le, lt and `and`; values passed between analyses as variables
(`set ha = "$&ha"`), the spectra reached by `setplot previous` right after `noise`; each check
computed as an ok flag that holds only when it evaluates to 1, the figures printed only
`if ok`, else the reason and `quit 1`, which signoff reports as "ngspice: exit code 1" (checked by
running a copy with one check made impossible).
