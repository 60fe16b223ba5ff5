.subckt orpid VCC GND INP INN IBIAS OUTP OUTN

XCORE VCC GND INP INN IBIAS CP CN SP SN TB OBB orpid_core
XTANK CP CN VCC SP SN GND orpid_tank
XOUT VCC GND CP CN OUTP OUTN TB OBB orpid_outbuf

* WIRE LOADS
XWCP CP GND cparasitic c=5f
XWCN CN GND cparasitic c=5f
XWSP SP GND cparasitic c=5f
XWSN SN GND cparasitic c=5f
XWINP INP GND cparasitic c=5f
XWINN INN GND cparasitic c=5f
XWTB TB GND cparasitic c=2f
XWOBB OBB GND cparasitic c=2f
XWOUTP OUTP GND cparasitic c=2f
XWOUTN OUTN GND cparasitic c=2f

.ends orpid
