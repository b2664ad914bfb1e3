# 70: the gain curve read a locked -30 dBm level as unlocked

**Seen.** The first run of bench curve_cg at tt (`signoff sim curves/curves.toml curve_cg --corner
tt`, core extracted) printed no gain at -30 dBm, though the convert bench locks there at every
corner and this level's own phase held within 0.8 deg after its first 100 ns. The judge read a
common slope of 10.7 deg/us and 16.8 deg from the final value over the 1 us ending with the
-30 dBm window. The -40 dBm level before it was still pulling in at its window (2 MHz off against
an Adler range of about 2.5 MHz: 63 deg from its final value, -28.5 deg/us).

**Cause.** The curve's levels last 500 ns, so every span after the first starts exactly on a
step: the -30 dBm span started at the -35 dBm step, 1.15 us after the carrier. The post passed to
locked_over only the steps strictly inside the span, as post_convert.tcl does, so the judge kept
the first 100 ns after that step, the pull-in from the unlocked -40 dBm level to the -35 dBm lock,
as if it were the locked phase. Whether a step at the span's start falls inside it is decided by
the deck's six-digit echo, within 20 ps (note 47 names the same edge in convert's third window).

**Fix.** post_curve_cg.tcl passes every step before the window's end. locked_over already leaves
out the first 100 ns after the latest step at or before a segment's start, as it does after each
step inside the span. The same record then reads -30 dBm locked (0.14 deg/us, within 0.74 deg) at
5.451 dB, the convert bench's 5.45 dB; -40 dBm stays unlocked (its own span reaches back to the
carrier's start). post_convert.tcl is unchanged.
