cicsom model: the core with its coil and loads, injected by a bench current into TP (block run of the Adler model)
* Run by models/model_bench.tcl after $SIGNOFF_HEADER, $SIGNOFF_NETLIST and a .control block that
* sets icar and irf (A): the carrier current g_inj*V_c at -30 dBm and the RF current
* g_inj_rf*V_rf at -40 dBm, from the input buffer's AC run (bench/model_inbuf.sp).
* The macro's analog blocks in the frame's sources and loads (bench/frame_ports.inc) with its RF
* source quiet: the input buffer is biased and loads TP as in the macro, but injects nothing; the
* injection is a bench current into TP (design-review finding R8: k_core is the core's lock range
* per ampere into one side, its loaded Q included). One run from EN (20 ns):
*  1. the channel (bench/channel.inc), the free-running frequency and peak swing there;
*  2. the bench carrier at f_free + 2 MHz, then at f_free - 2 MHz (each from a new phase origin),
*     with the RF current 40 MHz above it; each settled and measured (bench/model_settle.inc):
*     the locked phase of each side gives the lock range for this current, and v(CS) at 40 MHz
*     the CS node's conversion transimpedance;
*  3. currents off; the supply 50 mV down, then 50 mV up, 150 ns each, at the channel: pushing;
*  4. the free-running table: VTUNE 0, 0.6, 1.2, 1.8 V in the channel's band, then in the other,
*     150 ns each, the frequency over each segment's last 40 ns (as bench/core_push.sp).
* Prints lines for models/model_bench.tcl: "iq ..." (model_settle.inc), "push DV DF" (DF: the
* frequency less f_free), "table BAND VT F".
* Step pinned at 8 ps, as in every whole-macro bench (doc/notes 16), so that the f_free it measures
* carries the same integrator shift as the macro run's.
.param vtune=0.8 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
* The macro's analog blocks as spice/cicsom.spice wires them, without the lock detector, the logic's
* boundary and the logic (doc/notes 95): this run injects by a bench current and measures the
* core, whose band switch's gate BAND drives here through the frame's 100 ohm (the boundary's
* driver holds it at a rail in the macro). The detector loads IFOUT only (under 0.1 pF), which
* this run does not measure; without those three the run costs about 40 % less.
.subckt cicsom_analog VDD VSS RFIN IBIAS VTUNE EN BAND AUTO CLK IFOUT LOMON LOCK
XTAIL IBIAS EN VBN VTG VDD VSS cicsom_tail
XIN RFIN TP VBN VDD VSS cicsom_inbuf
XTUNE VTUNE EN VBN VTI VBD VDD VSS cicsom_tune
XCORE TP TN CS VTI VBD BAND VTG VDD VSS cicsom_core
XCOIL TP TN VDD cicsom_coil
XIF CS VTG VBN EN IFOUT VDD VSS cicsom_ifamp
XLO TN LOMON VBN VDD VSS cicsom_lomon
* CLK and AUTO end at the frame's sources; LOCK rests low
RLK LOCK VSS 1meg
.ends cicsom_analog
.include bench/frame_ports.inc
XDUT vdd 0 rfin ibias vtune en band auto clk ifout lomon lock cicsom_analog
* The bench current into TP: carrier and RF, both with the frame's phase origin VTC.
VIC vic 0 0
VIR vir 0 0
BINJ 0 xdut.tp I = v(vic)*sin(2*pi*v(fc)*(time-v(tco))) + v(vir)*sin(2*pi*(v(fc)+{fif})*(time-v(tco)))
.save v(xdut.tp) v(xdut.tn) v(xdut.cs) v(enx)
.tran 8p 8u 0 8p
.control
let ms_fif = 40e6
.include bench/channel.inc
let vd = v(xdut.tp) - v(xdut.tn)
meas tran ffree_amp max vd from=$&t_free0 to=$&t_free1
echo "chan $&ch_ok $&ch_band $&ch_vt $&ffree"
* --- 2. the bench current at +2 MHz, then -2 MHz ---
let tcar = t_free1
let side = 0
while side < 2
  let dfhz = 2e6 - 4e6*side
  let fcar = floor((ffree + dfhz)/1e4 + 0.5)*1e4
  alter vtc dc = $&tcar
  alter vfc dc = $&fcar
  alter vic dc = $&icar
  alter vir dc = $&irf
  let ms_tag = side
  let ms_tmin = 400n
  let ms_tmax = 1.5u
.include bench/model_settle.inc
  let tcar = ms_tn
  let side = side + 1
end
* --- 3. pushing at the channel, currents off ---
alter vic dc = 0
alter vir dc = 0
let tseg = tcar
let k = 0
while k < 2
  let dv = -0.05 + 0.1*k
  alter vpush dc = $&dv
  let tseg = tseg + 150n
  delete all
  stop when time > $&tseg
  resume
  let vd = v(xdut.tp) - v(xdut.tn)
  let ta = tseg - 40n
  meas tran tf1 when vd=0 rise=1 from=$&ta
  meas tran tf2 when vd=0 rise=81 from=$&ta
  * printed against f_free (six digits of a few MHz keep 1 Hz; of 2.4 GHz, only 10 kHz)
  let dfk = 80/(tf2 - tf1) - ffree
  echo "push $&dv $&dfk"
  let k = k + 1
end
alter vpush dc = 0
* --- 4. the free-running table, the channel's band first ---
let vdd_b = v(enx)[length(time)-1]
let nb = 0
let bnow = ch_band
while nb < 2
  if nb = 1
    * switch band with a 0.5 ns edge from the present time (the frame's BAND pulse, re-timed)
    let b0 = bnow*vdd_b
    let bnow = 1 - bnow
    let b1 = bnow*vdd_b
    alter @vbd[pulse] = [ $&b0 $&b1 $&tseg 0.5n 0.5n 1 2 ]
  end
  let k = 0
  while k < 4
    let vt = 0.6*k
    alter vtun dc = $&vt
    let tseg = tseg + 150n
    delete all
    stop when time > $&tseg
    resume
    let vd = v(xdut.tp) - v(xdut.tn)
    let ta = tseg - 40n
    meas tran tf1 when vd=0 rise=1 from=$&ta
    meas tran tf2 when vd=0 rise=81 from=$&ta
    let fk = 80/(tf2 - tf1)
    echo "table $&bnow $&vt $&fk"
    let k = k + 1
  end
  let nb = nb + 1
end
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
.endc
.end
