.subckt orpid_tank CP CN CT SP SN ST

* PRIMARY, 175 pH differential
* Each centre-tapped winding is two halves coupled by 0.6, so the common mode at 2f sees
* only (1 - 0.6) of a half. Halves are oriented so that differential current enters every dot.
LPA CP PA 54.6p
RPA PA CT 1.83         ; Q = 12 at 40 GHz
RPB CT PB 1.83
LPB PB CN 54.6p

* SECONDARY, 140 pH differential
LSA SP SA 43.7p
RSA SA ST 1.46         ; Q = 12 at 40 GHz
RSB ST SB 1.46
LSB SB SN 43.7p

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
