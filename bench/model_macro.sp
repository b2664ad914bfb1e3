cicsom model: the whole macro's locked phase with the carrier at f_free and at f_free + 2 MHz
* What the Adler model is judged against (row model_phase, design-review finding R8). Run by
* models/model_bench.tcl after $SIGNOFF_HEADER and $SIGNOFF_NETLIST. One run of the whole macro
* from EN (20 ns): the channel (bench/channel.inc); a -30 dBm carrier at f_free (rounded to 10 kHz),
* settled and measured (bench/model_settle.inc); then the carrier moved to f_free + 2 MHz with a
* new phase origin, settled and measured. No RF. The locked phase offset at 2 MHz is the second
* phase minus the first (models/model_bench.tcl takes the angles).
* Step pinned at 8 ps, as in every whole-macro bench (doc/notes 16).
.param vtune=0.8 band=0 auto=0 ten=20n vrip=0 trip=0 tcar=0 fif=40meg
.include bench/cicsom_frame.inc
.save v(xdut.tp) v(xdut.tn) v(xdut.cs) v(enx)
.tran 8p 6u 0 8p
.control
let ms_fif = 40e6
let vav = sqrt(100*1e-3*10^(-30/10))
.include bench/channel.inc
let vd = v(xdut.tp) - v(xdut.tn)
meas tran ffree_amp max vd from=$&t_free0 to=$&t_free1
echo "chan $&ch_ok $&ch_band $&ch_vt $&ffree"
let tcar = t_free1
let side = 0
while side < 2
  let dfhz = 2e6*side
  let fcar = floor((ffree + dfhz)/1e4 + 0.5)*1e4
  alter vtc dc = $&tcar
  alter vfc dc = $&fcar
  alter vac dc = $&vav
  let ms_tag = side
  let ms_tmin = 400n
  let ms_tmax = 1.5u
.include bench/model_settle.inc
  let tcar = ms_tn
  let side = side + 1
end
let simus = time[length(time)-1]*1e6
echo "sim_us $&simus"
.endc
.end
