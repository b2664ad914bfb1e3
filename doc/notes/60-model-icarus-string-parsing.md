# 60: the model's parameter reader under Icarus 13: "\r", atoreal and `inside`

**Seen.** The first build of models/cicsom.sv stopped on tests/cases/model_params_tt.txt with
`line 4: unknown key "co"`. With the tokenizer fixed, it stopped with "ffree_vt_v not ascending at
point 1 (0 after 0)": every number read as 0. A three-line check of `t[i].atoreal()` on a string
array element crashed vvp (segmentation fault). models/cicsom_run.sv did not compile: `syntax error`
at a task's declarations.

**Cause.** Icarus 13 takes the escape "\r" in a string literal as the letter r, so the blank test
`c == "\r"` split "corner" at its r's. `atoreal` on an element of a string array crashes it (the
same on a plain string variable works). `inside` is a SystemVerilog keyword; the driver had a real
variable of that name (the plusarg +inside=).

**Fix.** The blanks are tested by code (8'd32, 9, 10, 13); numbers are checked by the model's own
grammar (is_num) and read with `$sscanf(s, "%g", r)` from a plain string, and an unknown or
malformed value stops the run naming the file, line and key; the driver's variable is inside_hz (the
plusarg keeps its name). model-test runs ten refused files and plusargs through the driver
(models/model.mk).
