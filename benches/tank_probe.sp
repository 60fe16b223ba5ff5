* Every node gets 1 Tohm to ground, because the pinned copies left the emitter node of one
* singular at some operating points and stopped the sweep.
.option rshunt=1e12

* DIFFERENTIAL PROBE CURRENT INTO CP
IPROBE x1.cn x1.cp dc 0 ac 1

* PAIR COPIES
* Two copies of one pair transistor, pinned at its operating point, give its y21 (driven on the
* base) and y12 (driven on the collector).
.param probe_collector=1.5 probe_base=1.0 probe_emitter=0.2 probe_nx=4
VAC ac_c 0 dc {probe_collector}
VAB ac_b 0 dc {probe_base} ac 1
VAE ac_e 0 dc {probe_emitter}
XREPA ac_c ac_b ac_e 0 npn13G2 Nx={probe_nx}
VBC bc_c 0 dc {probe_collector} ac 1
VBB bc_b 0 dc {probe_base}
VBE bc_e 0 dc {probe_emitter}
XREPB bc_c bc_b bc_e 0 npn13G2 Nx={probe_nx}
