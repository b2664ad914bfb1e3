* The sources and loads of the macro's ports for a device XDUT on the nets vdd 0 rfin ibias vtune en
* band auto clk ifout lomon lock, and the coil that the macro instantiates: the part of the bench
* frame (bench/cicsom_frame.inc) that the model's core run (bench/model_core.sp) shares with it.
* The parameters and control sources are those that bench/cicsom_frame.inc describes.
.include spice/cicsom_coil.spice
* Supply {vdd} through 0.1 ohm, with an optional ripple of vrip at 5 MHz from trip.
* VPUSH (0 V) lets a deck step the supply (core_push).
VSUP vsup0 0 sin({vdd} {vrip} 5meg {trip} 0)
VPUSH vsup vsup0 0
RSUP vsup vdd 0.1
* Bench bias: 50 uA into IBIAS.
IIB 0 ibias 50u
* Tune through 1 kohm.
VTUN vtun 0 {vtune}
RTUN vtun vtune 1k
* EN and BAND with 0.5 ns edges through 100 ohm; EN starts low, so the operating point has EN low.
VEN enx 0 pulse(0 {vdd} {ten} 0.5n 0.5n 1 2)
REN enx en 100
* BAND is a pulse source held at its level, so that a deck's channel search (bench/channel.inc) can
* re-time it with alter and switch the band with a real 0.5 ns edge.
VBD bdx 0 pulse({band*vdd} {band*vdd} 0 0.5n 0.5n 1 2)
RBD bdx band 100
* AUTO through 100 ohm (a pulse source held at its level, like BAND's, so a deck can re-time it).
VAU aux 0 pulse({auto*vdd} {auto*vdd} 0 0.5n 0.5n 1 2)
RAU aux auto 100
* CLK: the chip's 16 MHz reference, 0.5 ns edges, through 100 ohm, running from t = 0.
VCK ckx 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
RCK ckx clk 100
* RF port: a 50 ohm source whose EMF is twice the available peak voltage (V_av = sqrt(2*50*P)).
VFC fc 0 0
VAC vac 0 0
VAR var 0 0
VTC tco 0 {tcar}
BSRC rfx 0 V = 2*v(vac)*sin(2*pi*v(fc)*(time-v(tco))) + 2*v(var)*sin(2*pi*(v(fc)+{fif})*(time-v(tco)))
RSRC rfx rfin 50
* Loads of the specification: the IF's next stage and the LO monitor's.
CIF ifout 0 2p
RIF ifout 0 10k
CLO lomon 0 0.5p
* LOCK's load.
CLCK lock 0 0.1p
