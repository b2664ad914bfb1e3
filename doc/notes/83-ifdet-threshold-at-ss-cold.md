# 83: the hysteresis stage missed 1.5 mV at ss_cold

**Seen.** With a 6T Schmitt trigger after one RC, its window (1.09 / 0.73 V at tt) straddled the
discriminator's rest level, so the output's rest state was whichever it last held, and the 40 MHz
swing at 1.5 mV did not reach its upper threshold (5 edges in 1 us at tt). With a divider and a
two-section RC instead, ss_cold read 0 edges at 1.5 and at 50 mV: the RC's high R and C and the
1.62 V supply shrank the 40 MHz swing at the threshold to about +0.19 V above rest, against a
threshold set about 0.23 V above.

**Cause.** The threshold above rest is a fraction of the trip point, the same at every corner,
while the 40 MHz swing after the filters falls by about 2.5 times from ff_hot to ss_cold and the
wrong band's limited beat (at ff_hot) rises; the Schmitt's own window did not track the limiter's
trip point at all.

**Fix.** Three RC sections of about 2.3 ns each (poles near 70 MHz, 40 MHz passes with less loss
than two sections at 40 MHz, 150 MHz falls as the cube), a divider that holds the rest level 8 % of
the trip point below the hysteresis inverter's threshold, hysteresis from DET through 550 kohm
(about 60 mV), and the hysteresis inverter with the limiter's W/L so that its threshold tracks the
level the limiter rests at. bench ifdet: 40 edges per us at 1.5 and at 50 mV, none with no input,
none with 50 uV, and no window with more than 0 edges in the ten two-tone cases, at tt, ss_cold and
ff_hot.
