cicsom_lomon block bench: gain TN -> LOMON, capacitance on TN, current on and off
* TN from a VDD-referred source (DC VDD, AC 1) through 10 ohm; LOMON into 0.5 pF. Bias stand-in:
* 50 uA from VDD into a diode nfet_01v8 w=4 l=0.5, as in the tail block; RVBN pulls VBN to VSS
* only in the second operating point (EN low).
* Prints:
*   gain_db    20 log10 |v(LOMON)/v(TN)| at 2.44 GHz
*   ctn_ff     Im(Y_TN)/(2 pi f) at 2.44 GHz, Y_TN = (current VTN delivers)/v(TN), fF
*   idd_ma     current from VDD into the block, bias stand-in excluded, mA
*   idd_off_ua the same with VBN forced to 0 V, uA
*   sat_min_mv least vds - vdsat over the block's MOSFETs at the operating point, mV

.include spice/cicsom_lomon.spice

VDD  vdd 0 {vdd} AC 0
VDDB vddb 0 {vdd}
IREF vddb vbn 50u
XMB  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
RVBN vbn 0 1e12
* TN = VDD + v(VTN), through 10 ohm
VTN  tns vdd DC 0 AC 1
RTN  tns tn 10
CL   lomon 0 0.5p

XDUT tn lomon vbn vdd 0 cicsom_lomon

.control
op
let idd = -i(vdd)*1e3
set idd_ma = "$&idd"
* least vds - vdsat of the block's devices (nfets: vds - vdsat; pfets: |vds| - |vdsat|), at the
* operating point (the CS device's margin is what the ~0.2 V output swing spends)
let m_sat = 10
foreach d xmcs xmd xmnr
  let s = @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
  if s < m_sat
    let m_sat = s
  end
end
foreach d xmpd xmpm1 xmpm2
  let s = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  if s < m_sat
    let m_sat = s
  end
end
let sat = 1e3*m_sat
set sat_min_mv = "$&sat"
ac lin 1 2.44e9 2.44e9
let g = 20*log10(mag(v(lomon)/v(tn)))
let c = 1e15*imag(-i(vtn)/v(tn))/(2*pi*2.44e9)
set gain_db = "$&g"
set ctn_ff = "$&c"
* --- EN low: VBN forced to VSS ---
alter rvbn = 1e-3
op
let ioff = -i(vdd)*1e6
set idd_off_ua = "$&ioff"
echo "gain_db = $gain_db"
echo "ctn_ff = $ctn_ff"
echo "idd_ma = $idd_ma"
echo "idd_off_ua = $idd_off_ua"
echo "sat_min_mv = $sat_min_mv"
.endc

.end
