# The timed model of the macro (models/cicsom.sv) in Icarus Verilog, included by the top Makefile
# (run from the top of the tree).
#   make model-build   the bench and the driver into build/model/ (tb_cicsom.vvp, cicsom_run.vvp)
#   make model-test    the self-checking bench on tests/cases/model_params_tt.txt, then the inputs
#                      the model must refuse (each must stop it with a non-zero exit and its
#                      message); ends with "model bench: N checks passed, M failed", exit 1 on any.
# The driver: vvp -n build/model/cicsom_run.vvp +cicsom_params=PATH +mode=phase|range|fm ...
# (models/cicsom_run.sv).

IVERILOG ?= iverilog
VVP      ?= vvp

MODEL_DIR    := build/model
MODEL_TT     := tests/cases/model_params_tt.txt
MODEL_CASES  := $(MODEL_DIR)/cases

.PHONY: model-build model-test

model-build: $(MODEL_DIR)/tb_cicsom.vvp $(MODEL_DIR)/cicsom_run.vvp

$(MODEL_DIR)/tb_cicsom.vvp: models/cicsom.sv models/tb_cicsom.sv
	@mkdir -p $(MODEL_DIR)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(MODEL_DIR)/cicsom_run.vvp: models/cicsom.sv models/cicsom_run.sv
	@mkdir -p $(MODEL_DIR)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# Bad parameter files made from the tt one, each with one fault.
model-cases: $(MODEL_TT)
	@rm -rf $(MODEL_CASES) && mkdir -p $(MODEL_CASES)
	@printf 'q_factor 10\n' | cat $(MODEL_TT) - > $(MODEL_CASES)/unknown_key.txt
	@sed 's/^ffree_b0_hz .*/ffree_b0_hz 2.38e9 2.50e9/' $(MODEL_TT) > $(MODEL_CASES)/lengths.txt
	@sed 's/^ffree_vt_v .*/ffree_vt_v 0 1.8 0.9/' $(MODEL_TT) > $(MODEL_CASES)/descending.txt
	@sed -e 's/^ffree_vt_v .*/ffree_vt_v 0.9/' -e 's/^ffree_b0_hz .*/ffree_b0_hz 2.5e9/' \
	  -e 's/^ffree_b1_hz .*/ffree_b1_hz 2.33e9/' $(MODEL_TT) > $(MODEL_CASES)/one_point.txt
	@printf 'cg1_vv 0.1\n' | cat $(MODEL_TT) - > $(MODEL_CASES)/twice.txt
	@sed 's/^push_hz_per_v .*/push_hz_per_v nan/' $(MODEL_TT) > $(MODEL_CASES)/nan.txt
	@sed 's/^cg0_vv .*/cg0_vv 1.5/' $(MODEL_TT) > $(MODEL_CASES)/wrong_cg.txt

.PHONY: model-cases

# Each refusal case: its name, a text its output must hold, the command (which must exit non-zero).
model-test: model-build model-cases
	@pass=0; fail=0; run="$(VVP) -n $(MODEL_DIR)/cicsom_run.vvp"; tb="$(VVP) -n $(MODEL_DIR)/tb_cicsom.vvp"; \
	ph="+mode=phase +band=0 +vtune=0.9 +vdd=1.8 +pdbm=-30 +df_hz=4e6"; \
	expect_fail() { name=$$1; want=$$2; shift 2; log=$(MODEL_DIR)/case_$$name.log; \
	  if "$$@" > $$log 2>&1; then echo "FAIL: case $$name: exit 0 (see $$log)"; fail=$$((fail+1)); \
	  elif ! grep -qF -- "$$want" $$log; then echo "FAIL: case $$name: no \"$$want\" (see $$log)"; fail=$$((fail+1)); \
	  else echo "ok: case $$name: $$(grep -F -- "$$want" $$log | head -1 | sed 's/^FATAL: [^ ]* //')"; pass=$$((pass+1)); fi; }; \
	$$tb +cicsom_params=$(MODEL_TT) > $(MODEL_DIR)/tb_cicsom.log 2>&1; rc=$$?; \
	grep '^FAIL' $(MODEL_DIR)/tb_cicsom.log; \
	sum=$$(sed -n 's/^tb_cicsom: \([0-9]*\) checks passed, \([0-9]*\) failed$$/\1 \2/p' $(MODEL_DIR)/tb_cicsom.log); \
	if [ -z "$$sum" ]; then echo "FAIL: the bench printed no summary (see $(MODEL_DIR)/tb_cicsom.log)"; fail=$$((fail+1)); \
	else set -- $$sum; pass=$$((pass+$$1)); fail=$$((fail+$$2)); echo "tb_cicsom: $$1 checks passed, $$2 failed"; \
	  if [ $$2 -eq 0 ] && [ $$rc -ne 0 ]; then echo "FAIL: the bench exited $$rc"; fail=$$((fail+1)); fi; fi; \
	expect_fail garbled "model_params_garbled.txt: line 8: ffree_b1_hz: \"2.33O9\" is not a number" \
	  $$run +cicsom_params=tests/cases/model_params_garbled.txt $$ph; \
	expect_fail missing "model_params_missing.txt: missing key k_core_hz_per_a" \
	  $$run +cicsom_params=tests/cases/model_params_missing.txt $$ph; \
	expect_fail no_params "no parameter file: give +cicsom_params=PATH" $$run $$ph; \
	expect_fail no_file "nofile.txt: cannot open the parameter file" $$run +cicsom_params=$(MODEL_CASES)/nofile.txt $$ph; \
	expect_fail unknown_key "unknown key \"q_factor\"" $$run +cicsom_params=$(MODEL_CASES)/unknown_key.txt $$ph; \
	expect_fail lengths "lengths.txt: table lengths differ: ffree_vt_v 3, ffree_b0_hz 2, ffree_b1_hz 3" \
	  $$run +cicsom_params=$(MODEL_CASES)/lengths.txt $$ph; \
	expect_fail descending "descending.txt: ffree_vt_v not ascending at point 2" $$run +cicsom_params=$(MODEL_CASES)/descending.txt $$ph; \
	expect_fail one_point "one_point.txt: the tuning table needs 2 points at least, not 1" \
	  $$run +cicsom_params=$(MODEL_CASES)/one_point.txt $$ph; \
	expect_fail twice "key cg1_vv given twice" $$run +cicsom_params=$(MODEL_CASES)/twice.txt $$ph; \
	expect_fail nan_value "push_hz_per_v: \"nan\" is not a number" $$run +cicsom_params=$(MODEL_CASES)/nan.txt $$ph; \
	expect_fail no_mode "+mode=phase|range|fm is required" $$run +cicsom_params=$(MODEL_TT) +band=0 +vtune=0.9 +vdd=1.8; \
	expect_fail bad_mode "unknown +mode=lock" $$run +cicsom_params=$(MODEL_TT) +mode=lock +band=0 +vtune=0.9 +vdd=1.8; \
	expect_fail no_band "+band=0|1 is required" $$run +cicsom_params=$(MODEL_TT) +mode=phase +vtune=0.9 +vdd=1.8 +pdbm=-30 +df_hz=0; \
	expect_fail bad_vtune "+vtune=0,9 is not a number" $$run +cicsom_params=$(MODEL_TT) +mode=phase +band=0 +vtune=0,9 +vdd=1.8 +pdbm=-30 +df_hz=0; \
	expect_fail no_df "+df_hz=... is required in mode phase" $$run +cicsom_params=$(MODEL_TT) +mode=phase +band=0 +vtune=0.9 +vdd=1.8 +pdbm=-30; \
	expect_fail fm_no_out "fm: +out=PATH is required" $$run +cicsom_params=$(MODEL_TT) +mode=fm +band=0 +vtune=0.9 +vdd=1.8; \
	expect_fail x_en "cicsom_model: en is x and band is 0" $$tb +cicsom_params=$(MODEL_TT) +inject=x_en; \
	expect_fail z_band "cicsom_model: en is 1 and band is z" $$tb +cicsom_params=$(MODEL_TT) +inject=x_band; \
	expect_fail nan_vtune "cicsom_model: vtune is nan" $$tb +cicsom_params=$(MODEL_TT) +inject=nan_vtune; \
	expect_fail inf_car "cicsom_model: car_hz is inf" $$tb +cicsom_params=$(MODEL_TT) +inject=nan_car; \
	expect_fail bench_catches "checks failed" $$tb +cicsom_params=$(MODEL_CASES)/wrong_cg.txt; \
	echo "model bench: $$pass checks passed, $$fail failed"; [ $$fail -eq 0 ]
