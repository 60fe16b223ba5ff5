Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Their findings DR1 to DR12 are kept below in our own words, with the fix that the first cut carries
and the run that covers each. A second reading of the plan gave the cases SR1 to SR4, and a fresh
reviewer then read the as-built first cut (its changed sizes and budgets) against the
specification and the plan, which gave AB1 to AB8. A review of the first cut against the corners
and the drawn core gave CR1 to CR10.

"Run" means that the named bench or test was run in the CI run of the first cut (``.ci/run`` on a
clean clone, which runs the unit tests and ``signoff run`` whole); "extracted run" means the
whole ``make signoff`` on the drawn core's extraction. A figure from a scratch run or from the
bias block's own scratch runs says so. All kinds of run are described in the design failures
note. "Not yet" means that nothing has shown the case.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Injection ratio falls at slow_hot, so the upper edge lands near 79 GHz.
     - blocking
     - PTAT IBIAS holds gm, the tank was tuned by transistor runs at slow_hot and fast_cold.
     - lockpts at every corner (run, 3 points held at each); lockrange at tt (run); the model
       bench prints K at 74, 78.5 and 83 GHz at every corner (scratch model bench on the extracted
       core: 0.53, 0.50, 0.47 at tt and 0.25, 0.24, 0.22 at slow_hot, where lock is pending).
   * - DR2
     - Free-running frequency off centre, process term additive.
     - serious
     - Tank retuned against the corners, MIM added so that junctions are half the primary's
       capacitance.
     - lockpts at fast_cold and slow_hot, lockrange at tt (run).
   * - DR3
     - Class-C tail raises mean current, amplitude and Vce.
     - serious
     - Tail emitter resistor bypassed at 80 GHz, a low-impedance tank for a weak core swing.
     - power prints the tail mean with and without injection (run, 3.8 and 3.2 mA at tt); lockpts
       prints vce_max_v at fast_cold (run, 1.23 V). Core swing at -30 dBm (not yet).
   * - DR4
     - Ripple on the injection collector reaches the tail base.
     - serious
     - Injection buffer on the quiet rail VQ.
     - supply bench AC from VCC (run, -16.9 dB to the tail base at 100 MHz at slow_cold, and
       -19.0 dB at tt in a scratch run, through the base line TB, not VQ); ripple at every corner (run, unmet,
       pending).
   * - DR5
     - A single kick dies before the bias settles, so start-up shows nothing.
     - blocking
     - Seeded noise current across the tank in every transient bench, sized by the tank noise
       bench; a silent core stops the start-up bench with no figure.
     - tanknoise (run, 8.3 uA at tt), startup at every corner (run). ``make startup-checks
       EXTRACTED=1`` at tt (scratch, on the first drawn core, before the shorter injection path,
       the 2% smaller windings and the 131 ohm output loads): seeds 1, 2 and 3 and ten times the noise all
       give t90 = 6.7 ns. With no noise the extracted core still starts (t90 = 6.9 ns), from the
       asymmetry of its own wiring (CP 22.1 fF, CN 22.4 fF), so a silent core can no longer be
       shown on the extraction.
   * - DR6
     - Start-up read after the limiting output buffer.
     - serious
     - t90 and amplitude on v(CP) - v(CN), frequency at the output.
     - startup (run). IBIAS through an 8 ns RC (scratch, first drawn core as in DR5, tt): t90 stays at 6.7 ns
       and the tail's 90% time too, against about 15 ns of delay expected. The reason was found
       later: the RC sat behind a reference that is on at t = 0, so the operating point precharged
       it. The bench sink now switches its reference on as 1 - exp(-t / 8 ns), and at slow_cold on
       the final sources t90 grows from 9.1 to 14.1 ns and the tail settles within 2% by 29.9 ns
       (scratch startup run).
   * - DR7
     - Helper loop slews, bias late.
     - serious
     - 0.3 mA bleed, compensation under 0.5 pF.
     - mirror at every corner (run, at least 60 degrees); startup t90 at slow_cold (run). The
       start-up bench now prints the divider tail's 90% time: 6.7, 11.5, 8.7 and 4.9 ns at tt,
       slow_hot, slow_cold and fast_cold in the extracted run, so slow_hot and slow_cold miss the
       8 ns of this finding while the core's t90 holds the 20 ns row.
   * - DR8
     - IBIAS pin without room for the bench source.
     - serious
     - Bench sinks IBIAS with a real NMOS mirror, PMOS turn-round inside.
     - supply bench at slow_cold and the ripple trough (run, 19.3% shift, unmet, pending).
   * - DR9
     - Output buffer tail squeezed at slow_cold.
     - serious
     - Base and load drops at most 0.2 V, injection buffer on VQ.
     - lockpts and ripple print the least Vce of every tail (run, 0.44 V for the output tail at
       slow_cold).
   * - DR10
     - Lock under ripple judged on too short a window; a pi slip reads locked.
     - minor
     - ripple judges 10 to 40 ns; a pi step counts as a slip.
     - tests of the lock decision (run): 1 degree steps read locked, one pi step reads unlocked.
   * - DR11
     - No core port for the output buffer's base bias.
     - minor
     - Core port OBB; the core sinks the base-bias current through an rppd.
     - LVS of the drawn core (extracted run, match).
   * - DR12
     - CPU budget did not add up.
     - serious
     - One 10 ns lockpts run timed, whole run timed, command benches set ``minutes``.
     - README run times (run).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - SR1
     - A quiet-rail gate set by PTAT current through an rppd rises 1.7 times over temperature and
       runs out of supply.
     - serious
     - Fixed. The gate stack is a density-matched diode NMOS, a diode npn13G2 and 100 ohm, so
       VQ tracks a VBE (0.73 to 0.87 V over the corners in the bias block's own scratch runs).
     - lockpts at slow_cold and slow_hot (run); supply bench VCC to VQ (run, -34 dB at slow_cold;
       -29 dB at tt in a scratch run).
   * - SR2
     - A two-peak tank free-runs at a peak, not at the centre.
     - serious
     - Tank changed to k = 0.4 with a 70 ohm secondary load, k.Qs about 0.8 by hand, one phase
       zero at every corner. The free-running frequency still sits above the lock centre.
     - tankphase at every corner (scratch, phase_zeros = 1); startup by hand (scratch, 74.5 GHz at
       slow_hot, 95.4 GHz at fast_cold, still pending).
   * - SR3
     - asin(K) is too loose a phase limit and can hide an in-band gap.
     - serious
     - Fixed. The model's limit is atan(K / sqrt(1 - K^2/4)), with K read from the pair with the
       tank held, and the model bench runs the extracted transistors at the input of least phase
       margin in 74 to 83 GHz.
     - tests/test_model.py (edges of a known tank against atan, not asin); model bench at every
       corner, own row model_margin_point (run: held at tt, slow_cold and fast_cold, lost at
       83 GHz at slow_hot, pending).
   * - SR4
     - The output common mode saturates the clock pair of a latch on the same supply.
     - serious
     - Fixed. The bench latch AC-couples its clock through cap_cmim with its own clock-base bias,
       on its own supply at the corner's VCC; the README states the output common mode.
     - lockpts swing into the latch at every corner (run).

Review of the as-built first cut
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - AB1
     - Swing of 300 to 330 mVpp predicted at the cold corners from rsil and PTAT tail.
     - blocking
     - None taken. The transistor runs give 423 mVpp at slow_cold and 641 mVpp at fast_cold, so the
       hand estimate of the buffer's input was low. The margin at slow_cold is 6%.
     - lockpts at every corner (run).
   * - AB2
     - The turn-round PMOS leaves saturation at the slow_cold ripple trough and modulates every
       sink.
     - blocking
     - Open. Agrees with the bias headroom row and the slow_cold spur.
     - supply bench (run, 19.3%), ripple at slow_cold (run, -29.8 dBc), both pending.
   * - AB3
     - The tank Q moves with the resistor corner, so the slow upper edge falls short.
     - serious
     - The tank was centred by transistor runs; 83 GHz holds at slow_hot.
     - lockpts at slow_hot (run).
   * - AB4
     - With k = 0.55 the second tank mode is out of band, so the phase is not flattened in band.
     - serious
     - Tank changed with SR2. Lock reaches 67.1 to 102.0 GHz at tt and 66.2 to 83.0 GHz at
       slow_hot.
     - lockrange by hand at tt, slow_hot and fast_cold (scratch); tankphase at every corner.
   * - AB5
     - Injection pair and dummy near saturation at slow_hot.
     - serious
     - Dummy collector resistor 100 to 50 ohm. In the extracted run the least Vce at slow_hot is
       0.32 V for the dummy and 0.21 V for the injection pair, unchanged. Raising the quiet rail
       to give the injection pair 0.26 V did not bring lock back at slow_hot (design failures
       note), so its quasi-saturation is not what takes K down there.
     - lockpts at every corner (extracted run); injection at slow_hot (scratch).
   * - AB6
     - Tail, pair and output pair run at or above ikf hot.
     - serious
     - None yet. The lock bench now lists every npn13G2 within 30% of its ikf and prints the highest
       peak-to-ikf ratio: 1.01, 1.06, 0.76 and 1.00 at tt, slow_hot, slow_cold and fast_cold in the
       extracted run, the output pair being the one at or over 1.
     - lockpts at every corner (extracted run).
   * - AB7
     - Reference npn close to 1.5 V.
     - minor
     - None needed. vce_max_v covers every npn13G2 of the IP, the reference included. The highest
       of any run is 1.37 V, during the supply ramp at fast_cold.
     - lockpts and startup at every corner (run).
   * - AB8
     - The quiet rail carries about twice its ripple budget through the follower's Cgd.
     - minor
     - None yet. VQ carries 1.1 mV at tt in a scratch AC run, and the tail base's ripple comes
       through TB.
     - supply bench (run).

Review of the first cut against the corners and the drawn core
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - CR1
     - The lock range is lopsided (72.1 to 93.9 GHz at tt) and too narrow for the corner spread,
       because the core free-runs on one of two tank modes.
     - serious
     - Tank with one phase zero: k = 0.4, 70 ohm secondary load, MIM 86 and 195 fF a side. On
       the schematic it locks 67.1 to 102.0 GHz at tt, 66.2 to 83.0 at slow_hot, 64.6 to 96.5 at
       slow_cold and 68.4 to 112.5 at fast_cold. On the extracted core, with the windings 2% smaller
       and the injection path shortened, the range is 65.9 to 89.0 GHz at tt, 63.5 to 83.4 at
       slow_cold, 68.1 to 101.0 at fast_cold, and 65.5 GHz to under 78.5 GHz at slow_hot: the
       drawn core's wiring takes K down, and lock at slow_hot is pending.
     - tankphase at every corner (one zero at each, row tank_single_zero); lockrange by hand at
       every corner on the schematic and on the extracted core (scratch); lockrange at tt
       (extracted run).
   * - CR2
     - The ripple spur is amplitude modulation through both tails, whose bases hang from TB.
     - serious
     - Split first (scratch, tt, 76 GHz): -41.4 dBc with the output tail's base fed clean, -39.9 dBc
       with the divider tail's. The bias was rebuilt (held IBIAS pin, cascoded turn-round, PMOS
       follower helper), which made TB 4 to 6 dB quieter at 100 MHz, not 13; the output tail has
       half the density, twice the degeneration and a 5 pF filter. Divider-tail filters reached
       -48 dBc but slowed start-up past 18 ns, so they are out. Unmet and pending.
     - ripple at every corner (extracted run: -38.1, -38.5 and -32.4 dBc at tt, fast_cold and
       slow_cold; slow_hot unlocked).
   * - CR3
     - No headroom for a better turn-round at slow_cold.
     - serious
     - The reference stack was lowered by a PMOS follower helper that puts ref 0.6 V below VB, so
       a low-voltage cascode fits. The reference runs at 0.5 mA with 150 ohm. The IBIAS pin now sits
       0.2 to 0.55 V above ground, so the bias source needs that compliance.
     - supply at slow_cold (extracted run, 1.79% against 2%); the crossings give 2.83% and 2.05%
       (listed).
   * - CR4
     - Output swing has 6% margin before extraction.
     - serious
     - Output loads 98 to 131 ohm, once 83 GHz held at slow_cold on the extracted core with
       only 364 mVpp. The extracted run gives 418 mVpp there, under the 440 mVpp aimed at, and
       809, 694 and 655 mVpp at tt, slow_hot and fast_cold.
     - lockpts at every corner (extracted run); lockpts at the ss, cold, bcs-passive crossing
       (scratch, extracted core: 372 mVpp with the 98 ohm loads, 435 mVpp with 131 ohm).
   * - CR5
     - Crossed corners are not run.
     - serious
     - ``make crossed`` runs supply, lockpts and startup on the extracted core at ss/1.62 V/-40 C
       with bcs passives, ff/1.62 V/125 C, and tt with hbt against the passives both ways. Lock
       holds at all three points in each, start-up takes 6.1 to 8.5 ns, and the highest Vce is
       1.41 V. The bias shift misses its 2% at two crossings (listed); the swing miss at the
       cold crossing went with the 131 ohm loads (CR4).
     - make crossed (scratch, on the first drawn core as in DR5; the cold crossing's lockpts again
       on the committed design).
   * - CR6
     - Split devices could break the CPU budget.
     - blocking
     - One Nx = 4 instance matches four drawn kit cells in LVS and extracts as one device, so the
       split costs nothing; the MOS fingers that Magic writes one by one are merged back by
       ``make pex`` (517 s against 122 s for one lockpts point). The transient step went from
       0.25 to 0.5 ps with the tank noise held 4 ps at the same density, which at tt moved the lock
       edges by under 0.1 GHz and the spur by 0.2 dB (scratch runs on the first cut).
     - extracted run: 97 CPU-minutes for both configurations (README run times).
   * - CR7
     - The benches probe devices by schematic path, which the flat extraction renames.
     - serious
     - Devices are found by instance prefix in whatever netlist is simulated, split parts summed;
       the mirror deck names the extracted net xbias_ref.
     - tests on the small extracted test cell and the extracted core (unit tests); every bench in
       the extracted run printed its figures.
   * - CR8
     - The spur FFT refuses a carrier off a whole bin, so the ripple bench failed at 78.5 GHz.
     - minor
     - The ripple bench takes its window from the carrier: three ripple periods where the carrier
       falls on a whole bin, else the shortest number of periods that gives one (four at 78.5 GHz).
     - unit tests at 39.25 GHz, including a -40 dBc sideband read within 1 dB.
   * - CR9
     - A bench run by hand without ``--process`` stopped with a KeyError.
     - minor
     - The benches refuse a missing corner option or an unknown process with a plain message.
     - unit tests of every bench's command line.
   * - CR10
     - Two benches repeated the merge of Vce extremes.
     - minor
     - One helper, ``merge_extremes``, serves lockpts and ripple.
     - lockpts and ripple in the extracted run.

Review of the drawn core against its corners
--------------------------------------------

The landed drawn core was read as built, with about 50 runs on copies of its extraction, and a
fresh reviewer then worked the revised plan by hand. Their findings DC1 to DC12 are below. "Whole
run" is the clean-clone ``.ci/run`` that the README quotes; scratch runs are single benches by
hand on the extracted core of the final sources unless an entry names a copy.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DC1
     - Lock at 83 GHz is lost at slow_hot, and at tt 125 C and ss 27 C, on the extracted core.
     - blocking
     - Compact RF core, quiet bias, levers priced before the redraw, tank re-centred on the new
       extraction and three recorded attempts. 83 GHz still slips at slow_hot, so lock_held,
       ripple_lock, model_continuous and model_margin_point stay pending there, proposed out of
       reach with the loop budget of each attempt.
     - lockpts and the model bench at every corner (whole run); the design failures note, entry
       "Lock at slow_hot on the integrated core"; ``make crossed`` and the two hot crossings
       (scratch lockpts).
   * - DC2
     - The ripple sideband is amplitude modulation made in the bias block (-32.4 dBc at
       slow_cold).
     - serious
     - 0.12 pF from VCC to the held IBIAS pin, so the mirror gates' ripple charge comes through
       the pin and not from the input PMOS, and the rppd and cap_cmim filter on the quiet-rail
       follower's gate. The plan's gate capacitors were not used, because they slowed the
       mirror to 23 ns.
     - ripple at every corner (whole run); supply bench at slow_cold, VCC to the tail base
       -36.2 dB and to VQ -27.5 dB at 100 MHz against -19.0 and -16.7 dB before (scratch).
   * - DC3
     - The bias had lost the specification's rppd and cap_cmim supply filter.
     - serious
     - XRQF (1 kohm) and 5.5 pF in series with XMQ's gate, charged at power-up by XMQC and
       released by XMRI and XRRU.
     - the netlist; supply bench (scratch, above); startup at every corner (whole run).
   * - DC4
     - ``make lock`` as the specification types it simulated the schematic core.
     - serious
     - The by-hand targets simulate the extraction, build it with ``make pex`` when it is missing
       or older than the core's sources, and print the netlist in their first line. SCHEMATIC=1
       selects the schematic.
     - unit tests of the default, the staleness check and ``make -n lock``;
       ``make lock FIN=81e9 CORNER=ss VCC=1.62 TEMP=125`` (scratch).
   * - DC5
     - The upper edge at tt had no margin (89.0 GHz).
     - serious
     - The compact core and the re-centred tank.
     - lockrange at tt (whole run: 63.5 to 95.0 GHz).
   * - DC6
     - The IBIAS pin left the bench's sink 0.22 V at slow_hot.
     - minor
     - The pin sits at 0.30 V or more at every corner, the port table states the 0.3 V compliance,
       and the bench sink is a cascode mirror (2.1% under its reference at slow_hot). The
       benches print the current drawn and the pin voltage.
     - supply bench at the four corners (scratch); ibias_ua and ibias_pin_v of lockpts, ripple,
       startup and supply (whole run).
   * - DC7
     - The testbench lived in Python strings, with four sinks and two latch loads.
     - minor
     - ``benches/orpid_tb.sp`` with ``.param`` defaults, ``benches/ptat_sink.sp`` used by every
       deck, and Python that sets parameters, writes the control block and reads results.
     - one run per bench at tt before and after on the drawn core of the previous sources:
       lockpts, ripple, startup, power, supply, injection and model gave every figure equal,
       tankphase within 0.002 degrees, tanknoise and outbuf_noise equal. The mirror and core-loop
       margins moved from 75.90 to 74.91 degrees, because their sink became the transient
       benches' one. lockrange was not run by itself, since its decks are those of lockpts.
   * - DC8
     - The lock budget does not close at slow_hot with the lower edges kept.
     - blocking
     - Every lever priced with its cost on the tt and fast_cold lower edges and its power, the
       combination chosen before the redraw.
     - the lever table in the design failures note (entry "Lock at slow_hot priced on the wiring
       budget"); lockrange at tt (whole run: 63.5 to 95.0 GHz) and fast_cold (scratch: 64.9 to
       104.5 GHz).
   * - DC9
     - The injection pair is forward-biased at the collector when hot.
     - serious
     - Not fixed. The buffer's loads hang from VQ, which already sits 0.09 to 0.28 V under the
       pair's bases, so no change inside the buffer can lift the collectors to the bases, and a
       rail 0.3 V above VQ does not fit under the quiet stack at 1.62 V and -40 C. Priced with an
       ideal rail at +2.2 to +2.8 GHz.
     - lockpts and ripple print the pair's least Vce and largest Vbc (whole run); the design
       failures note.
   * - DC10
     - Gate capacitors on the mirror made the bias settle in about 23 ns.
     - serious
     - No gate capacitors. The start-up bench prints the divider tail's settling into a 2% band
       (tail_settle_ns), which must fall before its 30 ns amplitude window.
     - the own row bias_settled_startup at every corner (whole run: 15.9, 21.8, 20.7 and 13.1 ns
       at tt, slow_hot, slow_cold and fast_cold); unit tests of the settling measurement.
   * - DC11
     - The model's continuity row had no margin, and the model read 1 to 5 GHz low at slow_hot.
     - serious
     - ``make model-check`` records the model's edges against the transistors' at slow_hot and
       slow_cold. The model's phase offset now takes the tank's phase where the tank was held,
       which put the upper edges within 0.2% at tt and 1.2% at slow_cold of the transistors. The
       lower edges read 1.8 to 5.5% high, and the tt lower-edge goal (3.3%) is pending.
     - ``doc/model_check.rst``; model bench at every corner (whole run); unit tests of the
       offset and the loop budget.
   * - DC12
     - The wiring budget was tighter than two-row quads reach.
     - serious
     - Quads and coupling capacitors drawn and extracted alone first, then the core. Every RF net
       still misses its budget by 1.2 to 4.8 fF, part of which the kit's cell carries itself.
     - the wiring table that ``make pex`` prints, kept in the layout notes.

A fresh reviewer, given the specification, the plan and the as-built netlists, then worked cases
through the quiet bias, the wider helper follower, the 100 ohm termination and the re-centred tank.
Its findings are DB1 to DB5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DB1
     - Capacitance on the IBIAS pin undoes the feed-forward. At slow_cold, 81 GHz, the spur is
       -49.4 dBc with none, -41.7 dBc with 0.5 pF and -35.9 dBc with 1 pF, so the row fails near
       0.65 pF and the plan's -43 dBc near 0.4 pF.
     - serious
     - Not fixed. The port table states the limit. Feeding the mirror gates' charge from a node
       that the sink cannot load is the next step. XCFF on XMNC's drain was tried by the reviewer
       and left 2.7% of AM.
     - the reviewer's ripple runs at slow_cold with a pin capacitor (scratch). No CI run loads the
       pin.
   * - DB2
     - During the 2 ns ramp at 1.98 V and 125 C the divider tail reaches 1.62 V collector to
       emitter at ss, tt and ff, because E floats about 0.38 V under VCC until the base line
       rises. No signed corner combines 1.98 V with 125 C (fast_cold reads 1.41 V).
     - serious
     - Not fixed, listed as the own pending key crossed_ramp_vce. A bleed from E to ground or a
       faster base line must be priced on the start-up bench.
     - the reviewer's start-up runs (scratch); ``make crossed`` now includes ff at 1.98 V and
       125 C.
   * - DB3
     - The injection pair saturates when hot, and the 100 ohm termination drives it harder
       (largest Vbc 0.69 V at slow_hot against 0.67 V with 50 ohm).
     - serious
     - Not fixed (DC9), listed as the own pending key injection_pair_saturation.
     - injbuf_vbc_max_v and injbuf_vce_min_v of lockpts and ripple (CI run).
   * - DB4
     - The wider XMH leaves XQREF 0.19 V over its emitter at slow_hot, not 0.3 V as its comment
       said, and its soft saturation takes about 3% off the bias currents there.
     - minor
     - Comment corrected. A cascode on XQREF's collector would remove the error and was not built.
     - the reviewer's operating points (scratch); the mirror bench at every corner (CI run).
   * - DB5
     - The slow-IBIAS start-up check did nothing, because the operating point precharged its RC.
     - minor
     - The bench sink switches its reference on from zero (DR6).
     - ``make startup-checks``; a scratch startup run at slow_cold with 8 ns.
