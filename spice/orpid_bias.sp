.subckt orpid_bias VCC GND IBIAS VB VQ

* INPUT MIRROR
XMPIN IBIAS IBIAS VCC VCC sg13_lv_pmos w=60u l=0.5u ng=30      ; 2u fingers for low |VT|, vdsat about 0.13 V at 78 uA
XMPREF ref IBIAS VCC VCC sg13_lv_pmos w=60u l=0.5u ng=30       ; copy of XMPIN, 0.19 V across it at slow_cold and 1.595 V
XMPQ quiet_gate IBIAS VCC VCC sg13_lv_pmos w=60u l=0.5u ng=30  ; copy of XMPIN for the quiet-rail stack

* BETA HELPER
XQREF ref VB ref_emitter GND npn13G2 Nx=1                        ; smallest device, 100 uA reference
XRREF ref_emitter GND GND rppd w=1u l=3.96u                      ; 1.09 kohm, sets VB for the load emitter resistors
XMH helper_drain ref VB GND sg13_lv_nmos w=80u l=0.4u ng=2       ; wide fingers and weak inversion keep ref low enough for XMPREF
XRHD VCC helper_drain GND rppd w=1u l=1.65u                      ; 0.5 kohm, a larger one starves the helper at start-up and VB overshoots
XCHD helper_drain GND cap_cmim w=51.6u l=51.6u                   ; 4 pF, 2 ns with XRHD, holds the drain still against the helper's Cgd
XRZ ref comp GND rppd w=1u l=19u                                 ; 5 kohm, zero near 140 MHz against the load pole at VB
XCC comp GND cap_cmim w=12.5u l=12.5u                            ; 0.23 pF dominant pole, trades start-up time for phase margin
XRBL VB GND GND rppd w=1u l=11.3u                                ; 3 kohm bleed, 0.3 mA through the helper
XCVB VB GND cap_cmim w=27u l=27u                                 ; 1.1 pF line decoupling, 0.98 pF at cap bcs

* QUIET RAIL
XMQ VCC quiet_gate VQ GND sg13_lv_nmos w=264u l=0.4u ng=44       ; 44 fingers for 4.4 mA, small enough to keep Cgd ripple low
XMQD quiet_gate quiet_gate stack_mid GND sg13_lv_nmos w=6u l=0.4u ng=1  ; one XMQ finger, same density at 100 uA
XQQD stack_mid stack_mid stack_low GND npn13G2 Nx=1              ; VBE sets VQ
XRQ stack_low GND GND rppd w=2u l=0.5u                           ; 100 ohm, 10 mV lift with a low stack impedance
XCQG quiet_gate GND cap_cmim w=15u l=15u                         ; 0.34 pF, larger slows the rail start-up

* WIRE LOADS
XWIB IBIAS GND cparasitic c=2f
XWREF ref GND cparasitic c=2f
XWVB VB GND cparasitic c=2f
XWHD helper_drain GND cparasitic c=2f
XWQG quiet_gate GND cparasitic c=2f
XWVQ VQ GND cparasitic c=2f

.ends orpid_bias
