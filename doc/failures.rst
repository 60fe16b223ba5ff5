Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that
stands in the sources now. Runs named here are the scratch and bench runs of this first cut.

First tank far above its band
-----------------------------

- **Seen:** the first hand-sized tank (300 pH primary, no MIM on it) free-ran at 56.5 GHz
  instead of 40 GHz.
- **Cause:** the pair, the output buffer and the wiring put about 30 fF differential on the
  primary, half of the 53 fF that the sizing assumed.
- **Fix:** the tank was sized again on a linear model with the measured capacitance, and then
  by transient runs at tt.

Common mode at twice the output frequency pushed the tail over 1.5 V
--------------------------------------------------------------------

- **Seen:** the tail npn13G2 reached 1.76 V collector to emitter at tt while locked, and the
  tank nodes swung 1.1 to 2.6 V at 78.5 GHz common mode.
- **Cause:** the first tank model left the two halves of each centre-tapped winding uncoupled,
  so the tail's 2f current saw the whole half inductance in common mode. The pair's emitter
  node follows that swing whenever the class-C tail is off.
- **Fix:** each winding is modelled as two halves coupled by 0.6, as a centre-tapped spiral is,
  so the common mode sees (1 - 0.6) of a half. The tail then peaked at 1.39 V at tt.

Wrong winding orientation gave a 73 GHz oscillation
---------------------------------------------------

- **Seen:** with the coupled halves the core free-ran at 73 GHz and never locked.
- **Cause:** the second half of each winding was written from its outer end, so the
  differential current left its dot and the half coupling subtracted from the differential
  inductance.
- **Fix:** the halves are written so that differential current enters every dot. A linear AC
  run of the tank then matched the uncoupled model's differential impedance exactly.

Dummy tail over 1.5 V
---------------------

- **Seen:** the dummy tail, collector at VCC, sat at 1.69 V; with a plain collector resistor it
  then swung from 0.15 to 1.68 V at fast_cold.
- **Cause:** a collector at VCC, and then a resistor-loaded collector that amplified the 80 GHz
  drive at the dummy's base.
- **Fix:** a 380 ohm rppd drops the collector to about the tail's own Vce, and a 0.94 pF
  cap_cmim holds it still at 80 GHz.

Base-bias sink over 1.5 V
-------------------------

- **Seen:** the npn13G2 that sinks the output buffer's base-bias current sat at 1.49 V at tt
  and 1.78 V at fast_cold.
- **Cause:** its collector is the base-bias node, 0.2 V below VCC.
- **Fix:** a 3 kohm rppd in series with its collector takes 0.3 V at 0.1 mA.

Injection buffer saturated at slow_hot
--------------------------------------

- **Seen:** at slow_hot the injection pair's collectors sat at 0.32 V with the bases at 0.89 V.
- **Cause:** the VBE-tracking quiet rail falls to 0.69 V hot, the PTAT current rises, and the
  rsil loads rise by 30% with temperature. The first emitter resistors (15 ohm) also gave
  4.2 mA instead of 2.9 mA.
- **Fix:** the emitter resistors follow the bias design (24.4 ohm, 2.2 mA at 27 C) and the
  loads are rppd, whose resistance hardly moves with temperature.

Tank moved down 9% at slow_hot
------------------------------

- **Seen:** at slow_hot the core free-ran at 37.3 GHz against 41 GHz at tt, so 83 GHz was out
  of lock while tt held 66 to 95 GHz.
- **Cause:** the primary's capacitance was almost all junction and diffusion capacitance of
  the HBTs, which rises by up to 17% at the slow HBT corner and further when hot.
- **Fix:** MIM capacitors were added on the primary and the secondary's were doubled, with the
  windings halved, so the junction share is about half. The lower tank impedance also brings
  the core swing down towards the planned weak oscillation and the tail's peak Vce with it.
  Every inductance was then scaled by 0.93 to centre the corners.

Lower lock edge at tt above 70 GHz
----------------------------------

- **Seen:** the whole signoff run of the first cut bisected the lower edge at tt to 72.1 GHz,
  against at most 70 GHz. The upper edge is 93.9 GHz.
- **Cause:** the lock range at tt is about 22 GHz wide, and its lower end is tied to the 83 GHz
  point at slow_hot, where the tank sits 9% lower.
- **Attempts**, each run as lockpts in scratch at 7 ns:

  1. Windings 7% larger (L x 1.0 of the halved tank): 70 GHz held at tt, but 83 GHz lost at
     slow_hot (14 slips).
  2. Windings x 0.93 with the secondary resistor lowered to 70 ohm for a flatter phase: 70 GHz
     still lost at tt (25 slips), 83 GHz held at slow_hot.
  3. Windings x 0.93 with the injection caps raised from 0.3 to 0.45 pF: the edge stays between
     71 and 72 GHz at tt, and 83 GHz holds at slow_hot. The injection strength does not set
     this edge.

- **Status:** unmet and pending. The lock range must widen, not move. The tank's second mode sits
  out of band (k = 0.55 against a loaded secondary Q near 3), so the phase is not flattened in
  band. A lower k with both modes inside the band is the next tank iteration.
