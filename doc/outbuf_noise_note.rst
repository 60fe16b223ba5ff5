Output buffer noise floor
=========================

We ran ``benches/outbuf_noise.sp``, a ``.noise`` run of the output buffer at its DC operating
point, as ``signoff sim signoff/orpid.toml outbuf_noise --corner CORNER``. The buffer sees 110 ohm
for the tank, takes TB from the bias block and OBB from the core's resistor, and drives the bench
latch. The floor is L = Sv/A^2 against a carrier of 0.40 V peak, or against the corner's extracted
swing with ``--at carrier=0.347`` (slow_hot) and ``--at carrier=0.3275`` (fast_cold). This is a
small-signal estimate, because ngspice has no periodic noise analysis.

========== ================================ ==================== =======================
Corner     Noise at 39.25 GHz (nV/sqrt(Hz)) L at 0.40 V (dBc/Hz) L at own swing (dBc/Hz)
========== ================================ ==================== =======================
tt         4.14                             -159.7               -159.7 (default)
fast_cold  3.35                             -161.5               -159.8
slow_hot   4.21                             -159.6               -158.3
========== ================================ ==================== =======================

- At 37 and 41.5 GHz the floor moves by 0.1 to 0.3 dB, higher at 37 GHz.
- At tt the pair makes 66% of the noise power, the two 55 ohm tank resistors 20% and the rsil
  loads 9% (a scratch run of the deck with a noise summary).
- A lone rppd and a lone rsil give 4kT Re(Z) at 0.1 and 39.25 GHz, and a lone npn13G2 at 16 uA
  gives 2qIc within 1% (scratch decks at tt, not kept).
- The bench's TB lacks the core's base currents. The load drop agrees with the whole orpid's
  operating point (schematic core) within 1 mV at tt and fast_cold, but at slow_hot it is 0.690 V
  against 0.625 V, and 70 uA drawn from TB closes that gap and costs 0.24 dB (scratch runs).
