* wiring reader case, a capacitor line cut short
.subckt orpid_core VCC GND INP INN IBIAS CP CN SP SN TB OBB
Cw0 CN CP 2e-15
Cw1 CP GND
.ends orpid_core
