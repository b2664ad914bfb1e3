# cicsom: make sim runs the main job (the whole macro at typical); make check runs the tests and the
# whole sign-off. Every figure comes from `signoff` (a tool this project needs; only its last line
# SIGNOFF PASS is signed off).
SIGNOFF ?= signoff
CONFIG  ?= signoff/cicsom.toml

.PHONY: sim test check signoff crossings lockrange clean layout layout-png logic-cosim

# The band-select logic (rtl/): its sources, its self-checking bench around the model and its reset
# test (make logic-test).
include rtl/rtl.mk

# The kit's stock OpenROAD flow on the logic (make flow), and its timing at the slow and fast corners.
include flow/flow.mk

# The main function at typical: from the enable edge, lock to a -30 dBm carrier 2 MHz from
# free-running and convert a -40 dBm RF 40 MHz away; prints cg_db and power_mw (the core extracted,
# the other blocks schematic).
sim: layout logic-cosim
	$(SIGNOFF) sim $(CONFIG) receive --corner tt

# The Tcl measures' own cases (tcltest; ends with 'N passed, M failed'), then the model's
# self-checking bench in Icarus (ends with 'model bench: N checks passed, M failed').
test:
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory model-test

# The tests, then the whole sign-off on every configuration, then the open items and the cost.
check: test layout logic-cosim flow signoff

# Every configuration in signoff/ (not the locked limits it includes, nor scratch dev_*.toml).
CONFIGS = $(filter-out signoff/%.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

# Every configuration runs even when one before it fails; the target fails at the end if any did.
signoff: layout logic-cosim flow
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || rc=1; \
	  tclsh tools/sim_cost.tcl build/signoff/$$(basename $$c .toml) || rc=1; done; exit $$rc

# The drawn core: build/layout/cicsom_core.gds from layout/core.tcl, Magic in batch mode drawing
# from the kit's device generators (prints the core's size); signoff/core.toml judges it. Then
# signoff's C-only extraction of it, and the same with each device's fingers as one instance
# (build/layout/cicsom_core.merged.spice, layout/merge_fingers.tcl), which simulates in an eighth
# of the time. signoff extracts only a layout that matches its schematic: where it does not (a
# planted layout fault), the GDS is still built and the merged netlist is left out, and
# signoff/core.toml's LVS says why.
layout:
	@mkdir -p build/layout && rm -f build/layout/cicsom_core.gds build/layout/cicsom_core.merged.spice
	magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/cicsom_core.gds || { tail -5 build/layout/magic.log; \
	  echo "make layout: no GDS written; see build/layout/magic.log" >&2; exit 1; }
	@grep '^cicsom_core:' build/layout/magic.log
	@rm -rf build/layout/extracted
	@if $(SIGNOFF) extract signoff/core.toml cicsom_core --to build/layout/extracted > build/layout/extract.log 2>&1; \
	then tclsh layout/merge_fingers.tcl build/layout/extracted/cicsom_core.spice build/layout/cicsom_core.merged.spice \
	  && echo "make layout: build/layout/cicsom_core.merged.spice"; \
	else echo "make layout: no extraction (see build/layout/extract.log)"; fi

# doc/core_layout.png from the built GDS (layout/render_png.py, KLayout's Python module); generated,
# made again after the layout changes.
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) layout/render_png.py build/layout/cicsom_core.gds doc/core_layout.png

# Outside CI: each block's shortest bench and the tuning bench at the crossings of the specification's
# ranges (crossings/crossings.toml), then doc/crossings.md from the run (tools/crossings.tcl). A missed
# row does not stop the page: it is printed there as missed; a run that did not finish does.
crossings: layout
	-$(SIGNOFF) run crossings/crossings.toml
	tclsh tools/crossings.tcl build/signoff/crossings doc/crossings.md \
	  "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice bench meas crossings || echo ' with uncommitted changes')"

# Outside CI: the lock range against carrier power, the Adler model's sweep and the transistor points
# at -40, -30 and -20 dBm at the three corners (curves/lockrange.toml), then doc/data/lockrange.csv
# from the run (tools/lockrange.tcl).
lockrange: layout
	$(SIGNOFF) run curves/lockrange.toml -j 4
	tclsh tools/lockrange.tcl build/signoff/lockrange doc/data/lockrange.csv \
	  "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- spice layout bench meas models curves tools/lockrange.tcl)" || echo ' with uncommitted changes')"

# The band-select logic as every whole-macro ngspice run simulates it: rtl/ (RTL_SRCS, rtl/rtl.mk)
# inside its d_cosim boundary (cosim/cicsom_bandsel_cosim.sv), compiled for Icarus into the image
# that spice/cicsom.spice names.
logic-cosim: build/logic/cicsom_bandsel.vvp

build/logic/cicsom_bandsel.vvp: cosim/cicsom_bandsel_cosim.sv $(RTL_SRCS)
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -o $@ -s cicsom_bandsel_cosim $^

clean:
	rm -rf build
	find tests/cases/gen -mindepth 1 ! -name .gitignore -exec rm -rf {} +

# The timed Adler model in Icarus: model-build, model-test (its self-checking bench and the inputs
# it must refuse).
include models/model.mk


# Outside CI: the datasheet's transistor curves (make curves) and its plots from the committed CSVs
# (make plots, gnuplot).
include curves.mk
