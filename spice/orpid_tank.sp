.subckt orpid_tank CP CN CT SP SN ST

* PRIMARY, 171 pH differential
* Both windings sit 2% under their schematic tuning, because the drawn core's wiring pulls the
* tank down and the slow_hot free-running frequency with it.
* Each centre-tapped winding is two halves coupled by 0.6, so the common mode at 2f sees
* only (1 - 0.6) of a half. Halves are oriented so that differential current enters every dot.
LPA CP PA 53.5p
RPA PA CT 1.79         ; Q = 12 at 40 GHz
RPB CT PB 1.79
LPB PB CN 53.5p

* SECONDARY, 137 pH differential
LSA SP SA 42.8p
RSA SA ST 1.43         ; Q = 12 at 40 GHz
RSB ST SB 1.43
LSB SB SN 42.8p

* HALF COUPLING
KPP LPA LPB 0.6
KSS LSA LSB 0.6

* PRIMARY TO SECONDARY, k = 0.4 differential
* With the 70 ohm secondary load k.Qs is about 0.8, so the two modes merge into one phase zero
* and the phase stays flat over the band. The cross terms are 0.6 k, as the half coupling gives.
KA LPA LSA 0.4
KB LPB LSB 0.4
KAX LPA LSB 0.24
KBX LPB LSA 0.24

.ends orpid_tank
