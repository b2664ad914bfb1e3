cicsom ifdet: the lock detector's front end alone, driven from IFOUT's source impedance and load
* The detector (XDET, cicsom_ifdet) hangs on IFOUT as in the macro. IFOUT's source is the IF
* amplifier's NMOS follower: 384 ohm at 40 MHz at tt once its 2 pF || 10 kohm load is taken out (the
* IF amplifier's bench with a 1 uA AC current into IFOUT: 371 ohm with the load at tt, 327 at ss_cold,
* 404 at ff_hot), so the bench drives IFOUT from 380 ohm at the follower's DC level, 0.5 V, into
* 2 pF || 10 kohm. Each tone's level is its peak at IFOUT without the detector (the source's EMF is
* scaled by |1 + 380 ohm x (1/10 kohm + j w 2 pF)| at its frequency).
* Runs (EN rises at 20 ns from an operating point with EN low, 0.5 ns edge through 100 ohm; each case
* its own transient from t = 0; 20 ps step; DET written for meas/post_ifdet.tcl):
*   AC, enabled: the low-pass (IFOUT to the first stage's coupling node N2) at 40 and 150 MHz, the
*     limiter (N2 to the last stage's output O4) at 40 MHz, the detector's input capacitance and
*     resistance at 40 MHz, and IFOUT's level with the detector over a twin without it (load_db)
*   s1m5, s50m: 40 MHz at 1.5 and 50 mV; quiet: no input; res: 40 MHz at 50 uV
*   tt150_L, tt250_L: the wrong band's beats, S = 150 or 250 MHz at L mV and S + 40 MHz 10 dB lower
*     (L = 1, 3, 10, 30, 60; design-review finding R24)
*   fm_F: 60 mV at F = 60 ... 800 MHz, 1 us each (the fastest edges DET passes: the logic's edge clock)
*   off: EN held low, 1 us; the supply current over its last 0.5 us (off_ua)
* Every case but fm_F and off lasts 1.5 us and is measured over [0.5, 1.5] us. idd_ua: the supply
* current averaged over the quiet case's measured window. Saved: only what the figures use.
.include spice/cicsom_ifdet.spice

* supply {vdd}; VSNS carries the block's own current
VSUP vs 0 DC {vdd}
VSNS vs vdda 0
* EN: 0.5 ns edges through 100 ohm, low in the operating point
VEN enx 0 PULSE(0 {vdd} 20n 0.5n 0.5n 1 2)
REN enx en 100
* IFOUT: two tones in series on the follower's DC level, through its output resistance
VT1 src m1 DC 0.5 AC 1 SIN(0.5 0 40e6 0)
VT2 m1 0 DC 0 SIN(0 0 190e6 0)
RS src ifout 380
CIF ifout 0 2p
RIF ifout 0 10k
* VIN senses the current into the detector (AC input admittance)
VIN ifout ind 0
XDET ind en det vdda 0 cicsom_ifdet
.save v(det) v(xdet.o4) v(xdet.n2) v(ifout) v(ifoutb) v(vs) i(vin) i(vsns)
* twin of IFOUT without the detector (AC only; 0.5 V DC in the transients)
VTB srcb 0 DC 0.5 AC 1
RSB srcb ifoutb 380
CIFB ifoutb 0 2p
RIFB ifoutb 0 10k

.control
set wr_singlescale
set wr_vecnames
* the supply's value, from the operating point with EN low
op
let vddop = v(vs)
setplot const
let vdd_v = op1.vddop
echo "vdd_v $&vdd_v" > ifdet.par

* ---- AC, enabled ----
alter @ven[pulse] = [ $&vdd_v $&vdd_v 0 0.5n 0.5n 1 2 ]
op
ac dec 200 1e6 1e9
let hlp = v(xdet.n2)/v(ifout)
let hlim = v(xdet.o4)/v(xdet.n2)
let yin = i(vin)/v(ifout)
let cin = imag(yin)/(2*pi*frequency)*1e15
let rin = 1/real(yin)/1e3
let hld = v(ifout)/v(ifoutb)
meas ac lpf40_db find vdb(hlp) at=40e6
meas ac lpf150_db find vdb(hlp) at=150e6
meas ac lpf250_db find vdb(hlp) at=250e6
meas ac lim40_db find vdb(hlim) at=40e6
meas ac lim150_db find vdb(hlim) at=150e6
meas ac cin_ff find cin at=40e6
meas ac rin_kohm find rin at=40e6
meas ac load_db find vdb(hld) at=40e6
let lpf_rel150_db = lpf150_db - lpf40_db
print lpf40_db lpf150_db lpf250_db lpf_rel150_db lim40_db lim150_db cin_ff rin_kohm load_db

* ---- transients from EN's rising edge at 20 ns ----
* Per case (in the order of the foreach below): the first tone's level at IFOUT (V) and frequency;
* the second tone at 10 dB below the first and 40 MHz above it in the two-tone cases (twot = 1);
* the length. The residue case (res) is 40 MHz at 50 uV.
setplot const
alter @ven[pulse] = [ 0 $&vdd_v 20n 0.5n 0.5n 1 2 ]
compose ca1 values 1.5e-3 50e-3 0 50e-6 1e-3 3e-3 10e-3 30e-3 60e-3 1e-3 3e-3 10e-3 30e-3 60e-3 60e-3 60e-3 60e-3 60e-3 60e-3 60e-3 60e-3 60e-3
compose cf1 values 40e6 40e6 40e6 40e6 150e6 150e6 150e6 150e6 150e6 250e6 250e6 250e6 250e6 250e6 60e6 80e6 100e6 150e6 200e6 300e6 500e6 800e6
compose ctwo values 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose clen values 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1.5e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6 1e-6
let k = 0
let rsrc = 380
foreach cs s1m5 s50m quiet res tt150_1 tt150_3 tt150_10 tt150_30 tt150_60 tt250_1 tt250_3 tt250_10 tt250_30 tt250_60 fm_60 fm_80 fm_100 fm_150 fm_200 fm_300 fm_500 fm_800
  let a1 = ca1[k]
  let f1 = cf1[k]
  let a2 = ctwo[k]*a1/sqrt(10)
  let f2 = f1 + 40e6
  let tstop = clen[k]
  * the source's EMF for each tone's level at IFOUT (380 ohm into 2 pF || 10 kohm)
  let e1 = a1*sqrt((1 + rsrc/10e3)^2 + (2*pi*f1*rsrc*2e-12)^2)
  let e2 = a2*sqrt((1 + rsrc/10e3)^2 + (2*pi*f2*rsrc*2e-12)^2)
  alter @vt1[sin] = [ 0.5 $&e1 $&f1 0 ]
  alter @vt2[sin] = [ 0 $&e2 $&f2 0 ]
  tran 20p $&tstop 0 20p
  set lp = $curplot
  let det = v(det)
  if k = 2
    let o4 = v(xdet.o4)
    wrdata ifdet_{$cs}.txt det o4
    let isup = i(vsns)
    meas tran idd_a avg isup from=0.5u to=1.5u
    let idd_ua = idd_a*1e6
    echo "idd_ua $&idd_ua" >> ifdet.par
    print idd_ua
  else
    wrdata ifdet_{$cs}.txt det
  end
  setplot const
  let k = k + 1
  destroy $lp
end

* ---- EN held low: the supply current once settled ----
alter @vt1[sin] = [ 0.5 0 40e6 0 ]
alter @vt2[sin] = [ 0 0 80e6 0 ]
alter @ven[pulse] = [ 0 0 20n 0.5n 0.5n 1 2 ]
tran 0.1n 1u 0 0.1n
let isup = i(vsns)
meas tran off_a avg isup from=0.5u to=1u
let off_ua = off_a*1e6
print off_ua
echo "off_ua $&off_ua" >> ifdet.par
echo "t_en_s 20.25e-9" >> ifdet.par
echo "t0_s 0.5e-6" >> ifdet.par
echo "t1_s 1.5e-6" >> ifdet.par
echo "win_s 0.5e-6" >> ifdet.par
echo "t1_fm_s 1.0e-6" >> ifdet.par
.endc
.end
