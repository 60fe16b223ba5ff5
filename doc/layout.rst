Drawn core
==========

The core (``orpid_core``: injection buffer, divider with its resonator capacitors, bias mirror and
the output buffer's base-bias sink) is drawn by ``layout/orpid_core.py`` with klayout.db. Every
npn13G2 is built from the kit's fixed Nx = 1 cell in ``sg13g2_pr.gds``. MOS, rppd and cap_cmim
are the kit's PCells, so the script runs under ``klayout -zz`` with ``KLAYOUT_PATH`` set
(``make layout``). The device sizes stand as named constants at the top of the script and must
follow the block netlists in ``spice/``.

.. image:: orpid_core.png
   :width: 300

The cell is 208 x 339 um (70,600 um², ``make layout`` of the final sources). The RF devices form one cluster on the matched axis,
described below. The bias devices sit in rows, and between the rows run channels of horizontal
Metal3 tracks, one track for each net that the rows beside it need. A device terminal reaches its
track by a straight vertical run (Metal1 or Metal2 from transistors and resistors, Metal4 from
capacitor plates) and a via stack. A net that lives in more than one channel is joined by a
vertical Metal4 spine in a field on the right. No net is routed by a tool. The script checks its
own wires for shorts and spacing before it writes the GDS and stops with an error if it finds one.

Floorplan
---------

From the top down:

- secondary capacitors XCSP and XCSN and the secondary load XRS, mirrored about the axis, over a
  channel with SP, SN, GND and TB
- the RF cluster with its passives on both sides (next section)
- a channel with INP, INN, VQ, GND and TB
- bias references (XQREF, XQQD, XRREF, XRQ, XRZ, XRCG and XROB)
- cascodes XMPQ, XMPINC, XMPUC and XMPRC in one NWell on VCC, then the helper XMH in its own NWell
  on VB
- NMOS row: quiet-rail follower XMQ and its copy XMQD, pin hold XMNC, start-up XMSD and XMSU, clamp
  XMCL
- reference mirror XMPREF, drawn as four parallel parts of 30 fingers
- pull-up mirror XMPU (four parts of 24 fingers) and the input mirror XMPIN
- capacitors XCQG, XCVB and XCC, and the start-up resistor XRSU (95 um long)
- the quiet-rail filter: three 35 um capacitors XCQF1 to XCQF3, the feed-forward capacitor XCFF
  from VCC to the IBIAS pin and the filter resistor XRQF
- the release resistor XRRU of the filter's power-up charge path, in a row of its own

Every PMOS has a well tie on each side, so no P+ lies more than 20 um from one (LU.a). That is why
XMPREF and XMPU are split. LVS joins the parallel parts, and so does ``layout/merge_fingers.py``.
The helper node ref is the high-impedance node of the helper loop, so XMPRC is placed at the right
end of its row next to XMH, and XMCL at the right end of the NMOS row. Its tracks then run only
from there to the spines, and its spine is the third, after TB and GND. The tracks of TB, ref, comp,
mirror_gate and cascode_gate are 0.5 um wide in the bias channels.

RF cluster
----------

The switching pair, the tail with its dummy and the injection pair are each a quad of eight kit
cells in two rows of four. The three quads are stacked on one axis, the pair at the top, then the
tail, then the injection pair.
Rows and columns abut at 7.11 and 6.7 um, where the cells' pSD rings merge, so the cluster is
26.8 x 42.7 um with no channel inside it. Each quad is a checkerboard:

.. list-table::
   :header-rows: 1

   * - Quad
     - A (upper row columns 1 and 3, lower row columns 2 and 4)
     - B (the other four cells)
   * - switching pair
     - XQ1 (collector CP)
     - XQ2 (collector CN)
   * - tail
     - XQT (collector E, base INJ)
     - XQD (collector DC, base DUM)
   * - injection pair
     - XQIP (collector xcp, base BP)
     - XQIN (collector xcn, base BN)

Both devices of a quad have the same centroid, and a mirror about the axis turns one into the
other. The wiring keeps that mirror except for the heights of the tracks and the dummy
collector's exit on the right, so CP and CN extract within 0.1 fF of each other, INJ and DUM within
0.4 fF and the two injection collectors within 0.8 fF. Each cell has three lanes for vertical runs
beside its terminals (outer, link and inward), mirrored between the left and right halves of the
quad.

- **Pair.** In every column the upper cell's base and the lower cell's collector are the same
  net, joined by a straight Metal1 run inside the column. The upper collector and the lower base
  are the other net, joined by a Metal4 run in the outer lane. CP and CN each have one Metal3 bar
  across the middle of the quad, 3.1 um apart, which every column reaches with one via stack. The
  emitters are joined by Metal2 straps along both rows and one run on the axis.
- **Tail.** E comes down from the pair's lower strap in each column, on Metal2 to the upper row
  and on Metal4 past it to the lower row. INJ and DUM have one track each between the rows, 2 um
  apart, and the lower row's bases rise to them on Metal4 in the outer lanes. DC has one track
  above the quad. The emitter tracks lie over the rows and meet at the quad's edges (ET on the
  left, ED on the right), from where they leave above the coupling capacitors.
- **Injection pair.** Both collector tracks run above the quad and the lower row's collectors
  rise to them on Metal4. BP and BN run between the rows, the emitter tracks over the rows.

Beside the cluster, mirrored about the axis:

- the primary capacitors XCPP and XCPN beside the pair, with the top plate's landing at the cells'
  edge. The CP and CN bars end on it, and the ports CP and CN are labelled there.
- the coupling capacitors XCCP and XCCN beside the tail, 1 um from the cells. The bottom plate
  reaches INJ or DUM by a Metal5 tab, and the top plate leaves downwards to the injection
  collector's track. The base feeds XRT and XRD lie under them, with their terminals on the tab's
  via stack.
- the loads, terminations and emitter resistors of the injection pair beside it, each inner
  terminal stacked onto its track
- the bypass capacitors XCET and XCED 20.8 um out, with the tail degenerations outside them, and
  the input capacitors XCIP and XCIN below them. XCDC and XRDC sit outside XRED on the right.

Nothing is placed between the rows of a quad or between the quads.

Wiring
------

``make pex`` prints the wiring capacitance of each RF net (``layout/wiring.py``), which is the sum
of the extracted capacitors from that net to every other net. We drew the quads and the coupling
capacitors alone first, as the test cell ``tests/cases/rf_quads`` (its own schematic with the
eight devices, extracted with ``signoff extract tests/cases/rf_quads.toml rf_quads``). The table
compares it with the core drawn around it and with the previous drawing.

.. list-table:: Wiring capacitance from ``signoff extract`` (fF)
   :header-rows: 1

   * - Net
     - Previous drawing
     - Quads alone
     - Core now
     - Budget
   * - CP
     - 20.9
     - 7.2
     - 9.3
     - 8
   * - CN
     - 21.1
     - 7.1
     - 9.2
     - 8
   * - E
     - 24.7
     - 12.7
     - 12.8
     - 10
   * - INJ
     - 16.0
     - 10.7
     - 11.5
     - 8
   * - DUM
     - 17.7
     - 11.0
     - 11.8
     - 8
   * - injection collector xcp
     - 16.7
     - 9.7
     - 12.0
     - 8
   * - injection collector xcn
     - 15.7
     - 10.7
     - 12.8
     - 8
   * - SP
     - 7.3
     -
     - 6.7
     -
   * - SN
     - 7.7
     -
     - 7.2
     -
   * - BP
     - 20.3
     - 5.6
     - 14.6
     -
   * - BN
     - 21.6
     - 5.6
     - 14.4
     -
   * - DC
     - 27.4
     - 5.5
     - 21.7
     -

The previous drawing is commit ef47210. The core adds the primary capacitors' landings and fringe
to CP and CN, the loads to the injection collectors, and the input capacitors and bypass paths to
BP, BN and DC, which are not budgeted. No RF net of the core meets its budget. They miss it by
1.2 fF (CN) to 4.8 fF (xcn). The quads alone meet it on CP and CN, and the primary capacitors add
2.1 fF there. RF wires are 0.4 um wide and via pads 0.4 um square. The extraction carries no wire
resistance. By the kit's 88 mohm per square of Metal3, the INJ track is about 6 ohm end to end.

Part of each figure comes with the devices and cannot be drawn away. One kit cell extracted alone
carries 0.64 fF on its emitter and 0.28 fF on its collector and on its base, so the cells alone put
2.2 fF on CP and CN, 6.2 fF on E and 1.1 fF on INJ, DUM and each injection collector. The Metal5
bottom plate of XCCP is 15.3 um square, which by the area and edge terms of the kit's Magic rules
(7.1 aF/um² and 27.5 aF/um to the substrate) is up to 3.4 fF, and the top plate's edge adds about
1.5 fF between INJ and the injection collector. With the coupling capacitors at a 3.3 um side (the
planted fault below) INJ and DUM fall to 6.9 fF, so the 14.1 um capacitors with their tabs and
landings account for 4.5 fF of INJ. The schematic lists XCCP as ``CP INJ`` and LVS takes a
MIM's top plate first, so the bottom plate on the injection collector needs the terminal order
turned in the injection buffer's netlist, which this drawing does not change.

We tried it in a scratch copy: ``XCCP INJ CP`` and ``XCCN DUM CN`` in the netlist, the bottom plate
tabbed onto the collector track and the top plate landed on the base track, 0.6 um further from the
cells. DRC and LVS passed. The runs are those of the next section, on that copy.

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn as the netlist stands
     - Plates turned over
   * - INJ, DUM (fF)
     - 11.5, 11.8
     - 9.4, 9.4
   * - xcp, xcn (fF)
     - 12.0, 12.8
     - 12.3, 12.9
   * - Model edges at slow_hot (GHz)
     - 64.40 to 76.55
     - 64.38 to 76.57
   * - Model edges at tt (GHz)
     - 65.33 to 95.90
     - 65.30 to 95.97
   * - Model K at 83 GHz, slow_hot and tt
     - 0.253, 0.529
     - 0.253, 0.531
   * - Lock points at slow_hot, 74 / 78.5 / 83 GHz
     - held / 2 slips / 30 slips
     - held / 4 slips / 30 slips

Turning the plates over takes 2 fF off INJ and DUM and moves no edge by more than 0.07 GHz, so it
is not worth a change to the netlist.

Other results of the extraction:

- CP and CN couple 1.1 fF to each other (2.3 fF before) and 1.8 fF each to E, 1.1 fF of it inside
  the cells.
- INJ takes 1.4 fF from ET and 1.1 fF from ED, of which 0.6 fF is inside the tail cells, and DUM
  1.1 and 0.8 fF. The emitter tracks over the rows are the rest. INJ and DUM couple 0.9 fF to each
  other and 1.6 and 1.9 fF to their injection collectors, most of it at the coupling capacitors'
  plate edges.
- Narrowing the RF wires and via pads from 0.5 to 0.4 um and the pair's emitter straps from 0.6 to
  0.3 um took 0.5 to 1.0 fF off every RF net.
- Moving the collector track of the injection pair 0.7 um further from the emitter track, and
  running the coupling capacitor's tab past its top plate onto the load's terminal, changed no net
  by more than 0.3 fF, and the second broke TM1.a. Neither was kept.

The base line TB is the last track of every channel it uses, under a ground track that runs its whole
length, and it is the first spine. Of its 163.3 fF, 121.4 fF go to GND. The largest couplings are to
ref (14.8 fF) and pullup_mid (7.5 fF), which come from the devices themselves: XMCL and XMH have
VB as their source and ref as drain or gate, and XMPUC has VB as its drain. VCC adds 5.1 fF. The
supply bench has not been rerun on this drawing.

Ports
-----

Every port is labelled on Metal3 in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Track
   * - CP, CN
     - outer ends of the pair's bars, at the primary capacitors' landings
   * - SP, SN
     - channel under the secondary capacitors
   * - GND, TB, INP, INN
     - channel under the RF cluster (TB on its VB track)
   * - OBB
     - channel over the bias references
   * - VCC
     - channel over the reference mirror XMPREF
   * - IBIAS
     - channel over the NMOS row

Split devices in LVS and extraction
-----------------------------------

We drew a small test cell (``tests/cases/npn_split``) with one Nx = 4 npn13G2 made of four kit
cells in parallel, an rppd in its emitter and one more Nx = 1 device, inside a subcircuit of the
schematic. Its results hold for the core as drawn:

- The schematic keeps one Nx = 4 instance. LVS counts the emitters of parallel cells (netgen sees
  ``npn13g2 emitters=4`` on both sides), so one Nx = 4 instance matches four drawn cells. Four
  Nx = 1 instances in the schematic match too.
- With one Nx = 4 instance, ``signoff extract`` writes one device with ``nx=4`` under the
  schematic's path, with dots turned into underscores (``XTAIL_XQ``, in the core ``XDIV_XQT``).
  With four Nx = 1 instances it writes ``X0`` to ``X3`` and the names are lost.
- Resistors and capacitors are renumbered (``X0``...). Inner nets keep the schematic's names
  (``xtail_eq``, ``xdiv_e``).
- Magic writes one MOS for every PCell finger, 403 devices for the 14 MOS of the core.

The benches find a probed npn by instance prefix (``measure.netlist.devices_of``): a device
belongs to a schematic instance if its path, with dots read as underscores, is the instance or
begins with it and an underscore. Split parts are summed in power and listed one by one in
supply. An instance with no device stops the bench. ``tests/test_extracted.py`` draws and
extracts the test cell and checks the lookup and the summed collector current in ngspice against
the schematic, and ``tests/test_core_layout.py`` checks that every probed npn of the extracted
core is found.

Simulation cost
---------------

One 10 ns lockpts run at tt and 78.5 GHz, timed with ``/usr/bin/time`` while other workers shared
the machine:

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU (s)
     - Swing (mVpp)
   * - Schematic, Nx = 4 devices (two runs)
     - 107.4, 106.2
     - 771
   * - Schematic, every Nx = 4 and Nx = 2 npn13G2 as Nx = 1 instances (two runs)
     - 146.8, 146.3
     - 773
   * - Extracted core, one MOS per finger
     - 516.8
     - 916
   * - Extracted core, fingers merged
     - 122.4
     - 916

The extracted rows were run on the first drawn version of the core (before TB was moved beside GND
and the RF tracks were narrowed), from a scratch copy whose schematic had its wire loads taken out
and whose ``orpid_core`` was the extracted netlist. Finger by finger the extracted core costs almost
five times the schematic, and merging the fingers back changes no figure. ``make pex`` therefore
writes ``build/extracted/orpid_core.merged.spice`` (``layout/merge_fingers.py``), which
``signoff/orpid_core.toml`` names as the core's own extraction. It holds all of Magic's
capacitance and matches the schematic.

Lock on the extracted core
--------------------------

We ran the benches by hand with ``--extracted`` on the merged extraction of ``make pex``, tank and
output buffer as schematics, each from a copy of the sources so that no later build changed the
netlist under a run. The model rows come from ``python3 benches/model.py --process ss --vdd 1.62
--temp 125 --res wcs --cap wcs --hbt wcs --extracted`` and the same at tt (1.8 V, 27 C, typical
passives) and at fast_cold (ff, 1.98 V, -40 C, bcs passives), the lock points from
``benches/lockpts.py`` with the slow_hot arguments. K in this table is the model bench's, at 0 dBm.
The model was not run at slow_cold.

.. list-table::
   :header-rows: 1

   * - Run
     - Previous drawing (commit ef47210)
     - RF cluster
   * - Model edges at slow_hot (GHz)
     - 63.57 to 73.02
     - 64.40 to 76.55
   * - Model edges at tt (GHz)
     - 65.07 to 88.00
     - 65.33 to 95.90
   * - Model edges at fast_cold (GHz)
     - 67.82 to 99.13
     - 68.00 to 107.48
   * - Model K at 74, 78.5, 83 GHz, slow_hot
     -
     - 0.293, 0.273, 0.253
   * - Model K at 74, 78.5, 83 GHz, tt
     -
     - 0.593, 0.562, 0.529
   * - Model's unlocked inputs at slow_hot
     - 91
     - 65
   * - Twice the free-running frequency on the model bench, slow_hot and tt (GHz)
     -
     - 72.7 and 81.2
   * - Lock points at slow_hot, 74 / 78.5 / 83 GHz
     - held / 28 slips / 30 slips
     - held / 2 slips / 30 slips
   * - Least swing and highest Vce at slow_hot (lockpts)
     -
     - 694 mVpp, 0.91 V

The cluster gains 3.5 GHz at the upper edge at slow_hot and 7.9 GHz at tt, and the lower edge
moves up by 0.83, 0.26 and 0.18 GHz at slow_hot, tt and fast_cold. At slow_hot that is more than
the one-half line of the lever table in *Orpid architecture* (Revisions after the drawn core),
+2.7 GHz, although CP and CN kept almost half of their wiring. 83 GHz is still lost at slow_hot,
on the model (its least margin is -11.0 degrees at 83 GHz) and on the transistors, and 78.5 GHz
slips twice in 10 ns. The model's transistor run at tt held 74 GHz, its least-margin input. The
wiring alone does not close lock at slow_hot, as the lock-margin budget of the same section
expected.

Earlier runs on the drawings before, with K from ``benches/injection.py``:

.. list-table::
   :header-rows: 1

   * - Core netlist
     - Corner
     - K at 74, 78.5, 83 GHz
     - Points held
     - Note
   * - Extracted, commit 73ad3ff
     - slow_hot
     - 0.531, 0.516, 0.486
     - 0
     - 74 GHz slips 4 times, 78.5 GHz 28, 83 GHz 30
   * - Extracted, commit ef47210
     - slow_hot
     - 0.552, 0.546, 0.514
     - 1 (74 GHz)
     - 78.5 GHz slips 28 times, 83 GHz 30 times
   * - Extracted, commit ef47210
     - tt
     -
     - 3
     - least swing 704 mVpp

These were ``python3 benches/injection.py --process ss --vdd 1.62 --temp 125 --extracted`` and
``python3 benches/lockpts.py --process ss --vdd 1.62 --temp 125 --extracted --jobs 2`` (and the
same at tt, 1.8 V and 27 C). The schematic holds all three points at slow_hot with K = 0.81.

The shorter injection path gains 0.02 to 0.03 in K. To see where the rest goes, we removed the
wiring capacitors of some nets from copies of the extraction and ran the injection bench at
slow_hot. Its 6 ns runs also tell whether the core held lock.

.. list-table::
   :header-rows: 1

   * - Wiring removed from
     - K at 74, 78.5, 83 GHz
     - Locked
   * - no net
     - 0.552, 0.546, 0.514
     - 74 GHz
   * - INJ, DUM, both injection collectors
     - 0.695, 0.681, 0.645
     - 74 GHz
   * - the same and BP, BN
     - 0.744, 0.730, 0.695
     - 74 GHz
   * - the same as the second row and CP, CN, E
     - 0.753, 0.718, 0.650
     - all three
   * - all nine
     - 0.793, 0.762, 0.704
     - all three
   * - every net
     - 0.811, 0.778, 0.718
     - all three

The second row was run on the drawing before the terminations moved, the others on commit
ef47210. The extracted devices cost little, and the loss is in the wiring of these nine nets. The
injection path alone cannot restore lock at slow_hot. CP, CN and E decide lock more than K shows,
because their load detunes the tank. The tank nets and the injection path must both lose most of
their wiring, or the tank and the injection buffer must be retuned for the drawn loads.

Results
-------

One whole run of ``signoff run -j 2 signoff/orpid_core.toml`` on the current script, after
``make pex``, ended ``SIGNOFF PASS orpid_core``:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no errors
   * - LVS
     - match, 54 devices and 11 ports
   * - Extraction
     - 1368 fF of wiring, 311 capacitors
   * - core_bias_stability
     - met, least 69.0 degrees at fast_cold (tt 75.8, slow_hot 116.4, slow_cold 69.4)
   * - Dummy-collector fault
     - caught by LVS

The table below and the split that follows it were made on the previous schematic of the bias, on
which the row failed. The current schematic passes on the drawn core with the margins above.

Helper-loop phase margin on the core alone (``benches/core_loop.sp``, row core_bias_stability, at
least 60 degrees). TB carries the output tail's base network and the tank is its winding
resistance. The schematic rows come from the same deck with ``spice/orpid_core.sp`` in place of the
extracted core, run by hand with ngspice.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Extracted (deg)
     - 64.0
     - 106.0
     - 57.8
     - 58.4
   * - Unity gain (MHz)
     - 440
     - 165
     - 443
     - 510
   * - Schematic (deg)
     - 68.1
     - 108.6
     - 61.8
     - 62.8
   * - Unity gain (MHz)
     - 498
     - 171
     - 502
     - 578

The rebuilt bias leaves the schematic only 1.8 degrees above the limit at slow_cold, and the
drawing takes about 4. We split the loss at slow_cold by editing the extracted netlist:

- With every wiring capacitor removed, the margin is 60.0 degrees, so the wiring costs 2.2
  degrees. Removing only the capacitors to GND gains 1.4 degrees, and only those on TB 1.0.
- With the wiring removed and the MOS simulated with ``pre_layout=1`` as on the schematic, it is
  61.7 degrees. The kit's post-layout mode (``pre_layout=0``, which the extraction writes) takes
  the other 1.7 degrees.

At fast_cold the margin without wiring is 61.5 degrees, so the wiring costs 3.1 degrees there.
A drawing without any wiring would thus only just reach the limit at slow_cold. The schematic must reach about
65 degrees at slow_cold and fast_cold before the drawn core can pass this row.

Planted fault
-------------

``tests/faults/dummy_collector_open.patch`` leaves out the via between the dummy's collector
track and the landing of XCDC's top plate. The four cells of XQD stay joined by their track, and
XCDC and XRDC stay joined by the Metal4 run between them, but the two halves never meet. The fault
is listed with ``build = "make layout"`` and ``fails = "lvs"``. With it, ``signoff extract`` finds
the collectors of XQD on a net of their own, apart from XRDC and XCDC.

``tests/faults/injection_cap_small.patch`` draws XCCP and XCCN at a 3.3 um side in the schematic and
the drawing. The coupling capacitors are then centred on their base tracks, so both plates still
meet their tracks and LVS matches.

Open items
----------

- The extracted core holds only 74 GHz at slow_hot, and the model's upper edge there is 76.6 GHz.
  No RF net meets its wiring budget (Wiring).
- Turning XCCP and XCCN over (INJ and DUM on the top plate) takes 2 fF off INJ and DUM and changes
  neither K nor the model's edges (Wiring). Turning XCIP and XCIN over would move the Metal5 plate
  from BP to the driven input. Both need the terminal order changed in ``spice/orpid_injbuf.sp``,
  because LVS does not permute cap_cmim, and neither is drawn.
- Lock at tt, slow_cold and fast_cold, the lock range and the other benches have not been rerun
  on this drawing.
- ``signoff/orpid_core.toml`` needs ``make pex`` before ``signoff run``, because its extraction
  file is built.
- ``signoff/orpid.toml`` does not yet name the layout, so its rows are still judged on the
  schematic.
- The layout has no density fill and is not checked for antennas.

Failures met
------------

- **Seen:** DRC pSD.b (0.3 um notch) between npn13G2 cells at a 7.0 um pitch.
  **Cause:** the cells' pSD rings came 0.3 um apart, under the 0.31 um rule.
  **Fix:** the cells abut at 6.7 um, where the rings merge.
- **Seen:** DRC LU.a on the turn-round PMOS.
  **Cause:** one well tie at the end of the row left P+ more than 20 um from it.
  **Fix:** a tie on each side of every PMOS.
- **Seen:** LVS fails on ideal elements (XBIAS/XWIB and 19 more).
  **Cause:** the schematic's estimated wire loads.
  **Fix:** the wire loads were taken out of the four core netlists, and LVS matches.
- **Seen:** lockpts stopped with "no device for tail_vce_min_v" on the split-device scratch netlist.
  **Cause:** the tail figures looked devices up by exact schematic path.
  **Fix:** lookup by instance prefix, as above.
- **Seen:** with every resistor drawn 1.6 times longer and every capacitor 1.25 times larger
  (a scratch copy of the script), DRC found TopMetal1 and Metal1 spacing errors.
  **Cause:** the bypass capacitors were placed from the tail bypass width instead of the dummy
  capacitor's, and the injection loads, 10 um tall, reached into the channel below their row.
  **Fix:** every row takes its height from its tallest device, and places each capacitor from its
  own size. Both that copy and one with resistors 0.6 times and capacitors 0.8 times as large now
  pass DRC.
- **Seen:** in the smaller copy the script stopped on a Metal4 short between DC and ED.
  **Cause:** the dummy's collector link crossed the run of the dummy bypass capacitor, whose track
  lay below DC.
  **Fix:** DC is now the third track of its channel, above ET and ED.
- **Seen:** CP took 4.6 fF from the emitter node E and CN 2.9 fF.
  **Cause:** under the pair the CP track ran beside the E track.
  **Fix:** a ground track beside CN above the pair and beside CP below it (commit ef47210).
- **Seen:** the fault patch no longer applied after the channels were reordered.
  **Cause:** its context held the changed channel line.
  **Fix:** the patch was made again, and ``tests/test_faults.py`` checks that every planted fault
  still applies.
- **Seen:** after the bias was redrawn, CP and CN carried 37 fF each, 10.6 fF of it between them.
  **Cause:** the spine list was built from every net with tracks in two channels, so CP, CN and DC
  got a spine of their own beside their links.
  **Fix:** the spines are listed by name again, bias and supply nets only.
- **Seen:** core_bias_stability at 57.7 degrees at slow_cold and 58.1 at fast_cold.
  **Cause:** the schematic has 61.8 and 62.8 degrees there, and the drawing takes about 4.
  **Attempts:** the helper node ref moved next to its spine and its tracks narrowed (131 to 99 fF),
  which gained 0.1 degrees. Cutting the ground track beside TB back to where it is used gained
  nothing, so the full-length track was kept. **Status:** closed by the later schematic, which
  passes with 69.1 degrees at fast_cold.
- **Seen:** the extracted core held none of the three points at slow_hot (K = 0.516 at 78.5 GHz).
  **Cause:** about 20 fF of wiring on each net of the injection path, mostly fringe to the
  substrate along runs of 40 to 60 um.
  **Fix:** the shorter injection path of commit ef47210. INJ went from 19.7 to 16.0 fF and 74 GHz
  now holds, but K rose only to 0.546 at 78.5 GHz. **Status:** open, see Open items.
- **Seen:** with 2.5 um of extra clearance beside the RF tracks, every net of the injection path
  grew by 0.5 to 1.5 fF.
  **Cause:** the vertical runs across the taller channels grew longer, and Metal1 drops cost more
  than the coupling they saved.
  **Fix:** the clearance is 1 um.
- **Seen:** the planted dummy-collector fault no longer applied.
  **Cause:** the base feeds were added after the link it removes.
  **Fix:** the patch was made again from the current script.
