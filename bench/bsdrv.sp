cicsom bsdrv: the logic's boundary, edges into the real loads and static current
* XBS (cicsom_bsdrv) with its real loads: BSEL on the core's BAND port (XCORE, cicsom_core: the band
* switch XSW with its MIMs and bias network, the tank ends at VDD as the coil's centre tap holds them,
* the tail off), LOCK into 0.1 pF; the pins CLK, EN, AUTO, BAND from 0.5 ns edges through 100 ohm;
* BSELD and LOCKD from 0.1 ns edges as the logic's dac_bridges drive them; CLKD..BANDD open (the
* adc_bridges draw nothing). One transient of 430 ns on a 2 ps step: every input high from 10 ns, low
* from 210 ns. Prints the 10-90 % rise and fall times of BSEL and LOCK and of the input buffers' outputs
* (ns), the delays from the inputs' 50 % to the outputs' 50 % (ns), and the block's own supply current
* with every input at a rail, averaged over [180, 205] ns (high) and [395, 420] ns (low) (uA): the
* band switch's source and drain settle through the core's 60 kohm and 0.6 pF (36 ns), and BSEL
* supplies the gate's share of that for about 150 ns (4 uA 20 ns after the edge at tt).
.include spice/cicsom_bsdrv.spice
.include spice/cicsom_core.spice

VSUP vs 0 DC {vdd}
VSNS vs vdda 0
* pins through 100 ohm, 0.5 ns edges
VCK ckx 0 PULSE(0 {vdd} 10n 0.5n 0.5n 200n 500n)
RCK ckx clk 100
VEN enx 0 PULSE(0 {vdd} 10n 0.5n 0.5n 200n 500n)
REN enx en 100
VAU aux 0 PULSE(0 {vdd} 10n 0.5n 0.5n 200n 500n)
RAU aux auto 100
VBD bdx 0 PULSE(0 {vdd} 10n 0.5n 0.5n 200n 500n)
RBD bdx band 100
* the logic's outputs: ideal, 0.1 ns edges (the dac_bridges of the macro)
VBS bseld 0 PULSE(0 {vdd} 10n 0.1n 0.1n 200n 500n)
VLK lockd 0 PULSE(0 {vdd} 10n 0.1n 0.1n 200n 500n)
XBS clk en auto band clkd end autod bandd bseld lockd bsel lock vdda 0 cicsom_bsdrv
* the core's supply apart from the block's (VSNS carries only the block's current)
VCOR vcor 0 DC {vdd}
* loads: the core's band bit (BAND port), the tank ends at VDD, varactor levels at typical values,
* tail off (VTG at VSS; CS held by 1 Mohm); LOCK's 0.1 pF
XCORE vcor vcor cs vti vbd bsel 0 vcor 0 cicsom_core
VVTI vti 0 1.0
VVBD vbd 0 1.4
RCS cs 0 1meg
CLK0 lock 0 0.1p

.control
tran 2p 430n 0 2p
let v10 = 0.1*v(vs)[0]
let v50 = 0.5*v(vs)[0]
let v90 = 0.9*v(vs)[0]
meas tran bsel_r10 when v(bsel)=v10 rise=1
meas tran bsel_r90 when v(bsel)=v90 rise=1
meas tran bsel_f90 when v(bsel)=v90 fall=1
meas tran bsel_f10 when v(bsel)=v10 fall=1
meas tran lock_r10 when v(lock)=v10 rise=1
meas tran lock_r90 when v(lock)=v90 rise=1
meas tran lock_f90 when v(lock)=v90 fall=1
meas tran lock_f10 when v(lock)=v10 fall=1
let bsel_rise_ns = (bsel_r90 - bsel_r10)*1e9
let bsel_fall_ns = (bsel_f10 - bsel_f90)*1e9
let lock_rise_ns = (lock_r90 - lock_r10)*1e9
let lock_fall_ns = (lock_f10 - lock_f90)*1e9
let edge_max_ns = max(max(bsel_rise_ns, bsel_fall_ns), max(lock_rise_ns, lock_fall_ns))
* delays, 50 % to 50 %
meas tran td_bsel_r trig v(bseld) val=v50 rise=1 targ v(bsel) val=v50 rise=1
meas tran td_bsel_f trig v(bseld) val=v50 fall=1 targ v(bsel) val=v50 fall=1
meas tran td_lock_r trig v(lockd) val=v50 rise=1 targ v(lock) val=v50 rise=1
meas tran td_clk_r trig v(clk) val=v50 rise=1 targ v(clkd) val=v50 rise=1
meas tran td_clk_f trig v(clk) val=v50 fall=1 targ v(clkd) val=v50 fall=1
* the input buffers' output edges (bridges read them at vdd/3 and 2 vdd/3)
meas tran ck_r10 when v(clkd)=v10 rise=1
meas tran ck_r90 when v(clkd)=v90 rise=1
meas tran en_r10 when v(end)=v10 rise=1
meas tran en_r90 when v(end)=v90 rise=1
let clkd_rise_ns = (ck_r90 - ck_r10)*1e9
let end_rise_ns = (en_r90 - en_r10)*1e9
let td_bsel_ns = max(td_bsel_r, td_bsel_f)*1e9
let td_lock_ns = td_lock_r*1e9
let td_clk_ns = max(td_clk_r, td_clk_f)*1e9
* static current, every input at a rail
let isup = i(vsns)
meas tran ih avg isup from=180n to=205n
meas tran il avg isup from=395n to=420n
let static_high_ua = ih*1e6
let static_low_ua = il*1e6
let static_ua = max(abs(static_high_ua), abs(static_low_ua))
print bsel_rise_ns bsel_fall_ns lock_rise_ns lock_fall_ns edge_max_ns td_bsel_ns td_lock_ns td_clk_ns clkd_rise_ns end_rise_ns static_high_ua static_low_ua static_ua
.endc
.end
