Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Their findings DR1 to DR12 are kept below in our own words, with the fix that the first cut carries
and the run that covers each. A second reading of the plan gave the cases SR1 to SR4, and a fresh
reviewer then read the as-built first cut (its changed sizes and budgets) against the
specification and the plan, which gave AB1 to AB8.

"Run" means that the named bench or test was run in the CI run of the first cut (``.ci/run`` on a
clean clone, which runs the unit tests and ``signoff run`` whole); a figure from a scratch run or
from the bias block's own scratch runs says so. Both kinds of run are described in the design
failures note. "Not yet" means that nothing has shown the case.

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
     - lockpts at every corner (run, 3 points held at each); lockrange at tt (run); model's K per
       corner (not yet, no model).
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
     - tanknoise (run, 8.3 uA at tt), startup at every corner (run). Three seeds, ten times the
       noise, and no noise (not yet).
   * - DR6
     - Start-up read after the limiting output buffer.
     - serious
     - t90 and amplitude on v(CP) - v(CN), frequency at the output.
     - startup (run). IBIAS through an 8 ns RC (not yet).
   * - DR7
     - Helper loop slews, bias late.
     - serious
     - 0.3 mA bleed, compensation under 0.5 pF.
     - mirror at every corner (run, at least 60 degrees); startup t90 at slow_cold (run). Tail
       current reaching 90% within 8 ns was shown only in the bias block's own scratch runs.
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
     - LVS of the drawn core (not yet, no layout).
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
     - Not built yet. The model must use atan(K / sqrt(1 - K^2/4)) and be followed by a
       transistor run at its least-margin frequency.
     - model (not yet, pending).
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
     - Dummy collector resistor 100 to 50 ohm, least Vce 0.39 V at slow_hot. The injection pair
       is unchanged at 0.24 V, and K at slow_hot is 0.76 to 0.84 against 1.18 to 1.22 at tt.
     - lockpts and injection at slow_hot (scratch).
   * - AB6
     - Tail, pair and output pair run at or above ikf hot.
     - serious
     - None yet. Lock is held at slow_hot; the device sizes are revisited with AB4.
     - lockpts at slow_hot (run); peak currents (not yet).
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
