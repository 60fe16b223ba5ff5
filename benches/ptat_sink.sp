.subckt ptat_sink SINK GND tau=0

* PTAT REFERENCE, 100 uA at 27 C
BREF GND reference I = 100u*(temper+273.15)/300.15
XMREF reference reference GND GND sg13_lv_nmos w=20u l=1u ng=4

* SINK
* A positive tau puts an RC between the reference and the sink's gate, a slow bias source for
* the start-up check. At tau = 0 the gate is tied straight through.
RSLOW reference gate {tau > 0 ? 10k : 1m}
CSLOW gate GND {tau > 0 ? tau/10k : 1f}
XMS SINK gate GND GND sg13_lv_nmos w=20u l=1u ng=4

.ends ptat_sink
