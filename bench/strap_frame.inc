* Frame of the strap benches (bench/strap_band.sp, bench/strap_auto.sp): the logic's boundary as the
* macro has it (spice/cicsom.spice). The pins clk, en, auto and band pass the boundary's input buffers
* (XBS, cicsom_bsdrv, transistors) into the three bridges and the logic (rtl/ inside
* cosim/cicsom_bandsel_cosim.sv, in Icarus through d_cosim, read from the detector's output det),
* whose band bit and LOCK come back through the boundary's drivers. BSEL is loaded by 0.25 pF, the
* boundary's estimate of the band switch's gate; LOCK by 0.1 pF. Supply vdd at {vdd}; EN rises at
* 20 ns and CLK runs at 16 MHz, each with 0.5 ns edges through 100 ohm. The deck drives band, auto and
* det.
.include spice/cicsom_bsdrv.spice
VSUP vdd 0 DC {vdd}
VEN enx 0 PULSE(0 {vdd} 20n 0.5n 0.5n 1 2)
REN enx en 100
VCK ckx 0 PULSE(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
RCK ckx clk 100
XBS clk en auto band clkd end autod bandd bseld lockd bsel lock vdd 0 cicsom_bsdrv
CBS bsel 0 0.25p
CLK0 lock 0 0.1p
* the macro's boundary: its bridges and the logic, as in spice/cicsom.spice
ABIN [clkd end autod bandd det] [dclk den dauto dband dedet] bs_adc
ALOG [dclk den dauto dband dedet] [dbsel dlock] bs_logic
ABOUT [dbsel dlock] [bseld lockd] bs_dac
.model bs_adc adc_bridge in_low={vdd/3} in_high={2*vdd/3} rise_delay=0.1n fall_delay=0.1n
.model bs_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
.model bs_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cicsom_bandsel.vvp"]
