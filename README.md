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
| orpid_bias | spice/orpid_bias.sp | PMOS turn-round, beta-helper mirror driving TB, quiet-rail follower |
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
| IBIAS | bias | 100 uA at 27 C, PTAT, sunk from the pin; the pin sits 0.45 to 0.55 V below VCC |
| OUTP, OUTN | output | 37 to 41.5 GHz CML, common mode VCC - 0.2 V; the receiver must AC-couple its clock inputs and bias them itself |

## Results

RESULTS_TABLE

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
benches at one corner in the same way.

The test command, which `.ci/run` calls, is

```
make test
```

It runs the unit tests of the measurement code, prints `signoff/pending`, and then
`signoff run signoff/orpid.toml`, whole.

RUN_TIMES
