# 61: $isunknown on a concatenation of ports reads known inputs as unknown

**Seen.** The model stopped at its first tick, "en is 1 and band is 0", from the X/Z guard
`if ($isunknown({en, band})) $fatal(...)`, with both inputs known.

**Cause.** Icarus 13 returns 1 for `$isunknown` of a concatenation of the two input ports (a module
with two logic inputs driven 1 and 0 reproduces it at its first tick); on each port alone it
answers right.

**Fix.** `$isunknown(en) || $isunknown(band)`. The bench drives en to x and band to z
(+inject=x_en, x_band) and model-test requires the model to stop on each with its message, and the
clean run to pass, so the guard is checked both ways.
