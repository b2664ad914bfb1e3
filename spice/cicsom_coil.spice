* cicsom_coil: lumped model of the 2 nH differential coil (not drawn; Magic extracts no inductance).
* The specification fixes it: two halves of 0.625 nH coupled with k = 0.6, so the differential
* inductance is 2*0.625*(1 + 0.6) = 2.0 nH, and 1.53 ohm in each half gives Q = 10 at 2.44 GHz
* (w*2 nH / (2*1.53 ohm) = 10.0). Coupling the halves (design-review finding R8) pushes the common-mode
* resonance up: the common mode sees 0.625*(1 - 0.6) = 0.25 nH per half.
* Ports: TP, TN the tank ends; CT the centre tap, tied to VDD at the top level.
.subckt cicsom_coil TP TN CT
* L1 runs TP -> CT and L2 runs CT -> TN, so a differential current (in at TP, out at TN) flows
* into both dotted ends and the mutual inductance adds.
L1 TP n1 0.625n
R1 n1 CT 1.53
L2 n2 TN 0.625n
R2 CT n2 1.53
K1 L1 L2 0.6
.ends cicsom_coil
