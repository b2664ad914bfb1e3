# 55: the lock-range points were not run (curves/lockrange.toml)

**Seen.** The first `make lockrange` ran only the model bench; signoff's spec check noted "not run,
as no row uses them: lockrange_m40, lockrange_m30, lockrange_m20", and tools/lockrange.tcl then
stopped on the missing post.log (as it should: it writes no CSV from a partial run).

**Cause.** signoff runs a bench only for the rows that use its figures, and the three transistor
points had none: they exist to give the datasheet its points.

**Fix.** A stretch row on each point's phase_half_deg (no limit, gating nothing), as note 71 did
for the curve benches.
