.subckt orpid_divider VCC GND CP CN SP SN VB VQ INJ DUM

* SWITCHING PAIR
XQ1 CP CN E GND npn13G2 Nx=4            ; tail peaks reach 9 mA, ikf is 2.25 mA per Nx
XQ2 CN CP E GND npn13G2 Nx=4

* TAIL
* Its base is the injection node. The 1 kohm feed keeps the bias line from shunting the 80 GHz drive.
XQT E INJ ET GND npn13G2 Nx=4           ; 2.4 mA mean, class-C peaks near 9 mA
XRT VB INJ GND rppd w=1u l=3.7u         ; 1 kohm bias feed
XRET ET GND GND rppd w=10u l=0.5u       ; 20 ohm, sets the mean against the mirror
XCET ET GND cap_cmim w=25u l=25u        ; 0.94 pF, bypasses the degeneration at 80 GHz

* DUMMY TAIL
* Loads the buffer's other collector exactly as the tail loads the first one. It hangs from
* the quiet rail, so its collector never sits at VCC while the bias is still off at power-up.
XQD DC DUM ED GND npn13G2 Nx=4
XRDC VQ DC GND rppd w=6u l=0.88u        ; 50 ohm, with XCDC keeps 80 GHz off the quiet rail and the dummy out of saturation hot
XCDC DC GND cap_cmim w=25u l=25u        ; 0.94 pF
XRD VB DUM GND rppd w=1u l=3.7u
XRED ED GND GND rppd w=10u l=0.5u
XCED ED GND cap_cmim w=25u l=25u

* RESONATOR
* MIM on both windings holds the pair's junction share of the tank capacitance under half, so
* the HBT corners move the tank less. Each winding resonates alone near 42.5 GHz, and the
* coupling pulls the single phase zero down to about 42 GHz at tt.
XCPP CP GND cap_cmim w=7.57u l=7.57u    ; 86 fF each side of the primary
XCPN CN GND cap_cmim w=7.57u l=7.57u
XCSP SP GND cap_cmim w=11.4u l=11.4u    ; 195 fF each side of the secondary
XCSN SN GND cap_cmim w=11.4u l=11.4u
XRS SP SN GND rppd w=4u l=0.81u         ; 70 ohm, secondary Q near 2 so that k.Qs stays under 1

.ends orpid_divider
