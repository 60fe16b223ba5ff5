.subckt orpid_bias VCC GND IBIAS VB VQ

* PIN HOLD
* The pin sits at VB less one VGS, so the sink's own output conductance no longer turns the
* supply into bias current.
XMNC cascode_gate VB IBIAS GND sg13_lv_nmos w=10u l=1u ng=1      ; short, so its gate capacitance does not take XCFF's current

* SUPPLY FEED-FORWARD
* The mirror gates and their wiring carry about 0.12 pF to ground. Left alone, XMPIN supplies its
* charge as VCC moves, and the mirror copies that into every bias current. XCFF brings the same
* charge from VCC through the held pin and XMNC, so the gates follow VCC instead. It is sized for
* the drawn core's wiring. A sink with more than about 0.2 pF on the pin takes part of the
* current and gives back part of the ripple.
XCFF IBIAS VCC cap_cmim w=9u l=9u                                 ; 0.12 pF, bottom plate on VCC to keep the pin light

* START-UP
* VB and the pin hold need each other, and the tail filters hold VB low for microseconds through
* a resistor. XMSU draws mirror current until VB turns XMSD on.
XRSU VCC start GND rppd w=0.5u l=95u                             ; 50 kohm
XMSD start VB GND GND sg13_lv_nmos w=2u l=0.5u ng=1
XMSU cascode_gate start GND GND sg13_lv_nmos w=4u l=0.5u ng=1    ; small, its drain sits on the mirror input

* INPUT MIRROR
* Low-voltage cascode: XRCG sets the cascode gates one IR below the mirror gate, which leaves
* about 0.1 V across every mirror device at every corner.
XMPIN input_mid mirror_gate VCC VCC sg13_lv_pmos w=48u l=0.5u ng=24
XMPINC mirror_gate cascode_gate input_mid VCC sg13_lv_pmos w=12u l=0.5u ng=6    ; quarter width, keeps ground-side Cgd off the mirror
XRCG mirror_gate cascode_gate GND rppd w=1u l=10u                ; 2.7 kohm
XMPREF ref_mid mirror_gate VCC VCC sg13_lv_pmos w=240u l=0.5u ng=120            ; 5:1, 0.5 mA reference at 27 C
XMPRC ref cascode_gate ref_mid VCC sg13_lv_pmos w=60u l=0.5u ng=30
XMPU pullup_mid mirror_gate VCC VCC sg13_lv_pmos w=192u l=0.5u ng=96            ; 4:1 pull-up for VB, also charges the tail filters at power-up
XMPUC VB cascode_gate pullup_mid VCC sg13_lv_pmos w=48u l=0.5u ng=24
XMPQ quiet_gate mirror_gate VCC VCC sg13_lv_pmos w=48u l=0.5u ng=24    ; no cascode, the quiet stack reaches 1.45 V at slow_cold

* BETA HELPER
* A PMOS follower hangs ref 0.6 V below VB instead of a VGS above it, so the mirror keeps its
* cascode at the slow_cold ripple trough. XMCL only conducts while ref is above VB at power-up,
* where it holds the reference npn13G2 under 1.5 V and charges the base line from XMPREF.
XQREF ref VB ref_emitter GND npn13G2 Nx=1                        ; 0.5 mA, close to the loads' current density
XRREF ref_emitter GND GND rppd w=2u l=0.9u                       ; 150 ohm, little degeneration so the loads do not amplify reference error
XMH GND ref VB VB sg13_lv_pmos w=80u l=0.4u ng=20                ; own n-well on VB, wide so ref keeps 0.19 V over the emitter at slow_hot
XMCL ref ref VB GND sg13_lv_nmos w=100u l=0.4u ng=10              ; wide, its VGS at the start-up surge keeps the reference under 1.5 V at fast_cold
XRZ ref comp GND rppd w=1u l=19u                                 ; 5 kohm
XCC comp GND cap_cmim w=12.5u l=12.5u                            ; 0.23 pF dominant pole
XCVB VB GND cap_cmim w=18u l=18u                                 ; 0.5 pF

* QUIET RAIL
XMQ VCC follower_gate VQ GND sg13_lv_nmos w=264u l=0.4u ng=44    ; 44 fingers for 4.4 mA, small enough to keep Cgd ripple low
XMQD quiet_gate quiet_gate stack_mid GND sg13_lv_nmos w=6u l=0.4u ng=1  ; one XMQ finger, same density at 100 uA
XQQD stack_mid stack_mid stack_low GND npn13G2 Nx=1              ; VBE sets VQ
XRQ stack_low GND GND rppd w=2u l=0.5u                           ; 100 ohm, 10 mV lift with a low stack impedance
XCQG quiet_gate GND cap_cmim w=15u l=15u                         ; 0.34 pF, larger slows the rail start-up

* SUPPLY FILTER
* XMPQ runs near triode at the slow_cold trough, so the stack carries the ripple. The filter
* carries no DC current and costs no headroom.
XRQF quiet_gate follower_gate GND rppd w=1u l=4u                  ; 1 kohm, with the stack's 1.5 kohm a 13 ns pole
XCQF1 follower_gate GND cap_cmim w=35u l=35u                      ; 1.8 pF each, 5.5 pF in all, large against XMQ's gate-drain capacitance to VCC
XCQF2 follower_gate GND cap_cmim w=35u l=35u
XCQF3 follower_gate GND cap_cmim w=35u l=35u

* RAIL CHARGE
* XMPQ alone would take about 80 ns to charge the filter. XMQC charges it from VCC while start
* is high, and XRRU releases XMQC slowly after start falls, so the filter reaches the stack at
* the slow corners. At fast_cold VQ overshoots by about 0.3 V, and the stack takes it back by
* 35 ns.
XRRU VCC run GND rppd w=0.5u l=95u                                ; 50 kohm
XMRI run start GND GND sg13_lv_nmos w=2u l=0.5u ng=1
XMQC follower_gate run VCC VCC sg13_lv_pmos w=16u l=0.5u ng=4

.ends orpid_bias
