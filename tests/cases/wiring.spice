* wiring reader case
.subckt orpid_core VCC GND INP INN IBIAS CP CN SP SN TB OBB
X0 xinj_cp inj cap_cmim l=14.1u w=14.1u
Cw0 CN CP 2e-15
Cw1 CP GND 3.5e-15
Cw2 CN GND 4.0f
Cw3 CP xdiv_e 0.5e-15
Cw4 xdiv_e GND 9e-15
Cw5 inj GND 1.25e-15
Cw6 dum GND 1.5e-15
Cw7 xinj_cp GND 2e-15
Cw8 xinj_cn GND 2e-15
Cw9 SP SN 300a
Cw10 xinj_bp GND 1e-15
Cw11 xinj_bn GND 1e-15
Cw12 xdiv_dc GND 1e-15
.ends orpid_core
