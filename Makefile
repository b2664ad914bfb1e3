# cicsom: make sim runs the main job (the whole macro at typical); make check runs the tests and the
# whole sign-off. Every figure comes from `signoff` (a tool this project needs; only its last line
# SIGNOFF PASS is signed off).
SIGNOFF ?= signoff
CONFIG  ?= signoff/cicsom.toml

.PHONY: sim test check signoff crossings clean

# The main function at typical: from the enable edge, lock to a -30 dBm carrier 2 MHz from
# free-running and convert a -40 dBm RF 40 MHz away; prints cg_db and power_mw (schematic).
sim:
	$(SIGNOFF) sim $(CONFIG) receive --corner tt

# The Tcl measures' own cases (tcltest); ends with 'N passed, M failed'.
test:
	tclsh tests/all.tcl

# The tests, then the whole sign-off on every configuration, then the open items and the cost.
check: test signoff

# Every configuration in signoff/ (not the locked limits it includes, nor scratch dev_*.toml).
CONFIGS = $(filter-out signoff/%.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; \
	  tclsh tools/sim_cost.tcl build/signoff/$$(basename $$c .toml); done

clean:
	rm -rf build
	find tests/cases/gen -mindepth 1 ! -name .gitignore -exec rm -rf {} +
