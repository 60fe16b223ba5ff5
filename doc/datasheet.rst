Orpid datasheet
===============

Orpid is a divide-by-two injection-locked prescaler for a 76 to 81 GHz automotive radar on IHP
SG13G2. It takes the chirped VCO output at 74 to 83 GHz and hands half that frequency to the PLL's
first static divider, with no band select. A common-emitter npn13G2 pair injects the input into
the tail of a cross-coupled npn13G2 pair, which is loaded by a transformer fourth-order tank whose
phase stays flat across the band. A coupled pair restores the swing for the CML latch that follows,
and a beta-helper mirror biases all three from one PTAT current.

Every figure below says whether it comes from the extracted core (the drawn core's extraction with
the tank and output buffer as schematics), the schematic, or the phase model, and names its run:

- **CI run:** the clean-clone ``.ci/run`` of commit 4740746, which runs
  ``signoff run`` of ``signoff/orpid.toml`` whole at the four corners of the table below.
- **Sweep run:** ``make sweep`` on the same circuits, whose table is in the lock-range page
  (doc/sweep.rst).
- **Budget run:** ``make budget`` on the same circuits, whose table is in doc/budget.rst.
- **Model check:** ``make model-check`` on the same circuits, whose table is in doc/model_check.rst.
- **Scratch runs:** single benches started by hand on the extracted core of the same sources,
  which is what the by-hand benches simulate unless told ``--schematic``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VCC
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Input
     - 74 to 83 GHz, 0 dBm available from 100 ohm differential
   * - Supply ripple
     - 50 mVpp square wave at 100 MHz, 200 ps edges, through 0.5 ohm
   * - Bias current into IBIAS
     - 100 uA at 27 C, proportional to absolute temperature
   * - Load
     - CML latch clock pair, AC-coupled, on its own supply

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process (MOS, HBT, R, C)
     - VCC
     - Temperature
   * - tt
     - typical
     - 1.8 V
     - 27 C
   * - slow_hot
     - ss, wcs
     - 1.62 V
     - 125 C
   * - slow_cold
     - ss, wcs
     - 1.62 V
     - -40 C
   * - fast_cold
     - ff, bcs
     - 1.98 V
     - -40 C

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VCC, GND
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - AC-coupled, terminated inside by 100 ohm a side to the base line, so the input is not matched
       to the 100 ohm source: 41.5 - j72.0 ohm differential at 80 GHz at tt, 37.3 - j63.5 to
       45.3 - j73.5 ohm at the other corners, set by the bases (scratch AC runs of the testbench at
       its operating point with no input, a differential test current into INP and INN in place of
       the source, extracted core; the deck is not kept in the project)
   * - IBIAS
     - bias
     - current sunk from the pin, which sits one VGS below the base line, 0.30 V above GND at
       slow_hot and up to 0.51 V at fast_cold, so the sink must hold its current from 0.3 V. The pin
       carries 0.12 pF from VCC that cancels the mirror's supply ripple, so the sink and its wiring
       may add at most about 0.4 pF to it (design review, DB1).
   * - OUTP, OUTN
     - output
     - half the input frequency, CML from 131 ohm loads, common mode about 0.34 V below VCC at tt

Performance
-----------

Every figure in this table comes from the CI run, on the extracted core (last line ``SIGNOFF OPEN``:
only rows and goals of the pending list failed), except where the source says otherwise. The K,
loop-budget and pushing rows are printed by the model bench of the same run, the injection pair's
voltages and the IBIAS figures by its lockpts and start-up benches. Rows marked pending stand in
the pending list with their reasons.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Lock edges at 0 dBm (GHz)
     - extracted
     - at most 70 and at least 89 at tt
     - 63.5 to 95.0
     -
     -
     -
   * - Lock edges at 0 dBm (GHz)
     - model
     - at most 74 and at least 83 at tt
     - 65.62 to 95.18
     - 64.15 to 77.75
     - 62.23 to 91.55
     - 68.50 to 104.52
   * - Model error against the extracted edges (%)
     - model
     - at most 3
     - 3.3 (pending) and 0.2
     -
     -
     -
   * - Inputs held, 74, 78.5 and 83 GHz
     - extracted
     - 3
     - 3
     - 1 (pending)
     - 3
     - 3
   * - Inputs held over 10 mismatch samples
     - extracted
     - 3
     - 3 in every sample
     -
     -
     -
   * - Unlocked inputs, 74 to 83 GHz in 0.1 GHz steps
     - model
     - 0
     - 0
     - 53 (pending)
     - 0
     - 0
   * - Unlocked inputs at -6 dBm, 76 to 81 GHz (stretch)
     - model
     - 0
     - 0
     - 51
     - 0
     - 0
   * - Least-margin input of the model, held on transistors
     - extracted
     - held
     - 74 GHz, held
     - 83 GHz, lost (pending)
     - 83 GHz, held
     - 74 GHz, held
   * - K at the fundamental, 74 / 78.5 / 83 GHz
     - model bench
     -
     - 0.63 / 0.60 / 0.57
     - 0.35 / 0.32 / 0.30
     - 0.61 / 0.58 / 0.55
     - 0.78 / 0.75 / 0.72
   * - Loop budget at 83 GHz: limit, tank, offset, margin (deg)
     - model bench
     -
     - 30.5, -8.9, +2.1, +23.7
     - 16.8, -16.7, -8.7, -8.6
     - 29.5, -12.1, -3.6, +13.8
     - 37.7, +3.2, +8.9, +25.6
   * - Output swing, least of the three inputs (mVpp)
     - extracted
     - at least 400
     - 899
     - 693
     - 557
     - 648
   * - Output swing over mismatch, least (mVpp)
     - extracted
     - at least 400
     - 793
     -
     -
     -
   * - Highest Vce locked / with ripple / during the ramp (V)
     - extracted
     - at most 1.5
     - 1.09 / 1.09 / 1.32
     - 0.93 / 0.94 / 1.27
     - 1.09 / 1.08 / 1.41
     - 1.24 / 1.26 / 1.41
   * - Injection pair, least Vce / largest Vbc, locked (V)
     - extracted
     -
     - 0.28 / +0.64
     - 0.22 / +0.69
     - 0.34 / +0.63
     - 0.32 / +0.63
   * - Ripple spur, worse sideband at 100 MHz (dBc)
     - extracted
     - at most -40
     - -54.6
     - +1.5, unlocked (pending)
     - -49.5
     - -53.2
   * - Inputs held under ripple, 76 and 81 GHz
     - extracted
     - 2
     - 2
     - 1 (pending)
     - 2
     - 2
   * - Start-up to 90% of the core amplitude, IBIAS on at the ramp's start (ns)
     - extracted
     - at most 20
     - 6.8
     - 10.0
     - 9.1
     - 5.0
   * - Divider tail settled within 2% (ns, own row)
     - extracted
     - at most 30, where the final amplitude is read
     - 15.9
     - 21.8
     - 20.7
     - 13.1
   * - Twice the free-running frequency (GHz)
     - extracted
     - 70 to 89
     - 78.9
     - 70.4
     - 73.4
     - 88.6
   * - Supply pushing of the output (MHz/V)
     - model bench
     -
     - 138
     - 73
     - 121
     - 201
   * - Power, locked at 78.5 GHz (mW)
     - extracted (schematic)
     - at most 45
     - 36.1 (37.5)
     -
     -
     -
   * - Current drawn from IBIAS (uA) and pin voltage (V)
     - extracted
     -
     - 100.3 at 0.42
     - 129.9 at 0.30
     - 77.8 at 0.43
     - 78.3 at 0.50
   * - Helper-loop phase margin, whole / core alone (deg)
     - extracted
     - at least 60
     - 66.9 / 66.9
     - 100.4 / 100.1
     - 66.4 / 66.5
     - 65.7 / 65.8

Lock range
----------

The lock range at 0 dBm on the extracted core at tt is 63.5 to 95.0 GHz (CI run, bisected to
0.5 GHz). The model gives 65.62 to 95.18 GHz at the same corner, 3.3% above the lower edge and 0.2%
above the upper one. The model's lower edges read high at every corner (design failures note), so
it is pessimistic at the bottom of the band.

.. image:: lock_range.png
   :width: 450

The curves are the model's edges at -12 to +3 dBm at each corner, with K measured at each power,
and the dots the extracted transistors at tt at -6, -3 and 0 dBm (sweep run). At -6 dBm the
transistors hold 67.1 to 90.5 GHz and the model 68.72 to 91.03 GHz. At slow_hot the model holds
64.15 to 77.75 GHz at 0 dBm and 66.36 to 74.67 GHz at -6 dBm.

.. image:: phase_limit.png
   :width: 450

The solid curves are the phase round the loop at the core's amplitude, which is the tank phase of
the AC sweep corrected by the held runs, and the dashed ones the lock limit,
atan(K / sqrt(1 - K^2/4)), from K at the fundamental at 0 dBm (sweep run, model parameter files).
Lock holds where the solid curve lies between its dashed pair. K at 83 GHz is 0.57 at tt, 0.55 at
slow_cold, 0.72 at fast_cold and 0.30 at slow_hot, where the loop phase also sits lowest, so the
band there ends at 77.75 GHz on the model.

Lock-margin budget
------------------

Each term moves one condition from tt, 1.8 V, 27 C on the model at 0 dBm, with every parameter
measured again at that condition (budget run). The margins are the model's edges against the 74
and 83 GHz of the band. The ripple term is the supply pushing times the 25 mV ripple amplitude, at
the input.

.. list-table::
   :header-rows: 1

   * - Term
     - Lower edge (GHz)
     - Move of the lower edge (GHz)
     - Margin to 74 GHz
     - Upper edge (GHz)
     - Move of the upper edge (GHz)
     - Margin to 83 GHz
   * - Typical (tt, 1.8 V, 27 C)
     - 65.62
     -
     - 8.38
     - 95.18
     -
     - 12.18
   * - Process ss (wcs passives and HBT)
     - 62.38
     - -3.24
     - 11.62
     - 87.70
     - -7.48
     - 4.70
   * - Process ff (bcs passives and HBT)
     - 68.77
     - +3.15
     - 5.23
     - 101.88
     - +6.70
     - 18.88
   * - Temperature -40 C
     - 65.53
     - -0.09
     - 8.47
     - 97.87
     - +2.69
     - 14.87
   * - Temperature 125 C
     - 67.05
     - +1.43
     - 6.95
     - 87.87
     - -7.31
     - 4.87
   * - Supply 1.62 V
     - 65.67
     - +0.05
     - 8.33
     - 95.07
     - -0.11
     - 12.07
   * - Supply 1.98 V
     - 65.60
     - -0.02
     - 8.40
     - 95.25
     - +0.07
     - 12.25
   * - Extraction (schematic core 65.35 to 101.13 GHz)
     - 65.62
     - +0.27
     - 8.38
     - 95.18
     - -5.95
     - 12.18
   * - Ripple, 138 MHz/V of pushing at tt times 25 mV, at the input
     -
     - +-0.007
     -
     -
     - +-0.007
     -

The terms do not add. The signed corners combine them, and the table below sets the model's edges
(sweep run) against the extracted transistors' (lockrange, bisected to 0.5 GHz: the CI run at tt,
the model check at slow_hot and slow_cold, and a scratch run at fast_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (GHz)
     - Transistors (GHz)
     - Margin of the transistors to 74 and 83 GHz
   * - tt
     - 65.62 to 95.18
     - 63.5 to 95.0
     - 10.5 and 12.0
   * - slow_hot
     - 64.15 to 77.75
     - 63.0 to under 78.5 (74 GHz held, 78.5 lost)
     - 11.0 and lost (pending)
   * - slow_cold
     - 62.23 to 91.55
     - 61.0 to 90.5
     - 13.0 and 7.5
   * - fast_cold
     - 68.50 to 104.52
     - 64.9 to 104.5
     - 9.1 and 21.5

Process ss and 125 C each take the upper edge to 87.7 GHz on their own, and together at slow_hot
to 77.75 GHz, so lock at 78.5 and 83 GHz is lost there, as the pending list records. The tank
cannot move up to help, because twice the free-running frequency already sits 0.4 GHz inside
both ends of the 70 to 89 GHz start-up mode row (70.4 GHz at slow_hot and 88.6 GHz at fast_cold).

The transistors hold 74, 78.5 and 83 GHz at tt, 1.8 V, 125 C and at ss, 1.8 V, 27 C (scratch
lockpts runs), and at the five crossings of ``make crossed`` (ss, 1.62 V, -40 C with bcs passives;
ff, 1.62 V, 125 C; tt with wcs HBT against bcs passives and the reverse; ff, 1.98 V, 125 C), none of
which is a signed corner. The last of these takes the divider tail to 1.62 V collector to emitter
during the supply ramp, which the pending list carries, and the bias shift at the ripple trough is
2.28% at ff, 1.62 V, 125 C.

Output swing and power
----------------------

The output is a CML pair with 131 ohm rsil loads. It drives 899 mVpp differential at tt and at
least 557 mVpp at slow_cold (CI run). The common mode sits about 0.34 V below VCC at tt, so the
receiving latch must AC-couple its clock inputs.

The supply power while locked at 78.5 GHz at tt is 36.1 mW on the extracted core (CI run) and
37.5 mW on the schematic core (``python3 benches/power.py --process tt --vdd 1.8 --temp 27
--schematic``, scratch run of the same sources). The latch load sits on its own supply and is not
counted.

Supply ripple
-------------

.. image:: ripple_spectrum.png
   :width: 450

Output spectrum at 76 GHz input, tt, extracted core, with the supply ripple on (``make ripple``,
scratch run of the same sources). The worse sideband at 100 MHz reads -54.6 dBc at tt, -49.5 dBc at
slow_cold and -53.2 dBc at fast_cold (CI run), against -40 dBc, and tt meets the -50 dBc stretch
row. The bias feeds VCC forward into its held pin, which cancels the ripple that its mirror gates
would otherwise copy into every bias current, and the quiet rail's follower sits behind an rppd
and cap_cmim filter. At slow_hot lock at 81 GHz is lost under ripple, so no sideband is read
there.

Start-up
--------

.. image:: startup.png
   :width: 450

Envelope of the core's differential voltage after a 2 ns supply ramp with no input, extracted core
(``make startup CORNER=...`` at the four corners, scratch runs of the same sources). The IBIAS
reference is at full current from the start of the ramp. The core reaches 90% of its final
amplitude in 6.8 ns at tt, 10.0 ns at slow_hot, 9.1 ns at slow_cold and 5.0 ns at fast_cold,
against 20 ns, and the divider tail's current has settled within 2% by 15.9, 21.8, 20.7 and
13.1 ns, before the 30 ns window where the final amplitude is read (CI run). A reference that
switches on as 1 - exp(-t / 8 ns) takes slow_cold to 14.1 ns, with the tail settled by 29.9 ns
(``benches/startup.py --process ss --vdd 1.62 --temp -40 --ibias-rc 8e-9``, the slow-IBIAS line of
``make startup-checks``, scratch run of the same sources). Each transient carries a seeded noise
current across the tank, sized from the tank's .noise, because ngspice's devices are silent in
transient.

Phase noise (estimate)
----------------------

Phase noise is not simulated. ngspice has no periodic noise analysis and its devices are silent
in transient, so the figures below are estimates.

- Inside the lock range the output follows the input, so its phase noise is the input's less
  6 dB. The lock range is about 31 GHz wide at tt, so every offset of interest for the radar lies
  inside it.
- Far out, the output buffer adds a floor. A .noise run of the buffer at its operating point, fed
  from 110 ohm for the tank and loaded by the latch (``signoff sim signoff/orpid.toml outbuf_noise
  --corner tt --at carrier=0.4495``, scratch run of the same sources), gives 4.15 nV/sqrt(Hz) at
  the output at 39.25 GHz, which against the 0.45 V peak output at tt (899 mVpp) is a floor of
  -160.7 dBc/Hz. At slow_hot and fast_cold, against their own swings (``--at carrier=0.3464`` and
  ``--at carrier=0.324``), it is -158.0 and -159.8 dBc/Hz. The floor is L = Sv / A^2 for a
  one-sided density Sv against a carrier of amplitude A. The bench's bias line lacks the core's
  base currents, which makes the slow_hot figure slightly low (0.24 dB on the earlier bias). On the
  earlier sources, at tt the buffer's pair made 66% of the output noise power, the 110 ohm that
  stands for the tank 20% and the rsil loads 9% (a scratch run of the deck with a noise summary).
  A lone rppd and rsil give 4kT Re(Z) in .noise, and a lone npn13G2 gives 2qIc, so the estimate
  rests on noisy devices.
- The divider's own noise outside the lock range and any noise that the limiting buffer folds
  down are not in this estimate.

Layout
------

.. image:: orpid_core.png
   :width: 300

The drawn core is 208 x 339 um and contains the injection buffer, the divider pair and tail with
the dummy, the resonator capacitors and the bias. The RF devices form one cluster of two-row
common-centroid quads on the matched axis. It passes the kit's DRC with no errors and matches its
schematic in LVS (CI run of ``signoff/orpid_core.toml``). The windings are kept outside the drawn
core. The drawing and its wiring table are described in doc/layout.rst.
