cicsom model: the input buffer's injection transconductance g_inj (block run of the Adler model)
* Run by models/model_bench.tcl after $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner's models and
* the cells), so this deck includes no cell. The buffer as the macro has it: RFIN from a 50 ohm
* source, biased by the tail block (50 uA into IBIAS, EN high), its output TP held at VDD by a 0 V
* source (the tank's centre tap at its DC level; the tank's swing is not in an AC run), whose current
* is the current injected into the tank. The source's EMF is 2 V AC, so the available peak voltage
* V_av is 1 V and |i(VTP)| is the current per volt of V_av, as the model's f_L = k_core*g_inj*V_c
* counts it. Prints g_inj_s at the carrier (2.44 GHz, the channel) and g_inj_rf_s at the RF
* (2.48 GHz, 40 MHz above), and their phases.
VDD vdd 0 {vdd}
VTP tp vdd DC 0
IIB 0 ibias 50u
VEN en 0 {vdd}
XTAIL ibias en vbn vtg vdd 0 cicsom_tail
VSRC src 0 DC 0 AC 2
RSRC src rfin 50
XIN rfin tp vbn vdd 0 cicsom_inbuf
.control
op
ac lin 1 2.44e9 2.44e9
let gc = mag(i(vtp))
let pc = ph(i(vtp))*180/pi
* figures pass between analyses as variables (a vector belongs to its analysis's plot)
set gc = "$&gc"
set pc = "$&pc"
ac lin 1 2.48e9 2.48e9
let gr = mag(i(vtp))
let pr = ph(i(vtp))*180/pi
echo "g_inj_s = $gc"
echo "g_inj_rf_s = $&gr"
echo "g_inj_ph_deg = $pc"
echo "g_inj_rf_ph_deg = $&pr"
.endc
.end
