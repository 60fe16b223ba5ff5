.subckt orpid_tank CP CN CT SP SN ST

* PRIMARY, 192 pH differential
* Both windings are tuned on the drawn core, 12% above the first cut's, so that twice the
* free-running frequency stays under 89 GHz at fast_cold. The compact core carries about half of
* the older drawing's wiring and left the tank that much higher.
* Each centre-tapped winding is two halves coupled by 0.6, so the common mode at 2f sees
* only (1 - 0.6) of a half. Halves are oriented so that differential current enters every dot.
LPA CP PA 59.9p
RPA PA CT 2.01          ; Q = 12 at 40 GHz
RPB CT PB 2.01
LPB PB CN 59.9p

* SECONDARY, 153 pH differential
LSA SP SA 47.9p
RSA SA ST 1.60          ; Q = 12 at 40 GHz
RSB ST SB 1.60
LSB SB SN 47.9p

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
