* The RF quads of orpid_core and their coupling capacitors, drawn alone to read their wiring
.subckt rf_quads CP CN E INJ DUM DC ET ED XCP XCN BP BN EP EN GND
XQ1 CP CN E GND npn13G2 Nx=4
XQ2 CN CP E GND npn13G2 Nx=4
XQT E INJ ET GND npn13G2 Nx=4
XQD DC DUM ED GND npn13G2 Nx=4
XQIP XCP BP EP GND npn13G2 Nx=4
XQIN XCN BN EN GND npn13G2 Nx=4
XCCP XCP INJ cap_cmim w=14.1u l=14.1u
XCCN XCN DUM cap_cmim w=14.1u l=14.1u
.ends rf_quads
