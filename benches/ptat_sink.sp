.subckt ptat_sink SINK GND tau=0

* PTAT REFERENCE, 100 uA at 27 C
BREF GND cascode_gate I = 100u*(temper+273.15)/300.15

* LOW-VOLTAGE CASCODE MIRROR
* RSHIFT lifts the cascode gates one IR above the mirror gates, which leaves the mirror devices
* 0.11 to 0.18 V and holds the sink within 1.2% of its reference from 0.38 V up at every corner.
* A plain NMOS mirror drifted 9% per quarter volt here.
RSHIFT cascode_gate reference 1.5k
XMCR reference cascode_gate reference_mid GND sg13_lv_nmos w=40u l=1u ng=8
XMR reference_mid reference GND GND sg13_lv_nmos w=40u l=1u ng=8
XMC SINK cascode_gate mid GND sg13_lv_nmos w=40u l=1u ng=8
XMS mid gate GND GND sg13_lv_nmos w=40u l=1u ng=8

* SLOW GATE
* A positive tau puts an RC between the reference and the sink's mirror gate, a slow bias source
* for the start-up check. At tau = 0 the gate is tied straight through.
RSLOW reference gate {tau > 0 ? 10k : 1m}
CSLOW gate GND {tau > 0 ? tau/10k : 1f}

.ends ptat_sink
