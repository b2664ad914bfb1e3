# 67: the source's 290 K and the termination's resistance at the corners

**Seen.** Two first attempts at the noise factor's reference, in bench/noise.sp:
- the source resistor at the reference temperature by `RSRC src rfin 50 temp=16.85` raised its
  noise by 5.6 % at tt (27 C) where 290 K should lower it by 3.4 %;
- the check that the termination makes its resistance's thermal noise, with the resistance read
  as `@r.xin.xrt.rsky130_fd_pr__res_generic_po[resistance]`, failed at ss_cold and ff_hot: 58.25
  ohm read at ss_cold against 55.0 ohm that the noise showed.

**Cause.** Under signoff's hsa compatibility mode the instance's temp was taken as an offset from
the circuit's temperature (43.85 C). The resistor's resistance parameter reads the kit's value at
its model tnom (30 C), not at the corner's temperature; in the circuit it is 55.0 ohm at -40 C,
which 10 mV DC across it showed, and which the noise matched.

**Fix.** The source stays at the corner's temperature and the 290 K reference comes from the gain:
F = 1 + (S_out - S_src) / (4 k 290 K 50 ohm |H|^2), |H| from onoise / inoise and checked against an
.ac to 0.5 %, S_src checked against 4 k T 50 |H|^2 at the corner's own T to 0.5 %. The
termination's resistance is measured with 10 mV DC across it (the MIM blocks DC from the gate);
its noise then matches 50 / R_term to better than 1 % at all three corners.
