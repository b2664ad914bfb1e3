cicsom strap_band: BAND strapped high from time zero with AUTO low; the band bit follows BAND
* The logic's boundary as the macro has it (spice/cicsom.spice): the pins pass the boundary's input
* buffers (XBS, cicsom_bsdrv, transistors) into the three bridges and the logic (rtl/ inside
* cosim/cicsom_bandsel_cosim.sv, in Icarus through d_cosim), whose band bit and LOCK come back through
* the boundary's drivers. BAND comes from a DC source at {vdd} through 100 ohm, so it is high in the
* operating point and from time zero, as a pin strapped to the supply is; AUTO is strapped low; EN
* rises at 20 ns and CLK runs at 16 MHz, each with 0.5 ns edges through 100 ohm; the detector's
* output is held low (no IF). With AUTO low the band bit is BAND at once, before and after EN.
* BSEL is loaded by 0.25 pF, the boundary's estimate of the band switch's gate; LOCK by 0.1 pF.
* One transient of 300 ns. Prints bsel_min_frac, BSEL's lowest level over [10, 300] ns over VDD
* (at least 0.9: the band bit stayed high), and lock_max_frac, LOCK's highest level there over VDD.
.include spice/cicsom_bsdrv.spice

VSUP vdd 0 DC {vdd}
* pins through 100 ohm
VBD bdx 0 DC {vdd}
RBD bdx band 100
VAU aux 0 DC 0
RAU aux auto 100
VEN enx 0 PULSE(0 {vdd} 20n 0.5n 0.5n 1 2)
REN enx en 100
VCK ckx 0 PULSE(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
RCK ckx clk 100
* the detector's output: no IF
VDET det 0 DC 0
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
.save v(bsel) v(lock) v(vdd)

.control
tran 0.1n 300n 0 0.5n
let vddv = v(vdd)[0]
meas tran bsel_min min v(bsel) from=10n to=300n
meas tran lock_max max v(lock) from=10n to=300n
let bsel_min_frac = bsel_min/vddv
let lock_max_frac = lock_max/vddv
print bsel_min_frac lock_max_frac
.endc
.end
