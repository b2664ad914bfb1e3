cicsom noise estimate: spot noise figure from the 50 ohm source to the tank, and the sensitivity
* An ESTIMATE of the receiver's noise figure. ngspice has no periodic noise analysis and its devices
* are silent in transient, so this is the small-signal .noise of the linear path that the RF takes
* before it mixes: the 50 ohm source, the input buffer (termination, DC block, common-source
* cascode) biased by the real tail block, and the tank it drives. Not in it: the core's switching
* and mixing (the folding of the noise at f_LO - f_IF, the image, onto the IF: up to 3 dB more for
* a single-sideband signal, since the Q = 10 tank barely filters the image 80 MHz away), the
* cross-coupled pair's negative resistance and its own noise, the tail's noise, the varactors' loss,
* the IF amplifier. The figure is therefore optimistic: what the core and the mixing add comes on
* top of it.
* Expect about 9.7 dB at tt (note 65): the shunt 50 ohm termination alone makes F = 2 (3 dB), the
* common-source device at gm = 29 mS behind it adds 4 gamma / (gm 50 ohm 0.92^2) = 3.3 gamma with the
* kit's gamma of about 1.6 at 2.44 GHz, and the coil's loss (307 ohm) adds 1.7.
*
* Circuit: RFIN from a 50 ohm source (VSRC, AC 1, in series with RSRC); the buffer's bias VBN from
* cicsom_tail with the bench's 50 uA into IBIAS (an ideal, noiseless source, as the bench's; the
* tail's own devices and resistors make their noise) and EN high through 100 ohm, as in
* bench/cicsom_frame.inc;
* TP into the coil model (centre tap at VDD) with a stand-in for the core's capacitance on each side.
* The stand-in: the coil's differential inductance is 2 * 0.625 nH * (1 + 0.6) = 2.0 nH, so each
* side resonates against 1.0 nH to the centre tap's virtual ground: C = 1/((2 pi 2.44 GHz)^2 1.0 nH)
* = 4.255 pF a side. TP already holds the buffer's ~60 fF (bench/inbuf.sp's ctp_ff, 58-62 fF over
* the corners), so CTP is 60 fF less. The stand-ins are ideal, lossless and noiseless capacitors:
* they stand for the core, whose loss and noise are not in the estimate (a kit MIM would add a
* bottom-plate load that the real core does not have). The tank's loss is the coil's (Q = 10,
* 307 ohm in parallel, differential), and the coil's resistors make their thermal noise.
* Output: the tank's differential voltage v(tp,tn).
*
* Noise factor, with the reference temperature T0 = 290 K by definition (the corner's .temp sets
* the devices' noise and the simulated source's; the reference is not the corner's):
*   H     the gain from the source's EMF to v(tp,tn), onoise_spectrum / inoise_spectrum
*         (checked against an .ac at 2.44 GHz)
*   F     = 1 + (S_out - S_src) / (4 k T0 50 |H|^2)
*         S_out the total output noise density, S_src the simulated 50 ohm source resistor's own part
*         (onoise_rsrc, at the corner's temperature): the added noise over the source's at 290 K.
*   At 290 K this is S_out / S_src. The deck checks S_src = 4 k T 50 |H|^2 with T the corner's.
*   sens  = -174 dBm/Hz (10 log10(k T0 / 1 mW) = -173.98) + NF + 10 log10(BW) + SNR,
*         BW = 1 MHz (IF bandwidth) and SNR = 10 dB (demodulator), both assumed here.
* Prints:
*   nf_db            NF at 2.44 GHz, dB
*   nf_band_max_db   largest NF over 2.40-2.48 GHz (the RF 40 MHz above a 2.44 GHz LO, and its image), dB
*   nf_nocoil_db     NF at 2.44 GHz with the coil's own noise left out (the buffer alone), dB
*   gain_db          20 log10 |v(tp,tn) / EMF| at 2.44 GHz, dB
*   f_tank_ghz       frequency of the largest |v(tp,tn)| (the stand-in tank's resonance), GHz
*   noise_src_pct, noise_term_pct, noise_cs_pct, noise_coil_pct: shares of the output noise at
*                    2.44 GHz (source at the corner's temperature), %: source, the 50 ohm
*                    termination (res_generic_po), the common-source device, the coil
*   sens_dbm         sensitivity at nf_bw_hz and nf_snr_db, dBm
*   nf_bw_hz, nf_snr_db, nf_t0_k   the assumed IF bandwidth, SNR and the reference temperature
* Checks (a failed one prints its reason and no figure, and ends ngspice with exit code 1):
*   the gain from .noise and from .ac agree to 0.5 %; the source's simulated noise gives back the
*   corner's temperature to 0.5 %; the termination's noise is its resistance's (its share over the
*   source's = 50 / R_term to 5 %, R_term measured with 10 mV DC across it at the corner: the kit's
*   generic poly makes noise); the high-resistance poly
*   bias feed makes noise (res_high_po, > 0); no named part reads negative, nor the rest (the kit's
*   nfet_g5v0d10v5 reads negative when fully on; none is used here).
* Tool notes: the solver must stay ngspice's default sparse one; KLU breaks .noise, so no
* "option klu" here. The last argument of noise (1) makes ngspice keep each device's spectrum.
* No res_xhigh_po is in the path (it can lose its noise and temperature coefficient in ngspice).
* In the control block comparisons are written gt, ge, le and "and": a bare > is ngspice's output
* redirection. Values pass between analyses as variables (set), not by plot names, whose numbers
* shift with the analyses before them (note 66).

.include spice/cicsom_inbuf.spice
.include spice/cicsom_tail.spice
.include spice/cicsom_coil.spice

* per-side tank capacitance for 2.44 GHz on 1.0 nH, and the buffer's own on TP
.param ctank = {1/((2*3.14159265358979*2.44e9)**2*1.0e-9)}
.param cbuf = 60f

VDD vdd 0 {vdd}
* bench bias: 50 uA into IBIAS; EN high through 100 ohm (as bench/cicsom_frame.inc)
IIB 0 ibias 50u
VEN enx 0 {vdd}
REN enx en 100
XTAIL ibias en vbn vtg vdd 0 cicsom_tail
* the source: EMF AC 1 behind 50 ohm
VSRC src 0 DC 0 AC 1
RSRC src rfin 50
XIN rfin tp vbn vdd 0 cicsom_inbuf
XCOIL tp tn vdd cicsom_coil
* the core's capacitance, stand-in (see the header)
CTP tp 0 {ctank - cbuf}
CTN tn 0 {ctank}

.control
let kb = 1.380649e-23
let t0 = 290
let bw = 1e6
let snr = 10
* the termination's resistance at the corner's temperature, from 10 mV DC across it (the MIM blocks
* DC to the gate, so nothing else moves; the instance's own resistance reads at its tnom)
alter vsrc dc = 0.01
op
let rterm = v(rfin)/((0.01 - v(rfin))/50)
set rterm = "$&rterm"
alter vsrc dc = 0
op
let tsim = @rsrc[temp] + 273.15
set tsim = "$&tsim"
* --- the gain and the tank's resonance by .ac ---
ac lin 1 2.44e9 2.44e9
let ha = mag(v(tp,tn)/v(src))
set ha = "$&ha"
ac lin 501 2.2e9 2.7e9
let vm = mag(v(tp,tn))
let atpk = vm ge vecmax(vm)
let fpk = 1e-9*mean(atpk*real(frequency))/mean(atpk)
set fpk = "$&fpk"
* --- noise, 2.40 to 2.48 GHz in 10 MHz steps: index 4 is 2.44 GHz ---
noise v(tp,tn) vsrc lin 9 2.40e9 2.48e9 1
* noise leaves the integrated plot current; the spectra are the plot before it
setplot previous
let h2 = (onoise_spectrum/inoise_spectrum)^2
let sout = onoise_spectrum^2
let ssrc = onoise_rsrc^2
let sterm = onoise_r.xin.xrt.rsky130_fd_pr__res_generic_po^2
let scs = onoise.m.xin.xmcs.msky130_fd_pr__nfet_01v8^2
let sca = onoise.m.xin.xmca.msky130_fd_pr__nfet_01v8^2
let scoil = onoise_r.xcoil.r1^2 + onoise_r.xcoil.r2^2
let sbias = onoise_r.xin.xrb.rbody^2 + onoise_r.xin.xrb.rhead^2
let srest = sout - ssrc - sterm - scs - sca - scoil
* the source's part at T0 = 290 K, and the noise factor across the band
let nref = 4*kb*t0*50*h2
let fac = 1 + (sout - ssrc)/nref
let facnc = 1 + (sout - ssrc - scoil)/nref
let nf = 10*log10(fac[4])
let nfmax = 10*log10(vecmax(fac))
let nfnc = 10*log10(facnc[4])
let gain = 20*log10($ha)
let ftank = $fpk
let sens = 10*log10(kb*t0/1e-3) + nf + 10*log10(bw) + snr
let psrc = 100*ssrc[4]/sout[4]
let pterm = 100*sterm[4]/sout[4]
let pcs = 100*scs[4]/sout[4]
let pcoil = 100*scoil[4]/sout[4]
* --- checks: each 1 when it holds ---
* the gain from .noise against the .ac's
let ok_gain = abs($ha/sqrt(h2[4]) - 1) le 0.005
* the source's simulated noise gives back the corner's temperature
let ok_temp = abs(ssrc[4]/(4*kb*50*h2[4])/$tsim - 1) le 0.005
* the termination (res_generic_po) makes 50 ohm's thermal noise: its share over the source's is 50/R
let ok_term = abs((sterm[4]/ssrc[4])*($rterm/50) - 1) le 0.05
* the bias feed (res_high_po) makes noise
let ok_bias = sbias[4] gt 0
* nothing reads negative: the named parts, and the rest (bias chain, tail)
let ok_pos = (vecmin(ssrc) ge 0) and (vecmin(sterm) ge 0) and (vecmin(scs) ge 0) and (vecmin(sca) ge 0) and (vecmin(scoil) ge 0) and (vecmin(sbias) ge 0) and (vecmin(srest) ge -1e-3*vecmax(sout))
let ok = ok_gain and ok_temp and ok_term and ok_bias and ok_pos
* figures only when every check holds (a check that cannot be evaluated does not hold)
if ok
  set nf_db = "$&nf"
  set nf_band_max_db = "$&nfmax"
  set nf_nocoil_db = "$&nfnc"
  set gain_db = "$&gain"
  set f_tank_ghz = "$&ftank"
  set noise_src_pct = "$&psrc"
  set noise_term_pct = "$&pterm"
  set noise_cs_pct = "$&pcs"
  set noise_coil_pct = "$&pcoil"
  set sens_dbm = "$&sens"
  echo "nf_db = $nf_db"
  echo "nf_band_max_db = $nf_band_max_db"
  echo "nf_nocoil_db = $nf_nocoil_db"
  echo "gain_db = $gain_db"
  echo "f_tank_ghz = $f_tank_ghz"
  echo "noise_src_pct = $noise_src_pct"
  echo "noise_term_pct = $noise_term_pct"
  echo "noise_cs_pct = $noise_cs_pct"
  echo "noise_coil_pct = $noise_coil_pct"
  echo "sens_dbm = $sens_dbm"
  echo "nf_bw_hz = 1e6"
  echo "nf_snr_db = 10"
  echo "nf_t0_k = 290"
else
  echo "noise: error: a check failed (1 = holds): gain $&ok_gain, temperature $&ok_temp, termination $&ok_term, bias feed $&ok_bias, none negative $&ok_pos"
  quit 1
end
.endc

.end
