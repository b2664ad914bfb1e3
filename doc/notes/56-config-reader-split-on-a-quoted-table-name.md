# 56: the configuration reader split on "[[spec]]" inside a text (tools/crossings.tcl)

**Seen.** tools/datasheet.tcl, which reads the rows of signoff/cicsom.limits.toml through
crossings::rows_of, stopped with "a [[spec]] without name or figure" on its first tcltest
(tests/test_datasheet.tcl).

**Cause.** rows_of and corners_of cut a configuration at every "[[spec]]" ("[[corner]]") in its
text; the locked file's models.no_liberty reason says "its [[spec]] rows judge ...", so a piece of
that sentence became a table. crossings/crossings.toml, the only file read so far, has no such
words, so doc/crossings.md was not touched by it.

**Fix.** A table starts only at a line that is "[[spec]]" ("[[corner]]") alone.
