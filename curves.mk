# curves.mk: the datasheet's curves and plots, included by the top Makefile (outside CI).
#   make curves  the curve benches (curves/curves.toml) at tt, ss_cold and ff_hot on the drawn core's
#                extraction, then doc/data/*.csv from the run (tools/curves.tcl); 33.9 us of
#                whole-macro transient in 10 ngspice runs, 2,315 s of ngspice time, 11 minutes
#                with -j 4 (CURVES_JOBS)
#   make plots   doc/plots/*.png from the committed doc/data/*.csv (tools/plots.tcl, gnuplot
#                pngcairo); fails, naming it, when a CSV is missing (lockrange.csv comes from the
#                model's lock-range sweep and the lock benches)
SIGNOFF     ?= signoff
CURVES_JOBS ?= 4

.PHONY: curves plots

# A run that leaves a curve out does not stop here: tools/curves.tcl then names the missing run and
# writes nothing. The commit is marked when the circuit, the benches, the measures or this
# configuration differ from it, untracked files included.
curves: layout
	-$(SIGNOFF) run curves/curves.toml -j $(CURVES_JOBS)
	tclsh tools/curves.tcl build/signoff/curves doc/data \
	  "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- spice layout bench meas curves tools/curves.tcl)" || echo ' with uncommitted changes')"

plots:
	@command -v gnuplot > /dev/null || { echo "make plots: gnuplot is missing (Debian: apt-get install gnuplot-nox)" >&2; exit 1; }
	tclsh tools/plots.tcl doc/data doc/plots
