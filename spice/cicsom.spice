* cicsom: 2.4 GHz injection-locked self-oscillating mixer, the whole macro.
* The carrier and the RF enter at RFIN; the input buffer injects both into one side (TP) of the LC
* core; the carrier locks the core, whose own swing is the LO; the RF mixes with it in the pair, and
* the IF appears at the pair's common-source node CS; the IF amplifier takes CS against a replica and
* drives IFOUT. The LO monitor buffers TN. The band-select search: the lock detector's front end
* (cicsom_ifdet) squares the IF; the logic (rtl/cicsom_bandsel.sv, run in Icarus through ngspice's
* d_cosim) counts its edges against CLK and drives the band bit and LOCK through the boundary's
* hand-written drivers (cicsom_bsdrv), which also buffer CLK, EN, AUTO and BAND into the logic.
* The leaf blocks (cicsom_inbuf, cicsom_core, cicsom_tune, cicsom_tail, cicsom_ifamp, cicsom_lomon,
* cicsom_ifdet, cicsom_bsdrv) and the coil model (cicsom_coil) are defined in their own files; a deck
* includes them (signoff supplies the leaf cells; the coil model is included by the bench frame).
* The logic's compiled image build/logic/cicsom_bandsel.vvp is made by `make logic-cosim`.
* Ports: VDD VSS (1.62-1.98 V), RFIN (50 ohm, carrier + RF), IBIAS (50 uA in), VTUNE (0-1.8 V),
* EN (high = on), BAND (AUTO low: the band bit, 1 = low band; AUTO high: the search's first band),
* AUTO (1 = the search drives the band bit), CLK (16 MHz reference), IFOUT (2 pF || 10 kohm),
* LOMON (0.5 pF), LOCK (0.1 pF; 1 = the IF at 40 MHz +- 2 MHz for two successive 0.5 us windows).
.subckt cicsom VDD VSS RFIN IBIAS VTUNE EN BAND AUTO CLK IFOUT LOMON LOCK
XTAIL IBIAS EN VBN VTG VDD VSS cicsom_tail
XIN RFIN TP VBN VDD VSS cicsom_inbuf
XTUNE VTUNE EN VBN VTI VBD VDD VSS cicsom_tune
XCORE TP TN CS VTI VBD BSEL VTG VDD VSS cicsom_core
XCOIL TP TN VDD cicsom_coil
XIF CS VTG VBN EN IFOUT VDD VSS cicsom_ifamp
XLO TN LOMON VBN VDD VSS cicsom_lomon
XDET IFOUT EN DET VDD VSS cicsom_ifdet
XBS CLK EN AUTO BAND CLKD END AUTOD BANDD BSELD LOCKD BSEL LOCK VDD VSS cicsom_bsdrv
* The logic's boundary, the only ideal parts (architecture, "Blocks"): bridges with 0.1 ns edges
* and delays, thresholds at 1/3 and 2/3 of the supply, levels at the rails.
ABIN [CLKD END AUTOD BANDD DET] [DCLK DEN DAUTO DBAND DEDET] bs_adc
ALOG [DCLK DEN DAUTO DBAND DEDET] [DBSEL DLOCK] bs_logic
ABOUT [DBSEL DLOCK] [BSELD LOCKD] bs_dac
.model bs_adc adc_bridge in_low={vdd/3} in_high={2*vdd/3} rise_delay=0.1n fall_delay=0.1n
.model bs_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
.model bs_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cicsom_bandsel.vvp"]
.ends cicsom
