# 65: noise figure of the input path near 10 dB, not 3-6 dB

**Seen.** The first run of bench/noise.sp (schematic input buffer and tail, the coil model, ideal
capacitors for the core; `signoff sim signoff/dev_noise.toml noise`) gave a spot NF at 2.44 GHz of
9.73 dB at tt, 8.48 dB at ss_cold and 10.21 dB at ff_hot, against the 3-6 dB expected for a path
whose 50 ohm termination alone costs 3 dB. Shares of the output noise at tt: the common-source
device 58.8 %, the coil 18.1 %, the source 11.0 %, the termination 10.9 %, the cascode 1.0 %, the
bias chain and the tail under 0.2 %. The deck's checks all held (gain by .noise and by .ac, the
source's noise giving back the corner's temperature, the termination's noise its resistance's),
so the figure is the circuit's and not the bench's.

**Cause.** A shunt-terminated common-source input cannot reach 3-6 dB at this transconductance.
Referred to the gate, the source's noise is divided by 2 (the termination) and by 0.92 (the DC-block
MIM against the gate), so
F = 1 + R_s/R_term + 4 gamma / (gm R_s 0.92^2) + F_coil = 2 + 3.26 gamma + F_coil
with gm = 29.0 mS (op point at tt). The CS share over the source's, 5.35, gives the kit's gamma at
2.44 GHz as 1.64: 1.47 from the channel's thermal noise, the rest flicker noise (7.6 % of the
device's noise even at 2.44 GHz) and the body and terminal resistances. A long-channel gamma of 2/3
would still give F = 4.2 (6.2 dB) before the coil. The coil's loss, 307 ohm across the tank, adds
F_coil = 307 / (50 |H|^2) = 1.65 at |H| = 1.91 (5.64 dB from the EMF to the tank).

**Fix.** None applied: no row of the specification or of the design review asks for a noise
figure, and the buffer is sized for the lock range (inbuf_gm >= 20 mS), the match and its 2.5 mA
budget. What would move it, each to be weighed against those rows: gm of 70 mS or more at the same
topology (about 3x the current and the input capacitance, which costs match), which also shrinks the
coil's term as 1/gm^2; or an input that is not a lossy shunt termination (a common-gate or a
noise-cancelling input). The deck states the estimate and prints the shares (noise_*_pct) and the
figure without the coil's noise (nf_nocoil_db, 8.85 dB at tt) so that a later change shows where it
acts. Sensitivity at 1 MHz and 10 dB SNR: -94.3 dBm at tt, before the mixing's image folding.
