# Orpid

Orpid is a divide-by-two injection-locked prescaler for a 76 to 81 GHz automotive radar on
IHP SG13G2. It takes the chirped VCO output at 74 to 83 GHz and hands 37 to 41.5 GHz to the PLL's
first static divider, with no band select, over -40 to 125 C and a 1.62 to 1.98 V supply.

The divider is a cross-coupled npn13G2 pair on a transformer fourth-order tank. The input drives a
common-emitter pair whose collector injects into the pair's tail through a MIM capacitor, so the
tail current carries the input and the switching pair mixes it down to half the frequency. The
tank's secondary is loaded by a resistor, which flattens the tank phase across the band and widens
the lock range. A capacitively coupled pair restores the swing for the CML latch that follows.

```
                 VCC ───────────────┬──────────────────────┬──────────────────┐
                                    │ centre tap           │                  │
  INP, INN ──► injection buffer     │                      │                  │
  100 ohm      (CE pair on the      │   CP, CN   ┌─────────┴──────┐   OUTP,   │
  0 dBm        quiet rail VQ)       ├───────────►│ output buffer  ├──► OUTN ──► CML latch
                 │ 0.3 pF    │dummy │            └───────┬────────┘          (bench load)
                 ▼           ▼      │ tank primary       │ TB, OBB
              ┌──────────────────┐  │ and secondary      │
              │ divider: pair,   ├──┘ SP, SN             │
              │ tail, dummy      │                       │
              └────────▲─────────┘                       │
  IBIAS ◄── bias: held pin, cascoded turn-round, PMOS-follower helper, base line TB, filtered quiet rail VQ
```

## Blocks

| Block | File | Contents |
|---|---|---|
| orpid_injbuf | spice/orpid_injbuf.sp | input coupling, 100 ohm termination, CE npn13G2 pair, loads on VQ, coupling to the tail and its dummy |
| orpid_divider | spice/orpid_divider.sp | cross-coupled pair, injected tail, dummy tail, resonator MIM and secondary load |
| orpid_bias | spice/orpid_bias.sp | IBIAS pin hold with feed-forward from VCC, cascoded PMOS turn-round, PMOS-follower beta helper driving TB, start-up, quiet-rail follower behind an rppd and cap_cmim supply filter with its power-up charge path |
| orpid_core | spice/orpid_core.sp | the three blocks above, as the cell to be drawn |
| orpid_tank | spice/orpid_tank.sp | coupled windings with series loss, Q = 12 at 40 GHz |
| orpid_outbuf | spice/orpid_outbuf.sp | coupled npn13G2 pair, rsil loads, base node at VCC - 0.2 V |
| orpid | spice/orpid.sp | top level with estimated wire loads on the nets outside the drawn core |
| drawn core | layout/orpid_core.py | orpid_core drawn with klayout.db from the kit's fixed npn13G2 cell and its PCells |
| cml_latch | benches/cml_latch.sp | bench load on its own supply, clock AC-coupled |
| ptat_sink | benches/ptat_sink.sp | bench IBIAS sink, a low-voltage cascode NMOS mirror on a PTAT reference (100 uA at 27 C), with an optional slow gate |
| testbench | benches/orpid_tb.sp | supply (steady, ramp, or 0.5 ohm source with ripple), 100 ohm input source, sink, latch load and tank noise around orpid, with `.param` defaults that the Python benches set |

## Model

`model/orpid.sv` is a real-number phase model of the divider, run in Icarus Verilog
(`model/orpid_tb.sv` is its lock sweep). The output phase theta against half the input phase
follows

    d theta / dt = 2 pi (f_T(-offset - psi(theta)) + pushing (VCC - VCC0) - fin / 2)
    psi(theta) = atan2(K sin 2 theta, 1 + (K/2) cos 2 theta)

where f_T inverts the tank phase around its zero, so the core runs where the tank phase cancels
the phase that the injection pulls. The largest phase that K can pull is atan(K / sqrt(1 - K^2/4)),
which sets the lock edges. Near the tank's zero this is Adler's equation.

The model bench (`benches/model.py`, bench `model`) takes every parameter from block simulations
at the corner that it runs, through the netlist that signoff hands it:

- the tank phase as the pair sees it, from the tankphase AC sweep,
- K and the phase offset at the fundamental, at 60 to 104 GHz in 4 GHz steps and at 0 and
  -6 dBm, from transients in which CP and CN are held by sources at the core's amplitude a beat
  away from half the input, so that the injection's phase turns once round against the tank
  (the pair's current gives K, the holding source's current gives the loop phase at full
  amplitude),
- the supply pushing and the core amplitude, from two free-running runs 50 mV apart.

It writes the parameter file, runs the model and prints the lock edges at 0 dBm, the unlocked
inputs over the two bands of the rows, and the input with the least phase margin, where it then
runs the transistors (`least_margin_held`). The model's parameter reader stops on a missing,
short or garbled file, and the bench fails when Icarus or any block simulation fails.

## Ports of orpid

| Port | Direction | Description |
|---|---|---|
| VCC, GND | supply | 1.62 to 1.98 V |
| INP, INN | input | 74 to 83 GHz, 0 dBm differential from 100 ohm, AC-coupled and terminated inside |
| IBIAS | bias | 100 uA at 27 C, PTAT, sunk from the pin. The pin is held one VGS below TB, 0.30 V above GND at slow_hot and up to 0.51 V at fast_cold, so the sink must hold its current from 0.3 V. The bench's cascode sink draws 2.1% under its reference at slow_hot and within 0.9% elsewhere (supply bench, extracted). A 0.12 pF capacitor from VCC feeds the pin to cancel the mirror's supply ripple, so the pin must stay light: the spur at slow_cold reaches -41.7 dBc with 0.5 pF on the pin and -35.9 dBc with 1 pF, so the sink and its wiring may add at most about 0.4 pF |
| OUTP, OUTN | output | 37 to 41.5 GHz CML, common mode about 0.34 V below VCC at tt (5.2 mA into two 131 ohm loads, by hand); the receiver must AC-couple its clock inputs and bias them itself |

## Results

The figures below come from the clean-clone `.ci/run` of commit 4740746, which ran `signoff run`
on `signoff/orpid_core.toml` (last line `SIGNOFF PASS orpid_core`) and on `signoff/orpid.toml`
(last line `SIGNOFF OPEN`: both planted circuit faults passed, and every row and goal that failed
is on the pending list). The core is simulated from its extraction, and the tank and the output
buffer, which are not drawn, from their schematics. Power is judged on the schematic, so its
schematic figure stands beside the extracted one. The datasheet (`doc/datasheet.rst`) has the
per-corner detail, the lock range against input power and the lock-margin budget.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| Lock edges at 0 dBm, extracted (GHz) | at most 70, at least 89 at tt | 63.5 to 95.0 | | | | met |
| Lock points held, 74 / 78.5 / 83 GHz, extracted | 3 | 3 | 1 | 3 | 3 | pending at slow_hot |
| Lock points held, 10 mismatch samples at tt, extracted | 3 | 3 in every sample | | | | met |
| Model lock edges at 0 dBm (GHz) | at most 74, at least 83 at tt | 65.62 to 95.18 | 64.15 to 77.75 | 62.23 to 91.55 | 68.50 to 104.52 | met at tt |
| Model against extracted edges at tt (%) | at most 3 | 3.3 and 0.2 | | | | lower edge pending |
| Model's unlocked inputs, 74 to 83 GHz | 0 | 0 | 53 | 0 | 0 | pending at slow_hot |
| Lock at the model's least-margin input, extracted | held | 74 GHz held | 83 GHz lost | 83 GHz held | 74 GHz held | pending at slow_hot |
| Output swing, least of three inputs, extracted (mVpp) | at least 400 | 899 | 693 | 557 | 648 | met |
| Output swing over mismatch, least, extracted (mVpp) | at least 400 | 793 | | | | met |
| Highest Vce locked / ripple / ramp, extracted (V) | at most 1.5 | 1.09 / 1.09 / 1.32 | 0.93 / 0.94 / 1.27 | 1.09 / 1.08 / 1.41 | 1.24 / 1.26 / 1.41 | met |
| Ripple spur, worse sideband, extracted (dBc) | at most -40 | -54.6 | +1.5, unlocked | -49.5 | -53.2 | pending at slow_hot |
| Lock held under ripple, 76 / 81 GHz, extracted | 2 | 2 | 1 | 2 | 2 | pending at slow_hot |
| Start-up to 90% of the core amplitude, IBIAS on at the ramp's start, extracted (ns) | at most 20 | 6.8 | 10.0 | 9.1 | 5.0 | met |
| Twice the free-running frequency, extracted (GHz) | 70 to 89 | 78.9 | 70.4 | 73.4 | 88.6 | met |
| Divider tail within 2% of its final current after the ramp (ns, own row), extracted | at most 30 | 15.9 | 21.8 | 20.7 | 13.1 | met |
| Power at 78.5 GHz, extracted (schematic) (mW) | at most 45 | 36.1 (37.5) | | | | met |
| Helper-loop phase margin, extracted (deg) | at least 60 | 66.9 | 100.4 | 66.4 | 65.7 | met |
| Bias shift at the ripple trough (%, own row), extracted | at most 2 | | | 1.61 | | met |
| Tank noise current from .noise (uA, own row), extracted | 4.15 to 16.6 | 7.3 | | | | met |
| Tank phase zeros, 20 to 90 GHz (own row), extracted | 1 | 1 | 1 | 1 | 1 | met |

Lock at 78.5 and 83 GHz is lost at slow_hot, and with it the rows that depend on it there. Three
attempts on the integrated core are recorded with their loop budgets at 83 GHz in the design
failures note. K at slow_hot is 0.30 against 0.57 at tt, and twice the free-running frequency
stands 1.258 times higher at fast_cold than at slow_hot against the 1.271 of the start-up mode
row's window, so the tank cannot be moved up for slow_hot. These rows are proposed as out of
reach. The model's lower edge at tt reads 3.3% above the transistors' once its phase offset was
mended, and that goal is pending.

The drawn core passes the kit's DRC with no errors, matches its schematic in LVS, and measures
208 x 339 um (`doc/orpid_core.png`). Its RF devices are one cluster of two-row common-centroid
quads, and `make pex` prints the wiring on each RF net, 9.2 to 12.8 fF against a budget of 8 and
10 fF (the layout notes). The planted faults all fail their rows: the injection coupling
capacitors left at a 1.5 um side take the model's upper edge at tt to 81.09 GHz, the helper-loop
compensation capacitor moved onto the base line fails the helper-loop row at tt, slow_cold and
fast_cold, and the dummy tail's collector left unconnected in the drawing fails LVS.

Stretch rows, which gate nothing: the ripple spur at tt is -54.6 dBc against -50 dBc (met), and
the model loses 51 inputs of 76 to 81 GHz at -6 dBm at slow_hot (none at the other corners).

## Running it

Orpid needs ngspice, KLayout and Icarus Verilog with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, and `signoff`,
the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine:

```
make setup
make lock FIN=81e9 CORNER=ss VCC=1.62 TEMP=125
```

`make lock` runs the lock bench at one input frequency (FIN, default 78.5e9) and corner (CORNER is
the process, tt, ss or ff; VCC and TEMP default to 1.8 V and 27 C) and prints whether lock is held,
the output swing and the highest Vce. `make ripple`, `make startup` and `make lockrange` run those
benches at one corner in the same way. By hand the core is its extraction, as in sign-off, and the
targets run `make pex` first when the extraction is missing or older than the core's sources.
SCHEMATIC=1 simulates the schematic core instead, which carries no wiring. Every bench names the
netlist that it simulates in its first line (`# netlist: ...`). RES, CAP and HBT (typ, wcs or bcs)
cross the passives and the bipolars against the process, and SEED sets the tank noise seed.

`make layout` draws the core into `build/gds/orpid_core.gds` with KLayout and the kit's PCells,
`make pex` extracts it through signoff and merges the MOS fingers, and `make picture` redraws
`doc/orpid_core.png`. The drawn core and its sign-off configuration, `signoff/orpid_core.toml`, are
described in `doc/layout.rst`.

`make model` runs the model bench at one corner, in the same way as `make lock`, and prints the
model's lock edges, K, the loop budget at 83 GHz (lock limit, tank phase and phase offset) and
the transistor run at its least-margin input. `make model-check` sets the model's edges against
the transistors' lock range at slow_hot and slow_cold, into `doc/model_check.rst`. Three targets record
longer runs on the extracted core, each into a page of `doc/` that names its run: `make sweep`
(lock range against input power, -12 to +3 dBm, on the model at every corner with K measured at
each power, and on the transistors at tt at -6, -3 and 0 dBm, into `doc/sweep.rst`; about 15
minutes on 8 cores), `make budget` (the model's edges with one of process, temperature, supply or
extraction moved from tt, into `doc/budget.rst`) and `make plots` (the datasheet's plots, from the
runs of those two and of `make startup` and `make ripple`; it installs matplotlib).
The datasheet is `doc/datasheet.rst`.

Two targets record checks that CI does not run. `make crossed` runs the supply, lock and start-up
benches on the extracted core at five crossings of process, supply, temperature and passives,
one log a crossing in `build/crossed`. `make startup-checks` runs the start-up bench at one corner
with three seeds, ten times the tank noise, no noise, and an IBIAS reference that switches on with
an 8 ns time constant.

The test command, which `.ci/run` calls, is

```
make test
```

It runs the unit tests of the measurement code, prints `signoff/pending`, extracts the core with
`make pex`, and then runs `signoff run` whole on `signoff/orpid_core.toml` (DRC, LVS, extraction
and the core's own helper-loop row) and on `signoff/orpid.toml` (every row of the specification,
with the core extracted).

## Run times

These measured figures replace the plan's estimates. Each ngspice run uses one thread.

| What was timed | Result |
|---|---|
| One 10 ns lockpts point at tt, 78.5 GHz, first-cut schematic, 0.25 ps step, noise drawn every 1 ps | 80 s of CPU |
| The same at 0.5 ps with the noise held 4 ps | 51 s of CPU |
| The same on the extracted core with the MOS fingers as Magic writes them (0.25 ps step) | 517 s of CPU, against 122 s with the fingers merged |
| The model bench at one corner, extracted core (tank AC, 24 held runs of 1.1 ns, two free runs, Icarus, one lock point) | 3.9 CPU-minutes at tt, 2.6 min wall |
| Whole `.ci/run` on a clean clone with an empty HOME, all 8 cores, commit a946fcb (windings x1.12) | 14.4 min wall, 77 CPU-minutes, last line `SIGNOFF FAIL` on the start-up mode row at slow_hot (design failures note) |
| The same on commit 7324b93, with the final windings | 15.4 min wall, 82 CPU-minutes (80.8 user, 1.1 system), exit 0, 208 unit tests passed, last line `SIGNOFF OPEN` |
| The same on commit 16b3e88, the bench sink's slow option changed since 7324b93 | 13.5 min wall, 77 CPU-minutes (76.2 user, 1.0 system), exit 0, 208 unit tests passed, last line `SIGNOFF OPEN`, every figure of the results table equal to the 7324b93 run's |
| The same on commit f7410f6 (the own start-up settling row added), while `make crossed` ran beside it | 15.9 min wall, 84 CPU-minutes (82.6 user, 1.1 system), exit 0, 208 unit tests passed, last line `SIGNOFF OPEN`, the same figures |
| The same on commit 4740746, the sources of the results above (two layout helpers re-factored, the drawing unchanged) | 13.5 min wall, 79 CPU-minutes (77.6 user, 1.0 system), exit 0, 208 unit tests passed, last line `SIGNOFF OPEN`, the same figures |
| `make sweep`, all 8 cores | 14.5 min wall, 71 CPU-minutes |

The transient step is 0.5 ps, twice the first cut's, with the tank noise held for 4 ps at the
same density. The first cut's breakpoint every picosecond set the step. On the first cut at tt
the doubled step moved the lock edges from 72.1 and 93.9 GHz to 72.125 and 93.875 GHz and the
spur from -35.0 to -35.2 dBc, inside their 0.5 GHz and 0.5 dB resolution (scratch lockrange and
ripple runs). The whole run was not timed on 2 cores. By its 77 to 84 CPU-minutes a 2-core CI machine
needs about 40 to 45 minutes, under the 120-minute limit, and the run stays inside 170 CPU-minutes. The
earlier drawn core took 118 to 128 CPU-minutes for the same benches. What makes the difference was
not measured. The lock benches dominate: 14 lockpts runs of three points each (four corners and ten
mismatch samples), eight 40 ns ripple runs, the lock-range bisection and four 40 ns start-up
runs. The model bench adds about 4 CPU-minutes a corner, and the injection-cap fault one more
model run at tt.
