* wiring reader case, cut off before .ends
.subckt orpid_core VCC GND INP INN IBIAS CP CN SP SN TB OBB
X0 xinj_cp inj cap_cmim l=14.1u w=14.1u
Cw0 CN CP 2e-15
