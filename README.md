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
  IBIAS ◄── bias: PMOS turn-round, beta-helper base line TB, quiet rail VQ
```

## Blocks

| Block | File | Contents |
|---|---|---|
| orpid_injbuf | spice/orpid_injbuf.sp | input coupling, 100 ohm termination, CE npn13G2 pair, loads on VQ, coupling to the tail and its dummy |
| orpid_divider | spice/orpid_divider.sp | cross-coupled pair, injected tail, dummy tail, resonator MIM and secondary load |
| orpid_bias | spice/orpid_bias.sp | IBIAS pin hold, cascoded PMOS turn-round, PMOS-follower beta helper driving TB, start-up, quiet-rail follower |
| orpid_core | spice/orpid_core.sp | the three blocks above, as the cell to be drawn |
| orpid_tank | spice/orpid_tank.sp | coupled windings with series loss, Q = 12 at 40 GHz |
| orpid_outbuf | spice/orpid_outbuf.sp | coupled npn13G2 pair, rsil loads, base node at VCC - 0.2 V |
| orpid | spice/orpid.sp | top level with estimated wire loads |
| cml_latch | benches/cml_latch.sp | bench load on its own supply, clock AC-coupled |

## Ports of orpid

| Port | Direction | Description |
|---|---|---|
| VCC, GND | supply | 1.62 to 1.98 V |
| INP, INN | input | 74 to 83 GHz, 0 dBm differential from 100 ohm, AC-coupled and terminated inside |
| IBIAS | bias | 100 uA at 27 C, PTAT, sunk from the pin; the pin is held one VGS below TB, 0.2 to 0.55 V above GND, so the sink needs that much compliance |
| OUTP, OUTN | output | 37 to 41.5 GHz CML, common mode VCC - 0.2 V; the receiver must AC-couple its clock inputs and bias them itself |

## Results

Every figure below comes from the whole `signoff run signoff/orpid.toml` of this first cut, as
run by `.ci/run` on a clean clone of the commit that took the output tail's base filter out
again, whose last line was `SIGNOFF OPEN`. All are
schematic figures with estimated wire loads: no layout is drawn yet, so nothing is extracted, and
the model is not built. Rows marked pending stand in `signoff/pending` with their reason.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| Lock points held, 74 / 78.5 / 83 GHz | 3 | 3 | 3 | 3 | 3 | met |
| Lock points held, 10 mismatch samples at tt | 3 | 3 in every sample | | | | met |
| Lower lock edge (GHz) | at most 70 | 72.1 | | | | pending |
| Upper lock edge (GHz) | at least 89 | 93.9 | | | | met |
| Output swing (mVpp) | at least 400 | 681 | 694 | 423 | 641 | met |
| Output swing over mismatch, least (mVpp) | at least 400 | 624 | | | | met |
| Highest Vce, locked (V) | at most 1.5 | 1.19 | 1.13 | 1.34 | 1.23 | met |
| Highest Vce, with ripple (V) | at most 1.5 | 1.19 | 1.14 | 1.34 | 1.26 | met |
| Highest Vce, supply ramp (V) | at most 1.5 | 1.27 | 1.23 | 1.35 | 1.37 | met |
| Ripple spur, worse sideband (dBc) | at most -40 | -35.0 | -37.0 | -29.8 | -34.6 | pending |
| Lock held under ripple, 76 / 81 GHz | 2 | 2 | 2 | 2 | 2 | met |
| Start-up to 90% of the core amplitude (ns) | at most 20 | 5.8 | 5.9 | 8.3 | 5.5 | met |
| Twice the free-running frequency (GHz) | 70 to 89 | 85.8 | 78.9 | 81.3 | 93.3 | pending |
| Power (mW) | at most 45 | 36.0 | | | | met |
| Helper-loop phase margin (deg) | at least 60 | 70.1 | 75.2 | 76.1 | 67.9 | met |
| Bias shift at the ripple trough (%, own row) | at most 2 | | | 19.3 | | pending |
| Tank noise current from .noise (uA, own row) | 4.15 to 16.6 | 8.3 | | | | met |
| Model rows and goals | | | | | | pending, no model |

Stretch rows, which gate nothing: the ripple spur at tt is -35.0 dBc against -50 dBc, and the
model's lock at -6 dBm has no figure yet. The planted fault of the first cut (the helper's drain
capacitor on the base line) failed the helper-loop row at every corner. That capacitor is gone
with the rebuilt bias, and the fault now moves the compensation capacitor XCC onto the base
line, which in scratch mirror runs fails the row at slow_cold and fast_cold.

The tail draws 3.78 mA on average while locked at 78.5 GHz and 3.17 mA free-running, at tt.

## Running it

Orpid needs ngspice with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, and `signoff`,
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
benches at one corner in the same way. By hand the core is the schematic, which carries no wiring
since the core is drawn; EXTRACTED=1 simulates the extracted core of `make pex` instead. RES, CAP
and HBT (typ, wcs or bcs) cross the passives and the bipolars against the process, and SEED sets
the tank noise seed.

`make layout` draws the core into `build/gds/orpid_core.gds` with KLayout and the kit's PCells,
`make pex` extracts it through signoff and merges the MOS fingers, and `make picture` redraws
`doc/orpid_core.png`. The drawn core and its sign-off configuration, `signoff/orpid_core.toml`, are
described in `doc/layout.rst`.

Two targets record checks that CI does not run. `make crossed` runs the supply, lock and start-up
benches on the extracted core at four crossings of process, supply, temperature and passives,
one log a crossing in `build/crossed`. `make startup-checks` runs the start-up bench at one corner
with three seeds, ten times the tank noise, no noise, and IBIAS through an 8 ns RC.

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
| One 10 ns lockpts run at tt, 78.5 GHz | 79 s of CPU (1 min 46 s wall on a core shared with a CI run) |
| Whole `.ci/run` on a clean clone, all 8 cores of this machine | 21.3 min wall, 146 CPU-minutes |
| Whole `.ci/run` on a clean clone, pinned to 6 cores | 28.1 min wall, 154 CPU-minutes |
| Whole `signoff run` in the work tree on all 8 cores | 23.4 min wall, 156 CPU-minutes |
| Whole `signoff run -j 2` on a clean clone pinned to 2 cores | 77.3 min wall, 151 CPU-minutes |

The `-j 2` run was made on the commit before the last circuit change (a 15 pF capacitor at the
output tail's base, since taken out), so its verdict differs, but its work is the same. A 2-core
CI machine therefore needs about 80 minutes, under the 120-minute limit. The lock benches
dominate: 14 lockpts runs of three points each (four corners and ten mismatch samples), eight
40 ns ripple runs and the lock-range bisection.
