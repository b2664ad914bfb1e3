# 78: the logic's Icarus simulation runs once in an ngspice session

**Seen.** With the logic in every whole-macro deck (d_cosim, simulation "ivlng"), the tuning deck's
second, third and fourth transients (each `reset` then `tran`) printed "This VVP simulation has
already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 5/0": the
d_cosim instance came up with no ports, so the band bit was no longer driven. The same held for
the receive deck's second run and for a two-run scratch deck with a two-flop Verilog module.
`altermod` cannot give the model another Icarus library between runs (ngspice refuses the string
array).

**Cause.** ngspice's Icarus shim loads Icarus's run-time library once per process; a second
instance of the same library finds its simulation finished and refuses to start again.

**Fix.** Every whole-macro deck is one transient, its cases as segments with `stop`/`resume`:
- tuning: BAND 0 and VTUNE 0 from EN, then BAND 1 (350 ns), VTUNE 1.8 V (650 ns), BAND 0 (1250 ns);
  each case measured over the last 50 ns of its segment, 250 ns after a band switch and 550 ns
  after the VTUNE step. The post takes each record's own window (t_settle_bB_tT_s in tuning.par).
- receive and search: the channel search and its free-running window as before; then EN low for
  400 ns with the carrier and the RF switched on, and EN high again: the second run "from the
  enable edge" is a re-enable from the disabled state instead of a fresh operating point.
The lock, lockweak, convert, ripple, startup, offcurrent, core_push and model decks were already
one transient each.

**Check.** Tuning at tt, one transient against the four separate runs of the CI run of 210f6e8
(extracted core): see the figures appended below once run.
Tuning at tt, extracted core, one transient (`signoff sim signoff/dev_lead.toml tuning --corner
tt`, the detector and boundary then stand-ins): BAND 0 / VTUNE 0 2.3835 GHz, BAND 1 / VTUNE 0
2.2364, BAND 1 / VTUNE 1.8 V 2.4620, BAND 0 / VTUNE 1.8 V 2.6596. The four separate runs (CI run of
210f6e8): f_min 2.236 and f_max 2.66 GHz; the first segment, a run of its own before this change,
read 2.383460 GHz.

**Then.** In the CI run of commit 893c72a the tuning bench at its 4 ps step stopped at 41.25 ns,
the first CLK edge after EN, at every corner ("timestep too small", the tune transconductor's
body node or the VTUNE source's branch named), with the real detector and boundary in the macro;
the same deck cut to 100 ns stopped there again with gear integration and with reltol 1e-4, and ran
through at 8 ps. The tuning bench now runs at 8 ps like every other whole-macro bench, the post
taking the integrator's 3.1 MHz out as before (doc/notes 16).
At 8 ps (`signoff sim signoff/cicsom.toml tuning`, every corner, the tree of this change): f_min
2.2365 / 2.1386 / 2.3417 GHz and f_max 2.6596 / 2.5368 / 2.7869 GHz at tt / ss_cold / ff_hot,
against 2.236 / 2.137 / 2.341 and 2.66 / 2.537 / 2.787 from the four 4 ps runs of the CI run of
210f6e8.

**Cost.** The search run's deck at tt cut to 400 ns with the carrier and RF on (plain ngspice, four
variants side by side on this machine): 36.5 s with neither the detector, the boundary nor the
bridges and d_cosim; 48.9 s with the boundary and bridges (the logic a buffer); 61.0 s with all of
them. Every run kept its 8 ps grid (50,090 points); `.option bypass`, KLU and xtrtol gave nothing.
