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
XRDC VQ DC GND rppd w=3u l=0.9u         ; 100 ohm, with XCDC keeps 80 GHz off the quiet rail
XCDC DC GND cap_cmim w=25u l=25u        ; 0.94 pF
XRD VB DUM GND rppd w=1u l=3.7u
XRED ED GND GND rppd w=10u l=0.5u
XCED ED GND cap_cmim w=25u l=25u

* RESONATOR
* MIM on both windings holds the pair's junction share of the tank capacitance near half, so
* the HBT corners move the tank less. The low impedance keeps the core swing near 0.15 V a side.
XCPP CP GND cap_cmim w=6u l=6u          ; 55 fF each side of the primary
XCPN CN GND cap_cmim w=6u l=6u
XCSP SP GND cap_cmim w=8.9u l=8.9u      ; 120 fF each side of the secondary
XCSN SN GND cap_cmim w=8.9u l=8.9u
XRS SP SN GND rppd w=4u l=1.27u         ; 100 ohm, holds k.Qs under 1 for a single phase zero

* WIRE LOADS
XWE E GND cparasitic c=2f
XWET ET GND cparasitic c=2f
XWINJ INJ GND cparasitic c=5f
XWDUM DUM GND cparasitic c=5f
XWED ED GND cparasitic c=2f
XWDC DC GND cparasitic c=2f

.ends orpid_divider
