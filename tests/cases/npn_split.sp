.subckt npn_split C B E GND
XTAIL C B E GND npn_split_tail
XQS C B GND GND npn13G2 Nx=1
.ends npn_split

.subckt npn_split_tail C B E GND
XQ C B EQ GND npn13G2 Nx=4
XRE EQ E GND rppd w=1u l=3.7u
.ends npn_split_tail
