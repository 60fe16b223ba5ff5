orpid output buffer additive noise
* A small-signal estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the buffer is taken at its DC operating point, where the pair sits at each zero
* crossing of the carrier, and its output noise is set against a carrier of the given amplitude.
.include spice/orpid_outbuf.sp
.include spice/orpid_bias.sp
.include benches/cml_latch.sp
.include benches/ptat_sink.sp

.param carrier=0.40       ; V peak differential at OUTP, OUTN, the tt swing of 809 mVpp
.csparam carrier={carrier}

* SUPPLY
VCC vcc 0 {vdd}

* TANK AS SEEN BY THE BUFFER
* 110 ohm differential, the extracted tank's |Z| at its phase zero near 39 GHz at tt. The
* resistors stay noisy, because they stand for the tank's own loss.
RTP inp vcc 55
RTN inn drive 55
VDRIVE drive vcc dc 0 ac 1        ; input reference for .noise

* BIAS
XBIAS vcc 0 ibias tb vq orpid_bias
XROB obb 0 0 rppd w=1u l=53.5u    ; the core's OBB sink, 14 kohm
RQ vq 0 200                       ; the injection buffer's 4.4 mA on the quiet rail

* PTAT SINK
XSINK ibias 0 ptat_sink

* DEVICE UNDER TEST
XOUT vcc 0 inp inn outp outn tb obb orpid_outbuf

* WIRE LOADS
XWTB tb 0 cparasitic c=2f
XWOBB obb 0 cparasitic c=2f
XWOUTP outp 0 cparasitic c=2f
XWOUTN outn 0 cparasitic c=2f

* LATCH LOAD ON ITS OWN SUPPLY
VLATCH vddl 0 {vdd}
XLATCH vddl 0 outp outn dl dlb ql qlb cml_latch
RDL vddl dl 1k
RDLB vddl dlb 1k
IDL dl 0 0.3m

.control
op
let output_drop = v(vcc) - v(outp)
echo "output_drop_v = $&output_drop"
noise v(outp,outn) vdrive lin 3 37e9 41.5e9
setplot noise1

* ADDITIVE FLOOR
* L = Sv/A^2: half of the one-sided density Sv is phase noise, against a carrier power of A^2/2
let density = onoise_spectrum
let phase_floor = db(density/carrier)
let noise_37 = density[0]
let noise_39p25 = density[1]
let noise_41p5 = density[2]
let floor_37 = phase_floor[0]
let floor_39p25 = phase_floor[1]
let floor_41p5 = phase_floor[2]
echo "noise_37_v_rthz = $&noise_37"
echo "noise_39p25_v_rthz = $&noise_39p25"
echo "noise_41p5_v_rthz = $&noise_41p5"
echo "floor_37_dbc_hz = $&floor_37"
echo "floor_39p25_dbc_hz = $&floor_39p25"
echo "floor_41p5_dbc_hz = $&floor_41p5"
.endc
.end
