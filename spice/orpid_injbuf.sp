.subckt orpid_injbuf GND INP INN VB VQ INJ DUM

* INPUT COUPLING AND TERMINATION
XCIP INP BP cap_cmim w=15u l=15u        ; 0.34 pF, 6 ohm at 80 GHz
XCIN INN BN cap_cmim w=15u l=15u
XRTP BP VB GND rppd w=10u l=3.3u       ; 100 ohm a side and the base feed, 12% more K hot than a matched 50 ohm
XRTN BN VB GND rppd w=10u l=3.3u

* COMMON-EMITTER PAIR
XQIP CP BP EP GND npn13G2 Nx=4          ; 2.2 mA each, fully switched by 0 dBm
XQIN CN BN EN GND npn13G2 Nx=4
XREP EP GND GND rppd w=10u l=0.67u      ; 24.4 ohm, 2.2 mA from the shared base line
XREN EN GND GND rppd w=10u l=0.67u

* LOADS ON THE QUIET RAIL
XRLP VQ CP GND rppd w=10u l=2.05u       ; 60 ohm, rppd so the drop does not grow 30% hot as rsil would
XRLN VQ CN GND rppd w=10u l=2.05u

* COUPLING TO THE TAIL AND ITS DUMMY
XCCP CP INJ cap_cmim w=14.1u l=14.1u    ; 0.3 pF
XCCN CN DUM cap_cmim w=14.1u l=14.1u

.ends orpid_injbuf
