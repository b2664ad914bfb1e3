# 71: the curves' configuration judged nothing

**Seen.** The first `signoff run curves/curves.toml -j 4` (stretch rows only, one for each curve
bench, so that signoff runs them) stopped the checks reference, liberty, logic and arcs with
"no [[corner]] has a lib (another sort of model needs models.no_liberty and a binding [[spec]]
row)"; the run was stopped after 3.5 min, before any curve was written.

**Cause.** A configuration of kind models without Liberty is judged by its rows; with only
stretch rows there is no binding one, and signoff reads it as a Liberty flow with no Liberty.

**Fix.** One binding row, the lock's start-up row copied unchanged (start_ns at most 1000 ns) on
the curve_startup bench, whose run is the startup bench's. The next run: SIGNOFF PASS curves (the
row met at 104.4 / 121.2 / 88.9 ns at tt / ss_cold / ff_hot, as the startup row in CI), and every
curve written.
