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

The cell is 191 x 357 um (68,144 um²). Devices sit in rows, and between the rows run channels of
horizontal Metal3 tracks, one track for each net that the rows beside it need. A device terminal
reaches its track by a straight vertical run (Metal1 or Metal2 from transistors and resistors,
Metal4 from capacitor plates) and a via stack. A net that lives in more than one channel is joined
by a vertical Metal4 link: CP, CN and the dummy collector next to the arrays, the bias and supply
nets in a spine field on the right. No net is routed by a tool. The script checks its own wires for
shorts and spacing before it writes the GDS and stops with an error if it finds one.

Floorplan
---------

From the top down:

- resonator capacitors XCPP, XCSP, XCSN, XCPN and the secondary load XRS, mirrored about the
  array axis
- switching pair XQ1 and XQ2
- tail XQT and its dummy XQD, with the base feeds XRT and XRD at the ends of the row
- tail passives: the dummy capacitor XCDC on the axis, then from the inside out the coupling
  capacitor, the bypass capacitor and the degeneration, tail side on the left and dummy side on
  the right, and the dummy load XRDC at the right end
- injection pair XQIP and XQIN, with the loads XRLP and XRLN at its ends and the terminations XRTP
  and XRTN outside them
- input capacitors and emitter resistors
- bias references (XQREF, XQQD, XRREF, XRQ, XRZ, XRCG and XROB)
- cascodes XMPQ, XMPINC, XMPUC and XMPRC in one NWell on VCC, then the helper XMH in its own NWell
  on VB
- NMOS row: quiet-rail follower XMQ and its copy XMQD, pin hold XMNC, start-up XMSD and XMSU, clamp
  XMCL
- reference mirror XMPREF, drawn as four parallel parts of 30 fingers
- pull-up mirror XMPU (four parts of 24 fingers) and the input mirror XMPIN
- capacitors XCQG, XCVB and XCC, and the start-up resistor XRSU (95 um long)

Every PMOS has a well tie on each side, so no P+ lies more than 20 um from one (LU.a). That is why
XMPREF and XMPU are split. LVS joins the parallel parts, and so does ``layout/merge_fingers.py``.
The helper node ref is the high-impedance node of the helper loop, so XMPRC is placed at the right
end of its row next to XMH, and XMCL at the right end of the NMOS row. Its tracks then run only
from there to the spines, and its spine is the third, after TB and GND. The tracks of TB, ref, comp,
mirror_gate and cascode_gate are 0.5 um wide in the bias channels.

Matching
--------

The three Nx = 4 pairs share one column pitch of 6.7 um, at which the cells abut and their pSD
rings merge. Each pair is interleaved ABBA BAAB about the same axis, so both devices of a pair
have the same centroid:

.. list-table::
   :header-rows: 1

   * - Row
     - A
     - B
   * - switching pair
     - XQ1 (collector CP)
     - XQ2 (collector CN)
   * - tail
     - XQT
     - XQD
   * - injection pair
     - XQIP
     - XQIN

The dummy tail is placed in the tail's own row and loaded as the tail is. Its base feed,
degeneration, bypass capacitor and coupling capacitor mirror the tail's about the axis, and its
base and emitter tracks run beside the tail's. CP and CN each have one track next to the switching
pair and one a pitch away (collectors of XQ1 near, bases of XQ2 far, and the reverse for CN), and
their links sit at mirrored places. A ground track runs beside CN above the pair and beside CP
below it, so both nets have the same neighbours. Without it CP alone ran beside the emitter node E
and took 1.7 fF more from it.

.. list-table:: Extracted wiring capacitance (fF)
   :header-rows: 1

   * - Net
     - Total
     - To GND
     - To the other side
     - To E
   * - CP
     - 20.9
     - 15.4
     - 2.3
     - 2.9
   * - CN
     - 21.1
     - 15.7
     - 2.3
     - 2.9

Injection path
--------------

The injection path was redrawn to shorten its nets:

- The coupling capacitors XCCP and XCCN sit next to XCDC, the bypass capacitors outside them.
  INJ and DUM reach their plates inside the span of the array bases, and so do the injection
  collectors from the channel above the injection pair.
- The base feeds XRT and XRD sit in the tail row 3 um beyond the array ends, so their runs down
  to INJ and DUM are as short as the bases' own. Before, they ran from the passive row up
  through the whole channel.
- The terminations XRTP and XRTN sit in the injection row outside the loads, with short runs
  down to BP and BN.
- Every RF track keeps 1 um more clearance from its neighbours (``RF_CLEARANCE``). The cell
  grew 16 um taller with it.

Most of what remains goes to GND, and most of that is fringe to the substrate. In the kit's
Magic extraction rules Metal1 has 40 aF/um of edge against 31 on Metal3, while the area terms are
small on 0.5 um tracks. What counts is therefore the length of each net, which the ABBA BAAB
arrays fix at about 40 um for every net of a pair, and the Metal5 bottom plates of XCCP, XCCN,
XCIP and XCIN, which sit on INJ, DUM, BP and BN. A wider clearance (2.5 um) made every net larger
because the drops across the channels grew longer.

.. list-table:: Extracted wiring capacitance, total (fF)
   :header-rows: 1

   * - Net
     - Before
     - After
     - To GND after
   * - INJ
     - 19.7
     - 16.0
     - 10.3
   * - DUM
     - 22.1
     - 17.7
     - 10.7
   * - injection collector XQIP (xinj_cp)
     - 17.9
     - 16.7
     - 11.3
   * - injection collector XQIN (xinj_cn)
     - 18.3
     - 15.7
     - 9.4
   * - BP
     - 21.6
     - 20.3
     - 12.1
   * - BN
     - 22.8
     - 21.6
     - 12.6
   * - E (pair emitter)
     - 23.4
     - 24.7
     - 16.2
   * - CP
     - 22.1
     - 20.9
     - 15.4
   * - CN
     - 22.4
     - 21.1
     - 15.7
   * - SP
     - 7.3
     - 7.3
     - 6.5
   * - SN
     - 7.6
     - 7.7
     - 6.9
   * - dummy collector DC
     - 29.0
     - 27.4
     - 16.8
   * - TB
     - 162.5
     - 165.6
     - 123.2

Both columns are from ``make pex``, summed from ``build/extracted/orpid_core.spice`` (before on
commit 73ad3ff, after on the current script). CP and CN now couple 2.3 fF to each other (3.9
before) and 2.9 fF each to E. E grew by 1.3 fF because the pair's emitter drops cross the wider
gaps around CP and CN. TB grew by 3.1 fF with the VB track that now reaches the terminations.
The 8 fF aimed at for INJ, DUM and the injection collectors was not reached.

The base line TB is the last track of every channel it uses, under a ground track that runs its whole
length, and it is the first spine. Of its 165.6 fF, 123.2 fF go to GND. The largest couplings are to
ref (14.6 fF) and pullup_mid (7.5 fF), which come from the devices themselves: XMCL and XMH have
VB as their source and ref as drain or gate, and XMPUC has VB as its drain. VCC adds 4.8 fF. The
supply bench has not been rerun on this drawing.

Ports
-----

Every port is labelled on its Metal3 track in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Track
   * - CP, CN, SP, SN, GND
     - channel under the resonator capacitors
   * - TB
     - VB track under the tail row
   * - INP, INN
     - channel under the injection pair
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
output buffer as schematics. K is the injection ratio of ``benches/injection.py``.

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
   * - Extracted, current script
     - slow_hot
     - 0.552, 0.546, 0.514
     - 1 (74 GHz)
     - 78.5 GHz slips 28 times, 83 GHz 30 times
   * - Extracted, current script
     - tt
     -
     - 3
     - least swing 704 mVpp

The runs were ``python3 benches/injection.py --process ss --vdd 1.62 --temp 125 --extracted`` and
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

The second row was run on the drawing before the terminations moved, the others on the current
one. The extracted devices cost little, and the loss is in the wiring of these nine nets. The
injection path alone cannot restore lock at slow_hot. CP, CN and E decide lock more than K shows,
because their load detunes the tank. The tank nets and the injection path must both lose most of
their wiring, or the tank and the injection buffer must be retuned for the drawn loads.

Results
-------

Runs of ``signoff/orpid_core.toml`` on the current script, after ``make pex``:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC
     - no errors
     - ``signoff run signoff/orpid_core.toml --only drc,lvs,pex,spec``
   * - LVS
     - match, 54 devices and 11 ports
     - the same
   * - Extraction
     - 1442 fF of wiring, 266 coupling capacitors
     - the same
   * - core_bias_stability
     - met, least 69.1 degrees at fast_cold (tt 75.9, slow_hot 116.6, slow_cold 69.4)
     - the same
   * - Dummy-collector fault
     - caught by LVS
     - ``signoff run signoff/orpid_core.toml --only faults``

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

``tests/faults/dummy_collector_open.patch`` leaves out the Metal4 link between the dummy's
collector track and its load. The four cells of XQD stay strapped together but reach nothing else.
The fault is listed with ``build = "make layout"`` and ``fails = "lvs"``. With it, LVS finds the
collectors of XQD on a net of their own, apart from XRDC and XCDC.

Open items
----------

- The extracted core holds only 74 GHz at slow_hot. INJ, DUM and the injection collectors are at
  16 to 18 fF against a goal of 8 fF, and even without any wiring on them K stays near 0.69 and
  the upper points do not lock.
- Turning XCCP and XCCN over (INJ and DUM on the top plate) took 1.2 fF from INJ and gave 1.6 fF
  to the injection collector in a trial extraction. Turning XCIP and XCIN over would move the
  Metal5 plate from BP to the driven input. Both need the terminal order changed in
  ``spice/orpid_injbuf.sp``, because LVS does not permute cap_cmim, and neither is drawn.
- A two-row common-centroid array would halve the span of every pair net and is the remaining
  large step for the layout.
- Lock at fast_cold and the other benches have not been rerun on this drawing.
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
  **Fix:** the ground tracks described under Matching.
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
  **Fix:** the shorter injection path described above. INJ went from 19.7 to 16.0 fF and 74 GHz
  now holds, but K rose only to 0.546 at 78.5 GHz. **Status:** open, see Open items.
- **Seen:** with 2.5 um of extra clearance beside the RF tracks, every net of the injection path
  grew by 0.5 to 1.5 fF.
  **Cause:** the vertical runs across the taller channels grew longer, and Metal1 drops cost more
  than the coupling they saved.
  **Fix:** the clearance is 1 um.
- **Seen:** the planted dummy-collector fault no longer applied.
  **Cause:** the base feeds were added after the link it removes.
  **Fix:** the patch was made again from the current script.
