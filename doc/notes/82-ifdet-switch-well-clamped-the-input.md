# 82: the start switches' n-well on the stage output clamped the input

**Seen.** At ff_hot, with the wrong band's beats (150 and 190 MHz, 60 and 19 mV at IFOUT), the
limiter's last output sat 0.35 V above its trip point on average (mean 1.33 V against 0.98 V) and the
discriminator's node 0.26 V above its rest, within about 40 mV of the hysteresis stage's threshold
(scratch run); the last stage's input averaged 0.61 V against its 0.98 V trip point and swung below
VSS.

**Cause.** The start switch across each bias resistor was a pfet with its n-well tied to the stage's
output. Its input-side diffusion is then a diode to the output: when the input rises more than
about 0.5 V above the output (the two swing in antiphase at large levels) it conducts and pulls the
input's charge away, shifting the stage's bias, so the limited beat came out with a duty cycle far
from half and its mean moved the discriminator toward its threshold. A mean that follows the beats'
40 MHz envelope is the false count of design-review finding R24.

**Fix.** The switches' n-wells at VDD: no diffusion can forward-bias, and the switch still conducts
26 kohm at mid-supply at ss_cold for w=2 (survey run; w=1 is used). The same case then moves the discriminator by tens of
mV only (bench ifdet, twotone_max_per_window 0 at the three corners).
