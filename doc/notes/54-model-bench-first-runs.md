# 54: the model bench's first runs (models/model_bench.tcl, bench/model_*.sp)

Four slips met while bringing up the command bench `model`, each found on its first run at tt
(`signoff sim signoff/cicsom.toml model --corner tt`, or the decks by hand with the same header and
netlist) or by its tcltests (tests/test_model.tcl); none reached a figure.

**Two frequencies in one AC run.** bench/model_inbuf.sp first asked for `ac lin 2 2.44e9 2.48e9`
and read index 1: ngspice ran a single point and the index failed. A vector also belongs to its
analysis's plot, so the carrier's figure was gone after the second `ac`. Fix: one `ac lin 1` a
frequency, the first figure kept in a `set` variable (as bench/inbuf.sp does).

**A record kind that the channel search also prints.** The decks' channel record was first
"channel OK BAND VTUNE F"; bench/channel.inc already echoes "channel step N: ..." and
"channel: band ...", which the log reader then took for garbled records. The reader's case on a
real log line failed. Fix: the record is "chan ...".

**Six digits.** ngspice's echo prints six significant digits: f_free at 2.44 GHz only to 10 kHz,
so an offset taken in Tcl as fcar - f_free (fcar rounded to 10 kHz) could be 5 kHz off and the
pushing points (f at VDD +- 50 mV) 0.1 MHz/V off. Fix: the decks print differences: the carrier's
offset fcar - f_free and each pushing point's f - f_free, whose six digits keep 1 Hz.

**BAND as 0.0.** The log reader turns every number into a double, and the bench passed the
channel's band to the model as +band=0.0, which the model's driver rightly refused ("0 or 1").
Fix: the bench checks the band is 0 or 1 and passes it as an integer.
