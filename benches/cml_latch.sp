.subckt cml_latch VDDL GND CKP CKN D DB Q QB

* LOADS
XRLQ VDDL Q GND rsil w=1u l=13u         ; 100 ohm, 0.2 V swing at 2 mA
XRLQB VDDL QB GND rsil w=1u l=13u

* TRACKING PAIR
XQD QB D track GND npn13G2 Nx=1         ; 2 mA when switched, ikf is 2.25 mA
XQDB Q DB track GND npn13G2 Nx=1

* LATCHING PAIR
XQH QB Q hold GND npn13G2 Nx=1
XQHB Q QB hold GND npn13G2 Nx=1

* CLOCK PAIR
* The clock is AC coupled. A direct connection at the buffer's VDDL - 0.2 V common mode would
* forward-bias these base-collector junctions, whose collectors sit near VDDL - VBE.
XCCP CKP clock_p cap_cmim w=7u l=7u     ; 74 fF, passes 80 % of the clock to the base
XCCN CKN clock_n cap_cmim w=7u l=7u
XRCP clock_bias clock_p GND rppd w=0.5u l=5.5u ; 3 kohm
XRCN clock_bias clock_n GND rppd w=0.5u l=5.5u
XQCP track clock_p common GND npn13G2 Nx=1 ; 1 mA at balance
XQCN hold clock_n common GND npn13G2 Nx=1

* CLOCK BASE BIAS
* Splits VDDL - VBE about evenly between the clock pair and the tail, which both sit near 0.3 V
* at 1.62 V and -40 C.
XRKT VDDL clock_bias GND rppd w=1u l=8.2u ; 2.2 kohm
XQK clock_bias clock_bias bias_emitter GND npn13G2 Nx=1 ; 0.2 mA diode
XRKB bias_emitter GND GND rppd w=1u l=10.1u ; 2.7 kohm

* TAIL MIRROR
XRREF VDDL tail_base GND rppd w=1u l=6.65u ; 1.8 kohm, 0.5 mA reference at 1.8 V
XQREF tail_base tail_base ref_emitter GND npn13G2 Nx=1
XRRE ref_emitter GND GND rppd w=2u l=0.5u ; 100 ohm, four times the tail's
XQT common tail_base tail_emitter GND npn13G2 Nx=4 ; 2 mA, four times the reference
XRTE tail_emitter GND GND rppd w=8u l=0.5u ; 25 ohm

* WIRE LOADS
XWQ Q GND cparasitic c=2f
XWQB QB GND cparasitic c=2f
XWTRACK track GND cparasitic c=2f
XWHOLD hold GND cparasitic c=2f
XWCP clock_p GND cparasitic c=5f
XWCN clock_n GND cparasitic c=5f
XWCOMMON common GND cparasitic c=2f

.ends cml_latch
