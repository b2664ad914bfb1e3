# cicsom review table

The plan's design review found R1-R9 (by reading; nothing was simulated then). Each row names the
run in this project that tests the finding and what that run showed. Figures are from the schematic
(no block is drawn yet), from `signoff` runs named in the last column; "CI" is the whole
`signoff run signoff/cicsom.toml` of the commit named in the README's results.

| | finding | test or run | what it showed |
|---|---|---|---|
| R1 | the IF amplifier's output followed VDD; at ss_cold the follower was cut off | bench ifamp (block): psr5_db (VDD to IFOUT at 5 MHz, row ifamp_supply, at most -46 dB) and sat_min_mv (row ifamp_saturated) at every corner | R1_RESULT |
| R2 | the ripple budget left out the IF gain; one high-pass pole was too weak | bench ifamp: hp_rej_db (gain at 40 MHz over 5 MHz, row ifamp_highpass, at least 20 dB); bench ripple (row ripple_rej) | R2_RESULT |
| R3 | supply ripple is tune ripple | bench core_push: pushing at the steepest tune (row pushing, at most 20 MHz/V); bench ripple runs at that tune | R3_RESULT |
| R4 | the 5T's gain was g_m r_o | bench ifamp: gain40_db at three corners (row ifamp_gain, 0-12 dB) and ifout_dc_v | R4_RESULT |
| R5 | conversion rows passed with the core unlocked | tests/test_meas.tcl and tests/test_post.tcl: an unlocked receive waveform (IF at 42 MHz) prints no cg_db; tests/test_drift.tcl: a 2 MHz beat and a slow drift read unlocked with the IF-period blocks | R5_RESULT |
| R6 | the lock measure passed a slow cycle slip or a short run | tests/test_meas.tcl and tests/test_post.tcl: a slow slip and a record under 1 us after the carrier give locked = 0 and no lock_ns; bench lock stops a run only once lock is confirmed over 1 us | R6_RESULT |
| R7 | the integrator's frequency error did not cancel | bench lock: the step pinned at 4 ps, step_ok (row lock_step), offset_p_mhz and offset_m_mhz printed | R7_RESULT |
| R8 | Adler arithmetic and injection | bench inbuf: gm_ms (row inbuf_gm, at least 20 mS); bench lock: phase_half_deg beside adler_phase_deg; the coil model couples its halves (k = 0.6). The model's part (k_core from a core run, the model_phase row) waits for the model | R8_RESULT |
| R9 | CI time overran | tools/sim_cost.tcl after each `signoff run`: transient simulated and ngspice seconds; the README records the cost per microsecond | R9_RESULT |

## Second review (cases taken with the issue that follows it)

| | case | what was done |
|---|---|---|
| 1 | the crossings left out fast and hot at low supply (ff, 85 C, 1.62 V), where the input cascode, the PMOS-input pair and the VSS-referred follower have the least headroom | not built yet: `make crossings` does not exist. Its description, when it is built: each block's shortest bench at ss 85 C, ff -40 C 1.62 V, ff 85 C 1.62 V, ss with low passives and ff with high; listed in signoff/pending (key crossings) |
