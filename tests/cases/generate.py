"""Writes the waveform case files for the measure tests into this folder."""

from pathlib import Path

import numpy as np

FIN = 78.5e9
CARRIER = 38e9
RIPPLE = 100e6

INPUT_LEVEL = 0.316  # 0 dBm into 50 ohm, peak
OUTPUT_LEVEL = 0.4
CORE_LEVEL = 0.3

HERE = Path(__file__).resolve().parent


# TIME GRIDS

def time_grid(start, stop, step):
    # Uneven steps like a transient run, repeating every seven points and
    # pinned at both ends.
    count = int(round((stop - start) / step))
    index = np.arange(count + 1, dtype=float)
    index = index + 0.25 * np.sin(2 * np.pi * (count // 7) * index / count)
    return start + (stop - start) * index / count


# DIVIDER WAVEFORMS

def divider(time, fin=FIN, phase=0.0, envelope=1.0):
    input_angle = 2 * np.pi * fin * time
    output_angle = input_angle / 2 + phase + 0.6
    vin = INPUT_LEVEL * np.cos(input_angle)
    vout = OUTPUT_LEVEL * (np.cos(output_angle) + 0.15 * np.cos(3 * output_angle))
    vout = vout + 0.03 * np.cos(input_angle)
    vcore = CORE_LEVEL * envelope * np.cos(output_angle - 0.4)
    return vin, vout, vcore


def beating(time, fin=FIN, offset=0.7e9, level=0.6):
    vin, vout, vcore = divider(time, fin)
    free_angle = 2 * np.pi * (fin / 2 + offset) * time
    vout = vout + level * OUTPUT_LEVEL * np.cos(free_angle)
    vcore = vcore + level * CORE_LEVEL * np.cos(free_angle - 0.4)
    return vin, vout, vcore


def phase_steps(time, edges, sizes):
    phase = np.zeros_like(time)
    for edge, size in zip(edges, sizes):
        phase = phase + np.where(time >= edge, size, 0.0)
    return phase


# MODULATED CARRIERS

def phase_modulated(time, carrier=CARRIER, beta=0.02, offset=RIPPLE):
    return np.cos(2 * np.pi * carrier * time + beta * np.sin(2 * np.pi * offset * time))


def sidebands(time, lower_dbc, upper_dbc, carrier=CARRIER, offset=RIPPLE):
    # Upper sideband is (m + beta) / 2 and lower is (m - beta) / 2 for small indices.
    upper = 10 ** (upper_dbc / 20)
    lower = 10 ** (lower_dbc / 20)
    depth = upper + lower
    beta = upper - lower
    ripple = 2 * np.pi * offset * time
    return (1 + depth * np.cos(ripple)) * np.cos(2 * np.pi * carrier * time + beta * np.sin(ripple))


# WRDATA FORMAT

def wrdata_text(time, columns, digits=8):
    width = digits + 7
    lines = ["".join(f" {name:<{width}}" for name in ["time", *columns])]
    table = np.column_stack([time, *columns.values()])
    for row in table:
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    return "\n".join(lines) + "\n"


def write_cases(folder=HERE):
    folder = Path(folder)

    time = time_grid(0.0, 2e-9, 1e-12)
    vin, vout, vcore = divider(time)
    locked = wrdata_text(time, {"vin": vin, "vout": vout, "vcore": vcore})
    (folder / "locked.dat").write_text(locked)

    vin, vout, vcore = beating(time)
    (folder / "beating.dat").write_text(wrdata_text(time, {"vin": vin, "vout": vout, "vcore": vcore}))

    # Cut part way into a row, as a killed run leaves the file.
    cut = locked.index("\n", len(locked) * 3 // 5) + 30
    (folder / "truncated.dat").write_text(locked[:cut])

    time = time_grid(0.0, 0.5e-9, 1e-12)
    vin, vout, vcore = divider(time)
    rows = wrdata_text(time, {"vin": vin, "vout": vout, "vcore": vcore}).split("\n")
    token = rows[200].split()[2]
    rows[200] = rows[200].replace(token, token[:5] + "#" + token[6:])
    (folder / "garbled.dat").write_text("\n".join(rows))

    step = 6e-12
    time = 40e-9 - step * np.arange(5010, -1, -1)
    vout = sidebands(time, lower_dbc=-46.0, upper_dbc=-40.0)
    (folder / "spur.dat").write_text(wrdata_text(time, {"vout": vout}))


if __name__ == "__main__":
    write_cases()
