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
XRLP VCC OUTP GND rsil w=2u l=36u       ; 131 ohm, for 400 mVpp at the slow_cold upper lock point
XRLN VCC OUTN GND rsil w=2u l=36u

* TAIL
XRTB TB tail_base GND rppd w=1u l=1u    ; 330 ohm, keeps the pair's second harmonic off the bias line
XCTB tail_base GND cap_cmim w=58u l=58u ; 5 pF, 96 MHz pole against supply ripple on TB
XQTAIL E tail_base ET GND npn13G2 Nx=8  ; half the density, so its current follows Vce and heating less
XRET ET GND GND rppd w=40u l=1.9u       ; 12 ohm, 5.2 mA at 27 C, twice the old degeneration

* WIRE LOADS
XWBP BP GND cparasitic c=5f
XWBN BN GND cparasitic c=5f
XWE E GND cparasitic c=2f
XWTB tail_base GND cparasitic c=2f
XWET ET GND cparasitic c=2f

.ends orpid_outbuf
