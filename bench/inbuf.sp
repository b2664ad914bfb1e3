cicsom_inbuf block bench: transconductance into TP, input match, TP capacitance, current, headroom
* RFIN from a 50 ohm source (EMF AC 1). TP held by a 0 V source VTP from VDD (the coil's centre tap
* stand-in), whose current is the injected current. Bias stand-in: 50 uA from VDD into a diode
* nfet_01v8 w=4 l=0.5, as in the tail block.
* Prints:
*   gm_ms      |i(TP)| / |v(RFIN)| at 2.44 GHz, mS
*   s11_db     20 log10 |2 v(RFIN)/v(SRC) - 1| at 2.44 GHz (50 ohm source)
*   ctp_ff     Im(Y_TP)/(2 pi f) at 2.44 GHz with AC on VTP and the source quiet, fF
*   idd_ma     current from VDD into the block (supply pin and TP), bias stand-in excluded, mA
*   sat_min_mv least vds - vdsat over the block's MOSFETs, worse of TP = VDD and TP = VDD - 0.45 V, mV
*   idd_off_ua current from VDD into the block with VBN forced to 0 V (EN low), uA

.include spice/cicsom_inbuf.spice

VDD  vdd 0 {vdd} AC 0
VDDB vddb 0 {vdd}
* TP = VDD + v(VTP): 0 V here, -0.45 V (the swing's bottom) in the second operating point
VTP  tp vdd DC 0 AC 0
IREF vddb vbn 50u
XMB  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* pulls VBN to VSS only in the last operating point (EN low)
RVBN vbn 0 1e12
VSRC src 0 DC 0 AC 1
RSRC src rfin 50

XDUT rfin tp vbn vdd 0 cicsom_inbuf

.control
* least vds - vdsat of the block's devices into m_sat (V); diodes included
* (nfets: vds - vdsat; pfets: |vds| - |vdsat|). Figures pass between analyses as variables.
* --- operating point, TP at VDD ---
op
let idd = -i(vdd)*1e3
set idd_ma = "$&idd"
let m_sat = 10
foreach d xmcs xmca xmd xmnr
  let s = @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
  if s < m_sat
    let m_sat = s
  end
end
foreach d xmpd xmpm
  let s = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  if s < m_sat
    let m_sat = s
  end
end
set m_top = "$&m_sat"
* --- operating point, TP at the swing's bottom (VDD - 0.45 V) ---
alter vtp dc = -0.45
op
let m_sat = $m_top
foreach d xmcs xmca xmd xmnr
  let s = @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
  if s < m_sat
    let m_sat = s
  end
end
foreach d xmpd xmpm
  let s = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  if s < m_sat
    let m_sat = s
  end
end
let sat = 1e3*m_sat
set sat_min_mv = "$&sat"
alter vtp dc = 0
* --- RF drive: transconductance and input match ---
ac lin 1 2.44e9 2.44e9
let gm = 1e3*mag(i(vtp))/mag(v(rfin))
let s11 = 20*log10(mag(2*v(rfin)/v(src) - 1))
set gm_ms = "$&gm"
set s11_db = "$&s11"
* --- TP admittance: AC 1 V on TP, source quiet ---
alter @vsrc[acmag] = 0
alter @vtp[acmag] = 1
ac lin 1 2.44e9 2.44e9
let ctp = 1e15*imag(-i(vtp)/v(tp))/(2*pi*2.44e9)
set ctp_ff = "$&ctp"
* --- EN low: VBN forced to VSS ---
alter rvbn = 1e-3
op
let ioff = -i(vdd)*1e6
set idd_off_ua = "$&ioff"
echo "gm_ms = $gm_ms"
echo "s11_db = $s11_db"
echo "ctp_ff = $ctp_ff"
echo "idd_ma = $idd_ma"
echo "sat_min_mv = $sat_min_mv"
echo "idd_off_ua = $idd_off_ua"
.endc

.end
