.subckt orpid_tank CP CN CT SP SN ST

* PRIMARY, 186 pH differential
* Both windings are 8.5% larger than for the previous drawing, so that twice the
* free-running frequency stays inside 70 to 89 GHz from slow_hot (about 70.4 GHz) to fast_cold
* (about 88.6 GHz), a window that leaves only 0.4 GHz at each end.
* Each centre-tapped winding is two halves coupled by 0.6, so the common mode at 2f sees
* only (1 - 0.6) of a half. Halves are oriented so that differential current enters every dot.
LPA CP PA 58.0p
RPA PA CT 1.94          ; Q = 12 at 40 GHz
RPB CT PB 1.94
LPB PB CN 58.0p

* SECONDARY, 148 pH differential
LSA SP SA 46.4p
RSA SA ST 1.55          ; Q = 12 at 40 GHz
RSB ST SB 1.55
LSB SB SN 46.4p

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
