* cicsom_bsdrv: the band-select logic's boundary, hand-written CMOS.
* Inputs: CLK, EN, AUTO and BAND (the macro's pins, 1.8 V CMOS, driven through 100 ohm with 0.5 ns
* edges in the benches) each pass two inverters to CLKD, END, AUTOD and BANDD, which the logic's
* adc_bridges read (vdd/3, 2 vdd/3): the pins see one small gate, the bridges a driven node.
* Outputs: BSELD and LOCKD come from the logic's dac_bridges (0.1 ns edges); each passes two tapered
* inverters to BSEL, the gate of the core's band switch and its bias inverter, and to LOCK, the
* macro's pin into 0.1 pF. Both within 0.5 ns (10-90 %) at every corner, by bench bsdrv.
*
* Loads, estimated from spice/cicsom_core.spice: BSEL drives XSW (nfet_01v8 w=100 l=0.15 nf=20) whose
* source and drain sit on the band MIMs (0.6 pF each, to the tank), about 126 fF of gate oxide
* (100 x 0.15 um at 8.4 fF/um2) plus overlap and fringe (about 0.3 fF/um a side, 60 fF) and its
* channel's share of the MIMs in series while it turns on, plus XMBP/XMBN (3 fF) and the wire: about
* 0.25 pF by this estimate. For 0.5 ns (2.2 R C) into 0.25 pF the last stage needs R_on below 900 ohm
* at ss_cold (1.62 V, -40 C). A first cut of nfet w=6 / pfet w=14 gave 0.15 ns at ss_cold against the
* core itself (bench bsdrv), so the gate loads less than estimated, and its pfet leaked about 0.7 uA at
* ff_hot: half of it (n 3 / p 7) is used. Standard-V_t devices throughout.
* Ports: CLK EN AUTO BAND (pins), CLKD END AUTOD BANDD (to the logic), BSELD LOCKD (from the logic),
* BSEL (to the core's BAND), LOCK (pin), VDD, VSS.
.subckt cicsom_bsdrv CLK EN AUTO BAND CLKD END AUTOD BANDD BSELD LOCKD BSEL LOCK VDD VSS

* ---- wire-load estimates (schematic only; dropped once drawn) ----
* the pins' wires into the block, the block to the logic's bridges, BSEL to the core (about 150 um
* of metal 2), LOCK to the pin
CwCLK CLK VSS 5f
CwEN EN VSS 5f
CwAU AUTO VSS 5f
CwBD BAND VSS 5f
CwCKD CLKD VSS 5f
CwEND END VSS 5f
CwAUD AUTOD VSS 5f
CwBDD BANDD VSS 5f
CwBS BSEL VSS 30f
CwLK LOCK VSS 10f

* ---- input buffers: two minimum inverters each (pfet 2x for a mid-supply threshold); each pin sees
* about 2 fF of gate ----
XCP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCP2 CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEP2 END ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2 END ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAP1 AUTOB AUTO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN1 AUTOB AUTO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAP2 AUTOD AUTOB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN2 AUTOD AUTOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP1 BANDB BAND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 BANDB BAND VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP2 BANDD BANDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 BANDD BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- BSEL driver: taper of about 5 ----
* pre-driver n 0.6 / p 1.5: loads the dac_bridge like a real gate (about 3 fF) and drives the last
* stage's 10 um of gate (about 20 fF) in about 0.2 ns at ss_cold
XSP1 BSB BSELD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSN1 BSB BSELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* last stage n 3 / p 7: into the band switch's gate within 0.5 ns at ss_cold (bench bsdrv)
XSP2 BSEL BSB VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XSN2 BSEL BSB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- LOCK driver: 0.1 pF plus the wire ----
* pre-driver n 0.5 / p 1.2; last stage n 2.5 / p 6: R_on about 1.5 kohm at ss_cold, 2.2 R C = 0.36 ns
XLP1 LKB LOCKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.78 ps=2.78
XLN1 LKB LOCKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP2 LOCK LKB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLN2 LOCK LKB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends cicsom_bsdrv
