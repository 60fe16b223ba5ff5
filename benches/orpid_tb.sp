* PARAMETERS
* supply_mode: 0 steady, 1 ramp from zero, 2 through the 0.5 ohm source with optional ripple
.param fin=78.5e9 amplitude=0.4472 damping=0
.param supply_mode=0 supply_dc={vdd} ramp=2n ripple=0
.param noise=1 noise_step=4p noise_sigma=8.3u
.param ibias_tau=0
.param hold_amplitude=0 hold_cm=1.8 hold_frequency=40e9

* SUPPLY
.if (supply_mode == 1)
VSUP vcc 0 pwl(0 0 {ramp} {vdd})
.elseif (supply_mode == 2)
RSUP vsup vcc 0.5
.if (ripple > 0)
VSUP vsup 0 pulse({supply_dc - ripple/2} {supply_dc + ripple/2} 2.5n 200p 200p 4.8n 10n)
.else
VSUP vsup 0 dc {supply_dc}
.endif
.else
VSUP vcc 0 dc {supply_dc} ac 1
.endif

* INPUT, 100 ohm differential source
* 0.4472 V a side is 0 dBm available from 100 ohm. A damping (1/s) makes a decaying burst.
VIP sinp 0 sin(0 {amplitude} {fin} 0 {damping})
VIN sinn 0 sin(0 {-amplitude} {fin} 0 {damping})
RSP sinp inp 50
RSN sinn inn 50

* IBIAS SINK
VIBIAS ibias sink 0
XSINK sink 0 ptat_sink tau={ibias_tau}

* DEVICE UNDER TEST
X1 vcc 0 inp inn ibias outp outn orpid

* LATCH LOAD ON ITS OWN SUPPLY
VLATCH vddl 0 {vdd}
XLATCH vddl 0 outp outn dl dlb ql qlb cml_latch
RDL vddl dl 1k
RDLB vddl dlb 1k
IDL dl 0 0.3m

* TANK NOISE
* The tank noise bench gives 8.3 uA for one draw a picosecond. Each draw is held for noise_step
* with its sigma scaled to keep that density, because a breakpoint every picosecond set the
* transient's step and doubled its cost.
.if (noise > 0)
INOISE x1.cp x1.cn dc 0 trrandom(2 {noise_step} 0 {noise*noise_sigma*sqrt(1p/noise_step)} 0)
.endif

* TANK HELD
* For the injection measurement, sources hold CP and CN at a given amplitude and frequency.
.if (hold_amplitude > 0)
VHOLDP x1.cp 0 dc {hold_cm} sin({hold_cm} {hold_amplitude/2} {hold_frequency})
VHOLDN x1.cn 0 dc {hold_cm} sin({hold_cm} {-hold_amplitude/2} {hold_frequency})
.endif
