.subckt ptat_sink SINK GND tau=0

* PTAT REFERENCE, 100 uA at 27 C
* A positive tau switches the reference on as 1 - exp(-t/tau) from zero at the start, a slow bias
* source for the start-up check. An RC behind a reference that is on at t = 0 was precharged by
* the operating point and slowed nothing.
BREF GND cascode_gate I = 100u*(temper+273.15)/300.15*(tau > 0 ? 1 - exp(-time/tau) : 1)

* LOW-VOLTAGE CASCODE MIRROR
* RSHIFT lifts the cascode gates one IR above the mirror gates, which leaves the mirror devices
* 0.11 to 0.18 V and holds the sink within 1.2% of its reference from 0.38 V up at every corner.
* A plain NMOS mirror drifted 9% per quarter volt here.
RSHIFT cascode_gate reference 1.5k
XMCR reference cascode_gate reference_mid GND sg13_lv_nmos w=40u l=1u ng=8
XMR reference_mid reference GND GND sg13_lv_nmos w=40u l=1u ng=8
XMC SINK cascode_gate mid GND sg13_lv_nmos w=40u l=1u ng=8
XMS mid reference GND GND sg13_lv_nmos w=40u l=1u ng=8

.ends ptat_sink
