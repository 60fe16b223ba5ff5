.subckt orpid_tank CP CN CT SP SN ST

* PRIMARY, 172 pH differential
* Each centre-tapped winding is two halves coupled by 0.6, so the common mode at 2f sees
* only (1 - 0.6) of a half. Halves are oriented so that differential current enters every dot.
LPA CP PA 53.8p
RPA PA CT 1.80         ; Q = 12 at 40 GHz
RPB CT PB 1.80
LPB PB CN 53.8p

* SECONDARY, 140 pH differential
LSA SP SA 43.6p
RSA SA ST 1.46         ; Q = 12 at 40 GHz
RSB ST SB 1.46
LSB SB SN 43.6p

* HALF COUPLING
KPP LPA LPB 0.6
KSS LSA LSB 0.6

* PRIMARY TO SECONDARY, k = 0.55 differential
* Loading the secondary keeps k.Qs under 1, so the tank phase has one zero near 40 GHz.
KA LPA LSA 0.55
KB LPB LSB 0.55
KAX LPA LSB 0.33
KBX LPB LSA 0.33

.ends orpid_tank
