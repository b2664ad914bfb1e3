# cicsom_bandsel: constraints for the flow and for flow/sta.tcl (ns, pF).
current_design cicsom_bandsel

# The reference clock: 16 MHz.
set clk_period_ns 62.5
# The lock detector's output, whose rising edges clock the Gray counter: the fastest edge rate the
# detector passes, which its block bench states (bench ifdet, fmax_edge_mhz: 60 / 60 / 80 MHz at
# tt / ss_cold / ff_hot, its discriminator's RC sections limiting it), taken 2.5 times over for what
# the bench did not drive: 200 MHz. This is the one place it is set.
set edet_period_ns 5.0

create_clock -name clk  -period $clk_period_ns  [get_ports clk]
create_clock -name edet -period $edet_period_ns [get_ports edet]
# The two clocks are unrelated (asynchronous), but the crossing keeps a bound rather than a clock
# group, which would drop it: the Gray count crosses from edet to clk through two flops, and each of
# its bits must reach the first flop within one edet period, so that a sample is one count or the
# next and never a mix of two moves. No hold check across.
set_max_delay -ignore_clock_latency $edet_period_ns -from [get_clocks edet] -to [get_clocks clk]
set_false_path -hold -from [get_clocks edet] -to [get_clocks clk]
# From clk to edet there is no data: only EN (a port, timed against clk) clearing the count
# asynchronously; its release need not fall in step with edet, since the count is differenced.
set_false_path -from [get_clocks clk] -to [get_clocks edet]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The ports: each input comes from a hand-written boundary inverter, about a 2x gate; each output
# loads the next hand-written stage's gate and a short wire.
set data_inputs [get_ports {en auto band}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
# EN, AUTO and BAND come from the chip without timing against CLK: a fifth of the period each side
# leaves the rest to the logic, and hold is checked from the earliest edge.
set_input_delay  -clock clk -max [expr {0.2 * $clk_period_ns}] $data_inputs
set_input_delay  -clock clk -min 0 $data_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period_ns}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Sign-off's derate, so that the flow repairs against what is judged.
set_timing_derate -late  1.05
set_timing_derate -early 0.95
