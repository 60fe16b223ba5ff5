.subckt orpid_outbuf VCC GND INP INN OUTP OUTN TB OBB

* BASE BIAS
* OBB follows VCC through one resistor, so the bases ride 0.2 V below the supply and its ripple.
XROBB VCC OBB GND rppd w=1u l=6.5u      ; 1.76 kohm, 0.19 V at the core's 0.1 mA sink
XRBP OBB BP GND rppd w=0.5u l=5u        ; 2.7 kohm, 20 times the base node's reactance at 40 GHz
XRBN OBB BN GND rppd w=0.5u l=5u

* INPUT COUPLING
* These caps sit on the tank and are kept below a 7 um side on purpose.
* A larger cap raises the tank load above the 15 fF the tank was tuned with.
XCCP INP BP cap_cmim w=4.2u l=4.2u      ; 27 fF, about 14 fF seen from the tank
XCCN INN BN cap_cmim w=4.2u l=4.2u

* DIFFERENTIAL PAIR
XQP OUTN BP E GND npn13G2 Nx=2          ; 4 mA when fully switched, ikf is 4.5 mA
XQN OUTP BN E GND npn13G2 Nx=2

* LOADS
XRLP VCC OUTP GND rsil w=2u l=27u       ; 98 ohm, 0.2 V drop at balance
XRLN VCC OUTN GND rsil w=2u l=27u

* TAIL
XRTB TB tail_base GND rppd w=1u l=1u    ; 330 ohm, keeps the pair's second harmonic off the bias line
XQTAIL E tail_base ET GND npn13G2 Nx=4  ; 4 mA
XRET ET GND GND rppd w=40u l=0.685u     ; 6.2 ohm, 4 mA from the shared base line at 27 C

* WIRE LOADS
XWBP BP GND cparasitic c=5f
XWBN BN GND cparasitic c=5f
XWE E GND cparasitic c=2f
XWTB tail_base GND cparasitic c=2f
XWET ET GND cparasitic c=2f

.ends orpid_outbuf
