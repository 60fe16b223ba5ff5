.include orpid_injbuf.sp
.include orpid_divider.sp
.include orpid_bias.sp

.subckt orpid_core VCC GND INP INN IBIAS CP CN SP SN TB OBB

XBIAS VCC GND IBIAS TB VQ orpid_bias
XINJ GND INP INN TB VQ INJ DUM orpid_injbuf
XDIV VCC GND CP CN SP SN TB INJ DUM orpid_divider

* OUTPUT BUFFER BASE-BIAS SINK
XROB OBB COB GND rppd w=1u l=11.4u      ; 3 kohm, keeps the sink under 1.5 V collector to emitter
XQOB COB TB EOB GND npn13G2 Nx=1        ; 0.1 mA into the buffer's base feed
XREOB EOB GND GND rppd w=1u l=4.16u     ; 1.15 kohm

* WIRE LOADS
XWTB TB GND cparasitic c=2f
XWVQ VQ GND cparasitic c=2f
XWEOB EOB GND cparasitic c=2f
XWCOB COB GND cparasitic c=2f

.ends orpid_core
