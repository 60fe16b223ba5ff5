Design failures
===============

Each entry is a failure met while the prescaler was built, with its cause and the fix that
stands in the sources now. Three kinds of run made the figures below:

- **The CI run** is ``.ci/run`` on a clean clone of the first cut as committed, which runs
  ``signoff run signoff/orpid.toml`` whole (last line ``SIGNOFF OPEN``). The first whole run in
  the work tree, on the same circuits, gave the same figures.
- **The extracted run** is ``make signoff`` (``make pex``, then ``signoff run`` of
  ``signoff/orpid_core.toml`` and ``signoff/orpid.toml``, whole) in the work tree on the first
  sources that judge the drawn core on its extraction.
- **Scratch runs** are single benches started by hand from a copy of the sources with the change
  under test, at the corner named (``python3 benches/lockpts.py --process ss --vdd 1.62 --temp
  125`` and the like, lockpts shortened to 7 ns where an entry says so, and ``--extracted`` for
  the core of ``make pex``), and, for the tank's first sizing, bare ngspice decks of the core
  with ideal bias sources that are not kept. Where a scratch run stands the extraction in with
  lumped loads, these are the kit's cparasitic at the drawn core's extracted values: 15 fF on CP
  and CN each and 4 fF between them, 10 fF on SP and SN, 21 fF on E, 20 and 22 fF on INJ and
  DUM, 18 fF on each injection collector, 20 fF on BP and BN and 100 fF on TB.

The first six entries come from scratch runs.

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

- **Seen:** in scratch lockpts runs, at slow_hot the core free-ran at 37.3 GHz against 41 GHz at tt, so 83 GHz was out
  of lock while tt held 66 to 95 GHz.
- **Cause:** the primary's capacitance was almost all junction and diffusion capacitance of
  the HBTs, which rises by up to 17% at the slow HBT corner and further when hot.
- **Fix:** MIM capacitors were added on the primary and the secondary's were doubled, with the
  windings halved, so the junction share is about half. The lower tank impedance also brings
  the core swing down towards the planned weak oscillation and the tail's peak Vce with it.
  Every inductance was then scaled by 0.93 to centre the corners.

Lower lock edge at tt above 70 GHz
----------------------------------

- **Seen:** the CI run bisected the lower edge at tt to 72.1 GHz,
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
- **Fix:** the tank with one phase zero (k = 0.4, 70 ohm secondary load) reaches 67.1 GHz at tt
  in a lockrange run by hand, with the upper edge at 102.0 GHz. The pending row waits for a
  whole run.

Ripple spur over -40 dBc
------------------------

- **Seen:** the CI run gave -35.0 dBc at tt and -29.8 dBc at slow_cold, with
  lock held at 76 and 81 GHz at every corner.
- **Cause:** the spur is mostly amplitude modulation of the limiting output buffer, whose swing
  follows its tail current. The shared base line TB carries 3.7 mV of the 31.8 mV fundamental
  at tt (AC run of the supply bench), because the helper loop has no gain left at 100 MHz. AC
  runs with the helper's drain fed from a clean supply, with an ideal IBIAS sink, or with
  2 um PMOS mirrors each moved it by 25% or less. At slow_cold the turn-round PMOS also leaves
  saturation at the ripple trough (bias headroom row).
- **Attempts**, each a 40 ns ripple run at 76 GHz, tt, in scratch:

  1. A 1 kohm and 5 pF filter at the output tail's base: -40.2 dBc. The larger feed resistor
     costs the tail about 10% of its current through the base current, which slow_cold's swing
     margin cannot spare.
  2. The same with the helper drain capacitor raised from 4 to 16 pF: -41.7 dBc.
  3. The 330 ohm feed with 15 pF at the output tail's base, the same corner frequency with no
     change of bias, in a whole clean-clone CI run: -40.9 dBc at tt, -39.8 at slow_hot and
     fast_cold, -35.6 at slow_cold. The capacitor loads the base line at power-up, so the
     helper drives its reference collector up and the reference npn13G2 reached 1.59 V
     collector to emitter during the supply ramp at slow_cold (vce_max_startup failed at
     three corners) and start-up slowed to 16.9 ns.
  4. The same with 5 pF: -37.4 dBc at tt and -32.5 dBc at slow_cold, with the reference
     npn13G2 at 1.48 V during the ramp at slow_cold.

  The capacitor was taken out again, because the start-up row is binding and the spur stays
  unmet with it.

- **Split:** 40 ns ripple runs at tt, 76 GHz, with one base fed from a clean copy of the bias
  (a bench edit in scratch) gave -41.4 dBc with the output tail clean and -39.9 dBc with the
  divider tail and its dummy clean. The two shares add about in phase.
- **Second round:** the rebuilt bias (see the headroom entry) makes the base line 4.4 to 5.6 dB
  quieter at 100 MHz, and the output tail got half the density, twice the degeneration and a
  5 pF filter behind its 330 ohm feed. A ripple run at slow_cold, 76 GHz, gave -39.4 dBc (lock
  held). The same with the divider and dummy feeds split into 500 + 500 ohm around 3 pF gave
  -41.4 dBc, and with 5 pF a run at tt gave -48.0 dBc, but those filters slow start-up (next
  entries).
- **Status:** unmet and pending. Feed filters tried again on the drawn core fell short (entry
  "Feed filters short of the spur on the drawn core").
- **Now:** met at tt, slow_cold and fast_cold by the quiet bias (entry "Supply ripple copied by
  the bias mirror"). No feed or output-tail filter beyond the output tail's 5 pF stands.

Bias currents move with the supply at slow_cold
-----------------------------------------------

- **Seen:** in the CI run, the supply bench's operating points at slow_cold move the bias currents by 19.3%
  between 1.8 V and the 1.595 V ripple trough, against 2%.
- **Cause:** three effects add up. The IBIAS pin sat one PMOS VGS below VCC, so the bench's
  NMOS sink saw the whole supply step and its own output conductance moved the reference by 12%
  at slow_cold (5 to 6% at the other corners, where the PMOS had room). The turn-round PMOS had
  0.1 to 0.2 V and ran near triode. The loads then amplified the reference error 1.4 to 2.3
  times, because the reference was degenerated by 109 mV against 25 to 55 mV in the loads, and
  the tails add self-heating, whose collector voltage follows VCC.
- **Fix:** the pin is held one VGS below TB by a long NMOS (XMNC), the turn-round is a
  low-voltage cascode mirror, the beta helper is a PMOS follower that puts ref 0.6 V below VB
  (so the cascode fits at the trough), and the reference runs at 0.5 mA with 150 ohm. The output
  tail runs at half its density with twice the degeneration. The supply bench then gives 1.79%
  at slow_cold, 0.23% at tt, 2.43% at slow_hot and 1.76% at fast_cold.
- **Left:** the pin still moves 5 to 6 mV with the supply through the hold device's drain, and
  the bench sink's output conductance at 0.4 V turns that into 0.5% of reference current. The
  row holds by 0.2%.
- **Now:** XMNC is a short 10 by 1 um device fed from VCC through XCFF, the helper's follower is
  twice as wide, and the bench sink is a cascode mirror (entries "Supply ripple copied by the bias
  mirror", "Bench sink drifted with the pin voltage" and "Helper loop lost its crossing at
  slow_hot").

Start-up stuck once the pin was held
------------------------------------

- **Seen:** the first start-up run with the held pin (scratch, slow_cold) never oscillated, and
  TB rose by 20 mV in 30 ns.
- **Cause:** the pin hold needs VB, and VB needs mirror current, so the circuit rested at zero.
  A 100 kohm resistor from VCC to VB was far too weak for the base line's capacitance.
- **Fix:** XRSU, XMSD and XMSU draw mirror input current until VB turns XMSD on, and XMCL
  clamps ref to one VGS above VB, which holds the reference npn13G2 under 1.5 V during the ramp.
  An NMOS kicker from ref to VB was tried first and left a second operating point with ref at
  1.4 V, so it was taken out.

Tail filters slowed start-up
----------------------------

- **Seen:** with 5 pF (then 3 pF) behind 500 ohm in the middle of the divider tail's and the
  dummy's 1 kohm feeds and 10 pF (then 5 pF) at the output tail's base, the tail current took
  18 to 20 ns to reach 90% in scratch transients at slow_cold and slow_hot, and the reference
  npn13G2 reached 1.51 V.
- **Cause:** the base line has to charge 11 to 21 pF from the mirror's own currents.
- **Fix:** the divider and dummy feeds are back to 1 kohm with no capacitor, and only the output
  tail keeps a 5 pF filter, whose start-up does not set the core's t90. A 40 ns ripple run at tt
  with the divider filters gave -48.0 dBc at 76 GHz, so the filters are worth another look once
  the start-up has margin. With 3 pF each (and the output tail's 5 pF) the start-up bench at
  slow_cold gave t90 = 18.1 ns against 20 ns, so they were left out.

Free-running frequency too high at fast_cold
--------------------------------------------

- **Seen:** in the CI run, the start-up bench reads 93.3 GHz (twice the free-running frequency) at fast_cold,
  against at most 89 GHz. tt reads 85.8 GHz.
- **Cause:** the tank's phase zero sits above the centre of the lock range, and the fast corner
  moves it up by about 9%. The second tank mode is out of band (k = 0.55), so the phase is not
  flat around the zero.
- **Status:** unmet and pending. With the single-zero tank the startup bench, run by hand, reads
  95.4 GHz at fast_cold and 74.5 GHz at slow_hot, a spread of 0.89 to 1.14 of tt. The range at
  slow_hot is only 8.4 GHz either side of f2, because K falls hot, so f2 there cannot go lower
  while 83 GHz must hold.
- **Now:** met since the drawn core (86.2 GHz at fast_cold). The compact core raised it to
  91.4 GHz on the model bench, and windings 8.5% larger bring it back to 88.6 GHz, with slow_hot
  at 70.4 GHz (entry "Free-running frequency under 70 GHz at slow_hot").

Flat-phase tank lost 83 GHz at slow_hot
---------------------------------------

- **Seen:** the first tank with k.Qs under 1 (windings resonating alone at 39.75 GHz, primary
  200 pH with 86 fF MIM a side, secondary 160 pH with 195 fF a side, k = 0.4, 70 ohm load) held
  68 and 91 GHz at tt and 74 GHz at fast_cold, but lost 83 GHz at slow_hot (22 slips). The core
  ran on at 37.7 GHz and beat against the input. Each was a single-point lockpts run by hand.
- **Cause:** the lock window is not symmetric in tank phase. Against the tankphase AC sweep, the
  first-cut tank held lock down to +44 degrees at tt (72.1 GHz) and +50 degrees at fast_cold
  (74 GHz), but only to -22 degrees at tt (93.9 GHz) and -11 degrees at slow_hot (83 GHz). The
  new tank put 83 GHz at -15 degrees at slow_hot. The injection bench gives K = 0.76 there
  (1.19 at tt), so the atan(K / sqrt(1 - K^2/4)) limit of 40 degrees does not describe the
  upper edge.
- **Attempts**, each lockpts at 83 GHz, slow_hot:

  1. Every inductance scaled by 0.93: 10 slips.
  2. Injection coupling caps raised from 0.3 to 0.45 pF: 24 slips.
  3. k = 0.5 with k.Qs = 1 (90 ohm load, 54 and 155 fF MIM a side), phase zero at 80.5 GHz at
     tt: 30 slips, while 68 GHz still held at tt.
  4. The first tank with every inductance scaled by 0.873, so that both windings resonate alone
     near 42.5 GHz: held (0.5 degrees drift), and 68 and 91 GHz held at tt and 74 GHz at
     fast_cold.

- **Fix:** attempt 4 stands in the sources. Its windings are within 1.5% of the first cut's, so
  the change against the first cut is k (0.55 to 0.4), the secondary load (100 to 70 ohm) and
  the MIM (55 to 86 fF and 120 to 195 fF a side).

Drawn core lost lock at slow_hot
--------------------------------

- **Seen:** lockpts by hand on the extracted core held 3, 2 and 3 points at tt, slow_cold and
  fast_cold, and none at slow_hot (4, 28 and 30 slips), where the schematic without wire loads
  holds all three. At slow_cold 83 GHz slipped 17 times.
- **Cause:** the drawn core puts 18 to 23 fF of wiring on every RF net, against the 2 to 5 fF
  that the schematic estimated. The injection bench at slow_hot reads K = 0.81 on the schematic
  and 0.54 with the lumped loads. Taking the loads off INJ, DUM and the injection collectors
  alone brings it back to 0.72, taking them off BP and BN alone to 0.56, off E alone to 0.54.
  The injection path from the injection collectors through XCCP and XCCN to the tail's base is
  the long run in the drawing.
- **Attempts**, lockpts at slow_hot with the lumped loads unless an entry says otherwise:

  1. Every tank inductance and its loss resistor scaled by 0.90: 74 GHz held, 78.5 and 83 GHz
     lost (13 and 30 slips).
  2. The same with the injection coupling caps raised from 0.3 to 0.45 pF: the same (13 and 30
     slips), K 0.55 at 74 GHz.
  3. The same with the injection loads raised from 60 to 75 ohm: the same (14 and 30 slips).
  4. The quiet rail raised by a 1 kohm stack resistor (injection pair least Vce 0.21 to 0.26 V),
     with and without the 0.93 tank scale: no point held, and 74 GHz only.
  5. The tank scaled by 0.93 on the extracted core itself: 83 GHz held at slow_cold but with
     322 mVpp at the output, 74 GHz held at fast_cold, and the upper edge at tt fell to 87.5 to
     89 GHz in a lockrange run, so the range narrowed from the top as it moved up.

  6. The drawing's injection path shortened (XCCP and XCCN beside the dummy capacitor, the base
     feeds in the tail row, 1 um more clearance on RF tracks): INJ, DUM and the injection
     collectors went from 18 to 22 fF to 16 to 18 fF, K at slow_hot from 0.53 to 0.55, and
     74 GHz held there. Removing the wiring of chosen nets from copies of the extraction showed
     that CP, CN and E matter as much as the injection path: lock at slow_hot comes back only
     with both cleared.

- **Analysis with the model:** at slow_hot the model bench puts the upper edge at 73.0 GHz on the
  extracted core and at 81.4 GHz on the schematic core with no wiring at all (K 0.24 and 0.34 at
  78.5 GHz, model bench by hand at 0 dBm). Where the transistors can be compared it is pessimistic
  by 1 to 5 GHz there (74 GHz holds on the extracted core), so even no wiring leaves little
  margin, and halving the pair nets' wiring would recover roughly half of the 8.4 GHz between the
  two. The budget run shows why: ss alone takes the upper edge at tt to 79.1 GHz and 125 C alone
  to 80.7 GHz, so the slow_hot corner asks for more K than this tail and buffer give once
  anything is drawn.
- **Status:** unmet and pending. Attempt 6 stands in the drawing, and the windings sit 2% under
  their schematic tuning for the slow_hot free-running frequency. Two-row common-centroid arrays
  for the pair, the tail and the injection pair would about halve each pair net's length, and
  cap_cmim turned over would take the bottom plates off INJ, DUM, BP and BN. They were not drawn,
  because by the analysis above they would recover about half of the gap at most.
- **Now:** attempt 6's drawing and the 2% winding scale were replaced by the compact RF core and
  windings 8.5% larger (entries "The compact RF core" and "Lock at slow_hot on the integrated
  core"). Lock at slow_hot is still lost.

Helper-loop margin short on the drawn core
------------------------------------------

- **Seen:** the core's own helper-loop row read 57.8 degrees at slow_cold and 58.4 degrees at
  fast_cold on the extracted core, against at least 60.
- **Cause:** the core-alone bench loads TB with a copy of the output tail's base network, and that
  copy was still the first cut's (Nx = 4, 6.2 ohm, no capacitor), while the output tail now has
  Nx = 8, 12 ohm and 5 pF at its base.
- **Fix:** the bench carries the real network. The extracted core then gives 69.4, 69.2, 76.0 and
  116.6 degrees at slow_cold, fast_cold, tt and slow_hot, and the mirror bench on the whole
  prescaler agrees within 0.3 degrees. A larger compensation (0.35 pF and 2.1 kohm) was tried
  first and gave 68 to 69 degrees, so the first-cut compensation was kept.

Benches that probed inner nets by schematic path
------------------------------------------------

- **Seen:** with the core judged on its extraction, the mirror deck stopped with "RHS
  v(xtb_forced.xcore.xbias.ref) invalid", and the injection and tank phase benches found no tail
  or pair device.
- **Cause:** the flat extraction writes xbias_ref for xbias.ref and xdiv_xqt for xdiv.xqt.
- **Fix:** the mirror deck names the extracted net, and the benches find devices by instance
  prefix in whichever netlist they are given.

Planted helper-loop fault no longer moved its row
-------------------------------------------------

- **Seen:** the fault patch moves XCC onto VB in spice/orpid_bias.sp, which the extracted core no
  longer follows, so the row could not move.
- **Fix:** the patch moves it in the drawing too, and the fault rebuilds the extraction with
  ``make pex``. A scratch run of the patched copy gave 56.4 and 56.5 degrees at slow_cold and
  fast_cold.

Output swing under 400 mVpp at slow_cold on the drawn core
----------------------------------------------------------

- **Seen:** once 83 GHz held at slow_cold on the extracted core (windings 2% smaller, shorter
  injection path), the output there read 364 mVpp, against at least 400.
- **Cause:** 83 GHz sits near the slow_cold upper edge, where the core swings only 167 mV, and
  the output buffer no longer limits at that input.
- **Attempts**, lockpts at slow_cold on the extracted core, by hand: rsil loads 15% longer gave
  391 mVpp; 33% longer (131 ohm) gave 418 mVpp at 83 GHz.
- **Fix:** the 131 ohm loads stand in the sources. The output common mode is lower by the same
  share, which the latch's AC coupling takes.

Model edges off the transistors by up to 20%
--------------------------------------------

- **Seen:** at tt on the extracted core, the transistor lock edges are 65.9 and 89.0 GHz. The
  first phase model, driven by the tail's 2f current over its mean as K and by the small-signal
  tank phase, put them at 62.6 and 106.4 GHz (model bench by hand, ``--extracted``).
- **Cause:** the tail's ratio is not K at the fundamental. Through a switching pair only part of
  it reaches the fundamental, and the share falls with frequency.
- **Attempt 2:** K read from the pair itself with the tank held by sources at the core's
  amplitude, a beat away from half the input, so the injection's phase turns once round in 0.4 ns
  and the phase swing of the pair's current gives K (``held_drive``). The model then gave 68.7
  and 91.5 GHz, 4.2% and 2.8% off. The width was right to 1% but the band sat 2.7 GHz high.
- **Cause:** the small-signal tank phase is not the phase round the loop at full amplitude. The
  held runs show the pair's mean current and the load on it at 0.22 V lagging the small-signal
  tank by 5 to 14 degrees, most below the band.
- **Fix:** the same held runs give the loop phase at the core's amplitude (from the holding
  source's current less the pair's), and its difference from the small-signal tank phase is added
  at each drive point. The model gives 65.07 and 88.00 GHz, 1.3% and 1.1% off (model bench at tt,
  and ``signoff sim signoff/orpid.toml model --corner tt``). Neither K nor the loop phase moved by
  more than 3 degrees for core amplitudes of 0.15 to 0.40 V or for a beat of half the size.

Feed filters short of the spur on the drawn core
------------------------------------------------

- **Seen:** on the extracted core the ripple spur read -38.1 dBc at tt, -38.5 at fast_cold and
  -32.4 at slow_cold, each at 81 GHz. With the divider tail's and the dummy's feeds split into
  500 + 500 ohm around a capacitor to ground, no capacitor met -40 dBc at slow_cold and
  fast_cold while start-up stayed near 16 ns.
- **Cause:** the base line charges these capacitors from the mirror's own currents at power-up,
  as in the entry on tail filters. 3 pF of MIM in each feed added 8.5 ns to t90 at slow_cold and
  6.6 ns at slow_hot. At slow_cold most of the spur comes through the feeds. We fitted the
  three slow_cold runs below with the feeds' share scaled by the 100 MHz ripple that the supply
  bench's AC run finds on INJ and the rest held fixed. The rest comes to about -42 dBc, so
  -40 dBc would need about 17 dB of filtering in the feeds, some 20 pF. At fast_cold only a small
  share comes through the feeds: the drawn filters take 3.6 dB of ripple off INJ in the AC run
  but move the spur by 0.5 dB. With the filters in, the same AC runs put 2.3, 1.6 and 0.4 dB
  more ripple on the quiet rail VQ at tt, fast_cold and slow_cold.
- **Attempts**, each a ripple run at 76 and 81 GHz and start-up runs on the extracted core. The
  first two are scratch runs on a copy of the extraction with the filter written into its
  netlist, and the third was drawn (a branch of the sources that was not merged):

  1. 3 pF cap_cmim (44 um side): -40.0 dBc at tt, -38.9 at fast_cold and -35.2 at slow_cold,
     with t90 = 17.2 ns at slow_cold and 18.2 ns at slow_hot.
  2. 5 pF cap_cmim (57 um side): -37.1 dBc at slow_cold, with t90 = 23.3 ns there.
  3. An sg13_lv_nmos of 125 um by 2 um in 10 fingers, about 3 pF in inversion at the feed's
     0.92 to 0.96 V (tt and the cold corners). Below 0.2 V it holds less than a fifth of that at
     slow_cold, so the base line charges it faster than a MIM of the same value. Ripple gives
     -40.2 dBc at tt, -39.0 at fast_cold and -34.9 at slow_cold. t90 is 12.5, 16.8, 15.8 and
     10.9 ns at tt, slow_hot, slow_cold and fast_cold (6.7, 11.6, 8.7 and 4.9 ns without
     filters), and the highest Vce during the ramp is 1.39 V.

- **Status:** not kept. Attempt 3 was drawn and passed DRC and LVS, but it meets the spur at tt
  by 0.2 dB only, misses slow_cold and fast_cold, and costs 5 to 7 ns of start-up at every corner
  and 3.5 mVpp of the slow_cold swing (414.5 mVpp). The sources stand without the filters and the
  row stays pending. The rest of the spur at fast_cold does not come through the divider feeds,
  so that path must be found first. At slow_cold larger filters need a faster charge of the base
  line at power-up.

Two planted faults raced on the kit's PCell code
------------------------------------------------

- **Seen:** the clean-clone ``.ci/run`` with the injection-cap fault added ended ``SIGNOFF FAIL``
  on faults. The fault's ``make pex`` stopped in ``make layout``: the kit's PCell library raised
  FileNotFoundError for ``/tmp/via_stack_code_pre.py``. The same commit had passed the whole run
  in the work tree.
- **Cause:** the kit's PCell library writes its preprocessed code to a fixed name in the
  temporary folder and deletes it after loading. Both circuit faults now rebuild the drawing,
  and signoff builds them at the same time, so one KLayout deleted the file while the other read
  it.
- **Fix:** ``make layout`` gives each KLayout its own temporary folder (TMPDIR) and removes it
  after. The race did not show in four pairs of concurrent builds by hand, with or without the
  fix, so the clean-clone run is the check.

The compact RF core
-------------------

These entries come from the drawing of the RF cluster (``layout/cluster.py``), its test cell
``tests/cases/rf_quads`` extracted with ``signoff extract``, ``make pex`` of the core, and scratch
model and lockpts runs on a copy of the sources. The wiring figures are the sums that
``layout/wiring.py`` prints.

**Quad cell split in LVS.**

- **Seen:** the first extraction of the quads found 10 npn13G2 against 6 in the schematic.
- **Cause:** the dummy collector had a track above the tail quad and one between its rows, and
  each row had its own emitter tracks, and nothing joined them.
- **Fix:** the emitter tracks of both rows meet on Metal4 at the quad's edge, and the lower
  dummy collectors rise on Metal4 to the one track above the quad.

**Differential tracks side by side.**

- **Seen:** in the first quad cell CP and CN coupled 3.2 fF to each other, INJ and DUM 2.9 fF and
  the injection collectors 3.4 fF.
- **Cause:** each pair of tracks ran the full 26.8 um width 0.4 um apart.
- **Fix:** the bars of CP and CN are 3.1 um apart, INJ and DUM 2 um, and the injection pair's
  lower collectors rise on Metal4 to the tracks above the quad, so the collector tracks between
  its rows went away. The couplings fell to 1.2, 1.0 and 0.9 fF.

**Pair verticals on Metal2.**

- **Seen:** with the pair's outer verticals on Metal2 (to save two via levels at each end) E
  rose from 13.9 to 15.1 fF and its coupling to CP from 1.9 to 3.1 fF. Emitter runs down every
  column instead of straps gave 15.5 fF.
- **Cause:** the Metal2 verticals pass 0.38 um from the emitters' Metal2 in both rows.
- **Fix:** the outer verticals are Metal4 and the emitters are strapped along the rows.

**Base feed along the quad's edge.**

- **Seen:** in the first core INJ coupled 2.4 fF to ET against 1.4 fF in the quad cell.
- **Cause:** the feed XRT sat above the coupling capacitor, and its Metal4 run down to the base
  track lay 0.7 um beside the tail emitter's Metal4 join for 7 um.
- **Fix:** the feeds lie under the coupling capacitors with their terminals on the plate tab's
  via stack. With the other changes of that step INJ fell from 13.5 to 12.2 fF.

**Terminals that missed their tracks.**

- **Seen:** LVS found the end of XRLN alone, and later the end of XRDC alone.
- **Cause:** the xcn track lies 1.9 um above the top of the loads' terminals, and XRDC was
  placed 0.7 um from the Metal4 run of XCDC's landing.
- **Fix:** the injection pair's resistors sit 2.3 um higher, and XRDC is placed from the
  landing's position.

**Feed resistor too close to the cells.**

- **Seen:** DRC pSD.b (0.31 um) between XRT or XRD and the tail cells.
- **Cause:** the feed's pSD ends 0.61 um past its body, 0.12 um from the cells' rings.
- **Fix:** the feed's terminal starts 0.5 um out from the cells.

**Coupling-capacitor tab over the load.**

- **Seen:** running XCCP's top-plate tab past the top plate onto the load's terminal, to shorten
  the collector track, failed TM1.a (1.64 um) where the tab met the plate, and changed xcp by
  0.2 fF.
- **Fix:** not kept.

**Injection-cap fault on the new drawing.**

- **Seen:** the fault's ``make pex`` failed LVS with the bottom plate of the 3.3 um XCCN alone.
  Once it built, the model's upper edge at tt with the fault was 89.33 GHz, against 95.90 GHz
  without it and the row's 83 GHz.
- **Cause:** the small capacitor sat at the top of the tail, above the DUM track. The edge stays
  above 83 GHz because the cluster gained 7.9 GHz at tt.
- **Fix:** a coupling capacitor is centred on its base track when it is too small to reach it.
  **Status:** open, the fault no longer fails its row.
- **Now:** the fault leaves the capacitors at a 1.5 um side. On the final sources that takes the
  model's upper edge at tt to 81.09 GHz against 93.73 GHz without it (scratch model runs), so the
  row catches it. A 2 um side still gave 83.4 GHz.

**Wiring budget and lock at slow_hot.**

- **Seen:** CP and CN 9.3 and 9.2 fF, E 12.8 fF, INJ and DUM 11.5 and 11.8 fF and the injection
  collectors 12.0 and 12.8 fF against 8 and 10 fF. The model's edges at slow_hot are 64.40 to
  76.55 GHz, and on the transistors 78.5 GHz slips twice and 83 GHz 30 times.
- **Cause:** the cells alone carry 2.2 fF on CP and CN, 6.2 fF on E and 1.1 fF on the others,
  XCCP's bottom plate and edge about 4.5 fF on INJ, and each of the three nets must reach all
  four columns of its quad. The wiring was never the whole of the slow_hot loss.
- **Attempt:** in a scratch copy with ``XCCP INJ CP`` and ``XCCN DUM CN`` and the plates drawn the
  other way round, INJ and DUM fell to 9.4 fF, and the model's edges moved by 0.07 GHz at most
  (64.38 to 76.57 GHz at slow_hot, 65.30 to 95.97 GHz at tt).
- **Status:** open. The injection path's wiring no longer decides the upper edge.

Supply ripple copied by the bias mirror
---------------------------------------

- **Seen:** on the extracted core the ripple sideband read -38.1 dBc at tt, -32.4 at slow_cold
  and -38.5 at fast_cold. At slow_cold the supply bench put -19.0 dB of VCC on the tail base INJ
  and -16.7 dB on the quiet rail VQ at 100 MHz.
- **Cause:** the mirror gate followed VCC to 95% at 100 MHz and the cascode gate to 87%. The two
  gate nets, their wiring and the pin hold carry about 0.12 pF to ground, and at 100 MHz the
  input device XMPIN supplied that charge by changing its own current. The mirror copied the
  change into the reference, the pull-up and XMPQ, so every bias current carried it. XMPQ also
  runs near triode at the slow_cold trough, which put the stack's ripple on the follower's gate.
  We found this in scratch AC runs on copies of the extraction at slow_cold (1.62 V, ripple on
  the divider tail's emitter at 100 MHz, 2.9% for 25 mV before the change):

  - a longer XRCG (more headroom on the mirror devices) or source resistors on the mirror
    moved nothing or made it worse, so the mirror's drain voltage was not the cause;
  - a separate diode for the cascode gates took their charge off XMPIN, but the mirror gate's
    own share still left 2.3%;
  - holding both gates on VCC with ideal capacitors left 0.18% on the reference.

- **Attempts:**

  1. cap_cmim from VCC to the mirror and cascode gates, 2 pF each: 0.84% of ripple on the tail
     emitter, but the caps charge through XRCG and XMPIN, and the start-up device overdrove the
     mirror meanwhile. In a scratch ramp with no tank noise the tail's mean peaked at 7.4 mA and
     was still 20% high at 40 ns. 1 pF each did not settle by 40 ns either, and with the cascode
     gates on their own diode 2 pF each took 26.5 ns to stay within 2%.
  2. A feed-forward cap_cmim from VCC to the IBIAS pin, which brings the gate nets' charge
     through the held pin and XMNC instead of through XMPIN. With the 20 x 4 um XMNC its 0.8 pF
     gate capacitance took about half of the current. With XMNC at 5 x 1 um and the follower's
     gate held, the tail emitter ripple fell below 0.5% at all four corners, but the pin then
     moved with the supply through XMNC's drain and the bias shift at slow_hot rose from 2.40%
     to 3.56%.
  3. 0.15 pF of feed-forward on the drawn core (XMNC at 5 x 1 um) drove the cascode gate to 111%
     of the ripple (-35.2 dB on INJ at slow_cold). The wiring to the new cap changed the total.
  4. The quiet-rail filter charged by an NMOS on the start node alone left VQ at 0.33 V after
     40 ns at slow_cold. The start node falls as soon as VB is up, and XMPQ's 0.1 mA then needs
     about 80 ns for the filter.

- **Fix:** XCFF (0.12 pF, bottom plate on VCC) from VCC to the pin, and XMNC at 10 x 1 um. The
  quiet-rail follower's gate now sits behind 1 kohm of rppd (XRQF) and 5.5 pF in three cap_cmim
  (XCQF1 to XCQF3). At power-up XMQC charges them from VCC while the start node is high, and
  XRRU (50 kohm) releases XMQC slowly, so the rail reaches the stack's voltage at the slow corners.
  The drawn core grows from 191 x 357 um to 199 x 429 um, most of it for the filter's row.

  Figures on the extracted core, single benches by hand (before: the sources before this change;
  after: with it):

  ======================================  ==============  ==============  ==============  ==============
  Figure                                  tt              slow_hot        slow_cold       fast_cold
  ======================================  ==============  ==============  ==============  ==============
  Ripple sideband, worse (dBc)            -38.1 / -53.4   unlocked (1)    -32.4 / -47.4   -38.5 / -51.7
  VCC to INJ at 100 MHz (dB)              -21.5 / -41.7   -21.2 / -33.6   -19.0 / -37.8   -22.5 / -42.2
  VCC to VQ at 100 MHz (dB)               -23.4 / -27.2   -20.1 / -30.6   -16.7 / -27.8   -23.9 / -27.8
  Bias shift at the trough (%)            0.23 / 0.24     2.40 / 2.28     1.79 / 1.88     1.76 / 1.81
  Start-up t90 (ns)                       6.7 / 6.8       11.6 / 10.7     8.7 / 9.2       4.9 / 4.9
  Tail settled within 2% (ns)             17.8 / 15.9     20.8 / 19.8     21.5 / 20.5     17.8 / 21.0
  Highest Vce during the ramp (V)         1.31 / 1.32     1.24 / 1.25     1.40 / 1.40     1.37 / 1.38
  Helper-loop phase margin (deg)          75.9 / 75.8     116.8 / 128.0   69.3 / 69.2     69.0 / 68.6
  ======================================  ==============  ==============  ==============  ==============

  (1) Lock is lost at slow_hot before and after (entry "Drawn core lost lock at slow_hot"), so the
  sideband there measures the beat, not the ripple. The phase margins are the mirror bench's
  (bias_stability). The core loop (core_bias_stability) reads 75.9, 116.6, 69.4 and 69.1
  degrees before and 75.8, 127.7, 69.2 and 68.6 after.

- **Left:** XCFF is sized for the drawn core's wiring, so the schematic, which has none,
  over-compensates. The cancellation also assumes a light pin. In scratch AC runs at slow_cold
  the ripple on the tail emitter is 0.33% for 25 mV with the bench's sink alone, 0.50% with
  0.1 pF more from the pin to ground and 0.89% with 0.3 pF, and 1 pF (2.5%) takes most of the
  gain away. The follower's own gate-drain capacitance and output conductance keep VQ near
  -27 dB, which is why VQ gained less than INJ. VQ overshoots by about 0.3 V at fast_cold during
  start-up and comes within 10 mV of its final value only at 36 ns (scratch ramp with no tank
  noise), which the tail current and t90 do not see.

Lock at slow_hot priced on the wiring budget
--------------------------------------------

The levers left open for lock at slow_hot were priced on copies of the extraction of this
commit (``make pex``) with the redraw's wiring budget written in. In each copy every wiring
capacitor on CP, CN, INJ, DUM and the two injection collectors is scaled so that the net carries
8 fF, and on E 10 fF (16 to 25 fF as drawn). A capacitor between two budgeted nets takes the
smaller of the two factors, iterated until each net sits on its budget. Each lever was then
written into the copy's device lines. The tank scale went into a copy of the tank schematic, with
every inductance and its loss resistor scaled together so that Q stays 12.

Unless a line says otherwise, a figure is the model bench at 0 dBm (``benches/model.py
--extracted --powers 0 --no-transistor-point``) on such a copy, at slow_hot, tt and fast_cold.
Twice the free-running frequency (2f free) comes from the same bench's free runs, which agree with
the start-up bench within 0.1 GHz wherever both were run. Transistor edges come from the lock-range
bisection to 0.5 GHz, by hand on the same copies. Power is the power bench at tt on the schematic
with the lever written in, run for the combinations only, since no single lever changes a bias
current.

**Baseline.** The budget alone takes the model's slow_hot upper edge from 73.0 to 77.1 GHz and
costs the lower edges almost nothing. It also raises the tank:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower edge (GHz)
     - Upper edge (GHz)
     - K at 83 GHz
     - 2f free (GHz)
     - Core (mV)
   * - slow_hot
     - 64.50
     - 77.10
     - 0.254
     - 72.96
     - 246
   * - tt
     - 65.23
     - 97.08
     - 0.543
     - 81.68
     - 205
   * - fast_cold
     - 67.90
     - 108.92
     - 0.706
     - 92.19
     - 213
   * - slow_cold
     - 61.47
     - 92.92
     - 0.524
     - 76.02
     - 140

The start-up bench on this copy gives 2f free of 92.2 GHz at fast_cold, against 86.2 GHz on the
extraction as drawn, so the budget alone takes the free-running row (70 to 89 GHz) out of its
limit there. On the transistors the slow_hot upper edge of this copy is 78.9 GHz.

**Lever table.** Gains and costs are taken against the baseline above, and a positive cost raises
a lower edge.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Lever
     - Gain, slow_hot upper (GHz)
     - Cost, tt lower (GHz)
     - Cost, fast_cold lower (GHz)
     - 2f free, fast_cold (GHz)
     - Power at tt (mW)
   * - Budget alone, against the drawn extraction
     - +4.08
     - +0.16
     - +0.08
     - 92.2
     - 35.9
   * - Buffer loads on a rail 0.6 V above VQ (what-if)
     - +2.78
     - -0.18
     - -0.07
     - 92.2
     - depends on the rail
   * - Buffer loads on a rail 0.3 V above VQ (what-if)
     - +2.23
     - not run
     - not run
     - not run
     - depends on the rail
   * - Tail alone at Nx = 2, current held
     - -0.95
     - +0.55
     - +1.18
     - 91.9
     - not run
   * - Tail alone at Nx = 3, current held
     - -0.28
     - +0.15
     - +0.32
     - 92.2
     - not run
   * - XRS as 70 ohm rsil
     - -3.95
     - 0.00
     - +2.08
     - 96.2
     - not run
   * - XRS as 35 ohm rppd and 35 ohm rsil
     - -2.08
     - 0.00
     - +0.50
     - 94.0
     - not run
   * - XRS 60 ohm rppd
     - +2.33
     - +0.32
     - +0.70
     - 94.4
     - not run
   * - XRS 50 ohm rppd
     - +4.73
     - +0.92
     - +2.30
     - 96.3
     - not run
   * - XRS 40 ohm rppd
     - +6.58
     - +2.07
     - +7.25
     - 97.8
     - not run
   * - Input termination 75 ohm a side
     - +0.53
     - -0.33
     - -0.30
     - 92.2
     - not run
   * - Input termination 100 ohm a side
     - +0.83
     - -0.48
     - -0.45
     - 92.2
     - 37.4 with XRS 85 ohm
   * - Tank inductances x0.95
     - +1.18
     - +1.22
     - +1.83
     - 93.9
     - not run
   * - Tank inductances x0.909
     - +2.27
     - +2.24
     - +3.45
     - 95.4
     - not run
   * - Injection pair x1.5 at the same load drop, on the XRS 45 ohm combination
     - +0.20
     - -0.42
     - -0.50
     - 97.3
     - 42.5 against 37.3

Notes on the table:

- The 0.909 scale stands in for 0.91. At 0.91, and again on a copy with the inductances x1.25, the
  tankphase AC run at slow_hot stopped on an ngspice singular-matrix warning at the pair copy
  (``q.xrepa``, ``q.xrepb``), which the bench treats as an error. The 0.909 copy ran clean.
- Once the tank is raised, the model testbench cannot place the fast_cold upper edge. The edge
  lies beyond the 120 GHz end of the scan, where the tank phase is held at its last value, and
  the run stops with "lock runs off the scan". The fast_cold runs of the tank rows and of the
  combinations were made with a scratch copy of the testbench that reports such an edge as
  120 GHz and still bisects the lower one. The model bench that signoff runs would fail at
  fast_cold on such a design.
- The tail at a higher current density loses K (0.225 at Nx = 2 and 0.245 at Nx = 3, against 0.254
  at 83 GHz, slow_hot), so its higher fT does not make up for its smaller junctions.
- The rsil of 1 by 8.8 um reads 69.4 ohm at 27 C and 90.7 ohm at 125 C in an ngspice operating
  point, while the 70 ohm rppd moves by under 1%. The mixed row uses an rppd of 0.4 um length,
  under the kit's 0.5 um minimum, which does not change its price.

**The secondary load.** Its temperature coefficient works the wrong way. A hotter and larger XRS
lowers the slow_hot tank (2f free 70.8 against 73.0 GHz with rsil), and a colder and smaller one
raises the fast_cold tank, so rsil costs both ends. A smaller rppd is the strongest tank lever
that we found. It raises the tank and flattens its phase together, and it raises the core
amplitude (262 against 205 mV at tt for 45 ohm) and the output swing with it. Against 2f free at
fast_cold it moves the slow_hot edge by about 1.1 GHz a GHz, where the tank scale moves it by 0.7.

**The injection pair when hot.** The pair saturates at every corner, hot most of all. The
operating point without drive, and a 2 ns transient at 83 GHz and 0 dBm on the budgeted copy
(read over 1 to 2 ns), give:

.. list-table::
   :header-rows: 1

   * - Corner
     - VQ (V)
     - Bases (V)
     - Collectors (V)
     - Least Vce (V)
     - Largest Vbc (V)
     - With the 0.6 V rail, Vce and Vbc (V)
   * - slow_hot
     - 0.637
     - 0.917
     - 0.386
     - 0.23
     - +0.66
     - 0.69 and +0.17
   * - tt
     - 0.779
     - 0.926
     - 0.615
     - 0.33
     - +0.57
     - 0.90 and 0.00
   * - slow_cold
     - 0.823
     - 0.966
     - 0.687
     - 0.41
     - +0.55
     - 1.00 and -0.04
   * - fast_cold
     - 0.854
     - 0.947
     - 0.728
     - 0.40
     - +0.54
     - 0.98 and -0.04

No change inside the injection buffer can put the collectors at or above the bases, so its
netlist is unchanged. The loads hang from VQ, and VQ already lies 0.09 to 0.28 V below the bases
before any load drop. VQ is one VBE of a device at about a seventh of the pair's current density,
while the bases carry one VBE of the pair plus its 0.1 V emitter drop. A lower base bias must come
with a smaller emitter resistor to hold the current, and the two together take off about 0.1 V. A
smaller load takes off at most the load drop (0.25 V hot) and splits the injected current away
from the tail. With 40 ohm loads the largest Vbc at slow_hot only falls from +0.66 to +0.61 V, and
the upper edge gains 0.1 GHz (77.22 GHz, K 0.257). The loads cannot go to VCC either, because
the collectors would then sit at VCC while the bias is off at power-up.

What the fix is worth was measured with an ideal source between VQ and the loads, as a what-if
only. A rail 0.3 V above VQ takes the largest Vbc at slow_hot from +0.66 to +0.44 V and gains
2.2 GHz on the model. On the XRS 85 ohm combination below it gains 2.1 GHz on the model and 1.5 GHz
on the transistors. With 0.6 V the model gains 2.8 GHz, and K at 83 GHz rises from 0.254 to 0.345. The tt and fast_cold edges do not move. It is the only lever
priced that raises the slow_hot edge without moving the tank. It needs a rail 0.3 to 0.6 V above
VQ that is off while the bias is off and quiet at 100 MHz, which is a change to the bias block
and to the core's ports.

**Input termination and coupling.** An AC run at tt on the budgeted copy puts 0.384 of the
source's open-circuit voltage across the bases at 80 GHz, where a matched input would take 0.5.
The input impedance is 38 - j51 ohm differential, set by the base capacitance rather than the
termination. The 0.34 pF coupling capacitors drop about 6 ohm each and cost little. A 100 ohm
termination a side gives 0.461 and 33 - j70 ohm, and K at 83 GHz rises by 12% at slow_hot, 7%
at tt and 5% at fast_cold. The reflection from a 100 ohm source grows from 0.55 to 0.65, and no
row of the specification covers the match. Both combinations with it draw 37.3 to 37.4 mW at tt
against 35.9 mW, whatever their XRS, so its larger drive costs about 1.4 mW.

**Model against transistors.** ``make model-check`` on the budgeted copy (the page that it writes
records that run) finds the model 3.0% and 4.0% under the transistors' lower edges at slow_hot and
slow_cold, and 0.6% under the upper edge at slow_cold. 83 GHz does not lock at slow_hot there, so
that edge has no transistor figure. The same target on the XRS 45 ohm combination, with lock-range
runs by hand at tt and fast_cold, gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Model (GHz)
     - Transistors (GHz)
     - Error (%)
   * - slow_hot
     - lower
     - 66.07
     - 69.00
     - -4.3
   * - slow_hot
     - upper
     - 83.48
     - 85.25
     - -2.1
   * - slow_cold
     - lower
     - 61.90
     - 65.88
     - -6.0
   * - slow_cold
     - upper
     - 92.52
     - 94.25
     - -1.8
   * - tt
     - lower
     - 65.95
     - 69.63
     - -5.3
   * - tt
     - upper
     - 96.57
     - 98.00
     - -1.5
   * - fast_cold
     - lower
     - 70.48
     - 74.00
     - -4.8

The upper edges err on the safe side by about 2%, and the slow_hot upper edge lies 1.0 to 1.8 GHz
under the transistors' on every copy where both were found. The lower edges err on the wrong side
by more than 3%, more so as the secondary load falls. Every lower-edge cost in the lever table is
therefore smaller on the model than on the transistors.

The miss is a phase term and not K. At slow_cold on the budgeted copy the transistors' lower edge
is 64.0 GHz at 0 dBm and 67.1 GHz at -6 dBm, where the model gives 61.47 and 65.12 GHz. At the
transistors' edges the model leaves the same phase margin of about 5.5 degrees at both powers
within the bisection's 0.5 GHz (4.3 to 5.9 and 5.4 to 6.5 degrees). To explain the edges with K
alone, K would have to fall by 14 to 20% at 0 dBm and by 24 to 28% at -6 dBm. The core amplitude
is not the cause either. Held runs at the locked amplitude (195 mV at slow_cold and 260 mV at
slow_hot, against 140 and 246 mV free-running) move the model's lower edges down by 0.7 and
0.1 GHz, away from the transistors. These runs cannot separate the small-signal tank phase from
the held runs' loop-phase offset at 60 to 68 GHz, so the model was not changed. With a smaller
secondary load the model misses the tt agreement row on the lower edge.

**Combinations.** Three were priced together:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - XRS 45 ohm, 100 ohm termination
     - XRS 85 ohm, 100 ohm termination
     - The same with the 0.3 V rail (what-if)
   * - Model, slow_hot (GHz)
     - 66.07 to 83.48
     - 63.12 to 75.00
     - 60.62 to 77.13
   * - Model, tt (GHz)
     - 65.95 to 96.57
     - 64.53 to 99.08
     - 64.42 to 99.37
   * - Model, fast_cold (GHz)
     - 70.48 to 105.93
     - 67.20 to beyond 120
     - 67.20 to beyond 120
   * - Model, slow_cold (GHz)
     - 61.90 to 92.52
     - not run
     - not run
   * - Transistors, slow_hot upper edge (GHz)
     - 85.25
     - 76.62
     - 78.12
   * - Transistors, slow_hot 74, 78.5, 83 GHz
     - held, held, held
     - not run
     - 83 GHz lost (30 slips)
   * - Transistors, slow_cold 74, 78.5, 83 GHz
     - held, held, held
     - not run
     - not run
   * - Transistors, fast_cold 74, 78.5, 83 GHz
     - 74 GHz at the edge (73.5 lost)
     - not run
     - held, held, held
   * - Transistors, tt lock range (GHz)
     - 69.6 to 98.0
     - not run
     - not run
   * - 2f free at tt and fast_cold (GHz)
     - 88.2 and 97.1
     - 78.8 and 88.3
     - 78.8 and 88.3
   * - Power at tt, schematic (mW)
     - 37.3
     - 37.4
     - 37.4 and the rail's own

A fourth, XRS 50 ohm with the 100 ohm termination and the inductances x1.25, keeps 2f free at
87.1 GHz at fast_cold and reaches 77.4 GHz at slow_hot on the transistors (78.9 GHz with the
0.3 V rail), but its tt upper edge falls to 87.05 GHz on the model, under the 89 GHz row.

- **Status:** no combination of the priced levers holds 83 GHz at slow_hot while fast_cold keeps
  74 GHz with margin and 2f free under 89 GHz. The XRS 45 ohm combination holds 83 GHz at
  slow_hot (0.32 degrees of drift, 704 mVpp) but puts 2f free at 97.1 GHz and the lower edge at
  74.0 GHz at fast_cold. The tank sets both ends, and 2f free at fast_cold stands 23 to 26% above
  slow_hot in every copy. The budget alone already breaks the free-running row, so the redraw
  must bring the tank down again and the slow_hot edge goes with it. We recommend the 100 ohm
  termination, the tank re-centred for 2f free near 88 GHz at fast_cold (XRS 85 ohm, or about
  12% more inductance, which by the table's rates costs about as much at slow_hot), and a
  collector rail for the injection pair. That design reaches 78.1 GHz at slow_hot on the
  transistors and holds 74, 78.5 and 83 GHz at fast_cold, so 83 GHz at slow_hot stays about
  5 GHz short. Only a lever that adds K at slow_hot without moving the tank can close that gap.

Bench sink drifted with the pin voltage
---------------------------------------

- **Seen:** with the benches printing the current drawn from IBIAS, the supply bench on the drawn
  core gave 120.5 uA at slow_hot against the 132.7 uA of the PTAT reference (-9.2%), with the pin
  at 0.236 V, and 81.8 uA at fast_cold against 77.7 uA (+5.2%) at 0.466 V. Every earlier figure
  at slow_hot was therefore taken with 9% less bias than intended.
- **Cause:** the bench's plain NMOS mirror (20 by 1 um) changes its current by about 9% per
  quarter volt of drain voltage (a DC sweep of the sink alone at tt gave 86 to 109 uA from 0.15 to
  0.65 V). Longer devices (4 um) gave about half of that. The pin also sat low at slow_hot.
- **Fix:** the bench sink is a low-voltage cascode mirror (``benches/ptat_sink.sp``), within
  -1.2 to +1.0% of its reference from 0.38 V up at every corner in the same sweep. With the quiet
  bias's shorter XMNC the pin sits at 0.30 V at slow_hot, where the cascode sink draws 2.1% under
  its reference, and at 0.42 to 0.51 V elsewhere, within 0.9%. The port table states the 0.3 V
  compliance. A 40 um wide XMNC would lift the pin to 0.38 V but takes XCFF's current, so the
  quiet bias keeps the short device.

Helper loop lost its crossing at slow_hot
-----------------------------------------

- **Seen:** with the cascode sink drawing the full PTAT current, the mirror bench at slow_hot
  printed "loop gain never crosses unity" on the extracted core, where the plain sink had given
  116.8 degrees.
- **Cause:** the reference npn13G2 (XQREF) sat in saturation at slow_hot. An operating point gave
  ref at 0.234 V with its emitter at 0.112 V and the base line at 0.94 V, because the PMOS
  follower XMH needed 0.70 V of gate drive at 125 C for the helper's current. The loop gain falls
  with the reference's collector resistance. The 9% lower current of the old sink had hidden it.
- **Fix:** XMH is 80 um wide instead of 40 um. ref sits at 0.30 V at slow_hot (0.19 V over the
  emitter), and the mirror bench gives 99.9, 66.3, 65.7 and 65.2 degrees at slow_hot, tt,
  slow_cold and fast_cold on the extracted core (``signoff sim ... mirror``). 160 um left only
  60.5 degrees at fast_cold, so 80 um stands. The planted helper-loop fault still fails the row
  (54.9 degrees at slow_cold).

Tank phase bench stopped on a pinned copy
-----------------------------------------

- **Seen:** at slow_hot the tank phase bench stopped on "singular matrix: check node
  q.xrepb.qnpn13g2#emitter" for some tank scales (0.91, 1.16 and 1.25 of the windings).
- **Cause:** the two copies of the pair transistor are pinned on every terminal by sources, and
  at some operating points the first Newton steps leave the copy's inner emitter node without a
  conductance to anything else.
- **Fix:** the probe deck gives every node 1 Tohm to ground (``.option rshunt``). At tt the bench
  prints the same figures to the last digit with and without it.

Lock at slow_hot on the integrated core
---------------------------------------

The compact RF core, the quiet bias, the wider helper follower and the cascode bench sink were
put together and the tank re-centred on their extraction. Every figure below is the model bench
at 0 dBm by hand on the extracted core of a copy of the sources with the attempt written in
(``benches/model.py --no-transistor-point``), with its loop budget at 83 GHz. The budget's terms
are the lock limit that K gives, atan(K / sqrt(1 - K^2/4)), the tank's phase at 41.5 GHz and the
phase offset (the HBTs' extra phase and the injection's centre). The margin is the limit less
the magnitude of their sum, and 83 GHz holds on the model where it is positive. Power is the
power bench at tt on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Windings as drawn before
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - tt, attempt 1
   * - Change against the integrated core
     - 100 ohm termination
     - windings x1.12, 100 ohm termination
     - attempt 1 with XRS 60 ohm and windings x1.16
     - attempt 1 with the injection pair at 1.5 times its current, loads 40 ohm
     - as attempt 1
   * - Model edges, slow_hot (GHz)
     - 63.22 to 77.77
     - 59.42 to 75.27
     - 58.95 to 75.93
     - 59.33 to 75.52
     - 60.38 to 92.02
   * - K at 83 GHz
     - 0.298
     - 0.299
     - 0.300
     - 0.305
     - 0.565
   * - Lock limit at 83 GHz (deg)
     - 16.7
     - 16.8
     - 16.9
     - 17.1
     - 30.5
   * - Tank phase at 41.5 GHz (deg)
     - -13.1
     - -18.4
     - -21.0
     - -18.4
     - -11.0
   * - Phase offset at 83 GHz (deg)
     - -12.1
     - -11.3
     - -10.6
     - -11.1
     - -1.2
   * - Margin at 83 GHz (deg)
     - -8.5
     - -12.9
     - -14.8
     - -12.4
     - +18.3
   * - 2f free at fast_cold (GHz)
     - 91.4
     - 87.5
     - 87.7
     - 87.7
     -
   * - Model edges, tt / slow_cold / fast_cold (GHz)
     - not run / not run / 67.53 to 108.30
     - 60.38 to 92.02 / 57.48 to 88.13 / 65.20 to 100.98
     - 59.58 to 90.03 / 56.83 to 86.32 / 64.92 to 98.42
     - 60.00 to 92.43 / 57.50 to 88.60 / 65.12 to 101.40
     -
   * - Power at tt, schematic (mW)
     - not run
     - 37.5
     - not run
     - 40.4
     -

- **Seen:** 83 GHz is lost at slow_hot on the model in every attempt, and on the transistors in
  attempt 1 (lockpts at slow_hot: 74 GHz held, 78.5 and 83 GHz lost with 15 and 30 slips).
- **Cause:** the windings as drawn before put twice the free-running frequency at 91.4 GHz at
  fast_cold, over the 89 GHz of the start-up mode row, so the tank must come down by about 12%
  in inductance. That turns 4.9 degrees more tank phase against 83 GHz at slow_hot. K at
  slow_hot is 0.30 against 0.57 at tt, so its lock limit (17 degrees) cannot carry the tank's
  -18 degrees and the hot offset's -11 together. Twice the free-running frequency is 69.5 GHz at
  slow_hot and 87.5 GHz at fast_cold, a ratio of 1.26, and with K near 0.3 the slow_hot range
  reaches only about 6 GHz above it. 83 GHz at slow_hot therefore needs the slow_hot free-running
  frequency near 77 GHz, which puts fast_cold near 97 GHz, or K near 0.55 when hot. A smaller
  secondary load (attempt 2) flattens the tank but needs more inductance to keep fast_cold, and
  loses more than it gains. More injection current (attempt 3) adds 0.25 GHz for 2.9 mW.
- **Status:** attempt 1 stood in the sources until the whole run showed that it breaks the start-up
  mode row at the other end (next entry). The windings are now x1.085, and lock_held,
  ripple_lock, model_continuous and model_margin_point stay pending at slow_hot, proposed as out
  of reach. The
  collector rail for the injection pair, priced at +2.2 to +2.8 GHz with an ideal source (entry
  "Lock at slow_hot priced on the wiring budget"), has no design that fits under the quiet
  stack at slow_cold's 1.62 V, and its 0.6 V version raised K at 83 GHz only from 0.254 to
  0.345, against the 0.55 that the budget asks.

Model lower edges off the transistors
-------------------------------------

- **Seen:** ``make model-check`` and lock-range runs on the integrated core put the model's edges
  3.4 to 4.2% under the transistors' lower edges at tt, slow_hot and slow_cold (60.38 against 62.5
  GHz at tt), and 1.0 to 1.6% under the upper edges. The tt lower-edge goal (3%) was missed.
- **Cause:** one error was found. The model's phase offset is the loop's phase at full amplitude
  less the small-signal tank phase, but the loop's phase was read where the tank is held, 1.25 GHz
  above half the input, and the tank's phase at half the input. Below the band the tank turns by
  several degrees over that step, and the offset carried it.
- **Fix:** the tank phase is taken at the held frequency (``phase_offsets`` in the model's
  measurement code, with unit tests). With the windings at x1.12 the model bench then gave 64.88 to
  93.73 GHz at tt against 62.5 to 93.5 GHz on the transistors, 63.02 to 77.00 at slow_hot (62.0 and
  under 78.5), 60.80 to 90.12 at slow_cold (60.0 to 89.0) and 67.67 to 102.53 at fast_cold (64.0 to
  102.5). On the final windings (x1.085) it gives 65.62 to 95.18 GHz at tt against 63.5 to 95.0
  (CI run), 64.15 to 77.75 at slow_hot (63.0 and under 78.5), 62.23 to 91.55 at slow_cold (61.0 to
  90.5, model check) and 68.50 to 104.52 at fast_cold (64.9 to 104.5, scratch lockrange).
- **Status:** the upper edges agree within 1.2%, but the lower edges read 1.8 to 5.5% high, and
  3.3% at tt, so the tt lower-edge goal is pending. The error is on the safe side for the model's continuity row. A second term is left
  at the lower edge. Held runs at the locked amplitude moved the lower edges by 0.1 to 0.7 GHz
  (entry "Lock at slow_hot priced on the wiring budget"), which may be part of it, but the model
  bench does not measure the locked amplitude at each drive frequency.

Free-running frequency under 70 GHz at slow_hot
-----------------------------------------------

- **Seen:** the clean-clone CI run of attempt 1 (windings x1.12) failed the start-up mode row at
  slow_hot: twice the free-running frequency was 69.51 GHz against at least 70. fast_cold read
  87.46 GHz.
- **Cause:** the row's window of 70 to 89 GHz is 1.271 wide, and the core's free-running frequency
  at fast_cold stands 1.258 times its slow_hot value. Attempt 1 had been centred on the fast_cold
  end alone.
- **Fix:** windings x1.085 put the two ends at 70.42 and 88.60 GHz (start-up bench by hand on the
  final sources, tt 78.87 and slow_cold 73.43 GHz), 0.4 GHz inside the window at each end. Twice
  the free-running frequency moved as the winding scale to the power -0.39 between x1.10 and
  x1.12, which set the scale. The window leaves no room to lower the tank for slow_hot's upper
  lock edge, and none to raise it.
