.include orpid_injbuf.sp
.include orpid_divider.sp
.include orpid_bias.sp

.subckt orpid_core VCC GND INP INN IBIAS CP CN SP SN TB OBB

XBIAS VCC GND IBIAS TB VQ orpid_bias
XINJ GND INP INN TB VQ INJ DUM orpid_injbuf
XDIV VCC GND CP CN SP SN TB VQ INJ DUM orpid_divider

* OUTPUT BUFFER BASE-BIAS SINK
* A resistor, not an npn sink: an npn here sees the whole supply while the bias is off at
* power-up. With the buffer's 1.76 kohm from VCC it sets the bases 0.11 VCC below the supply.
XROB OBB GND GND rppd w=1u l=53.5u      ; 14 kohm, 0.11 mA at 1.8 V

.ends orpid_core
