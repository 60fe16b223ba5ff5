import math
from dataclasses import dataclass, field

import numpy as np


class ModelError(ValueError):
    pass


@dataclass
class Sweep:
    """What the phase model's testbench printed: {power: [(GHz, locked, margin deg)]} and
    {power: (low GHz, high GHz) or None}."""
    points: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)


def write_parameters(path, vcc, pushing, tank_frequency, tank_phase, powers, frequencies, ratio, offset):
    """The model's parameter file; ratio and offset are indexed [power][frequency]."""
    tank_frequency = np.asarray(tank_frequency, dtype=float)
    tank_phase = np.asarray(tank_phase, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if tank_frequency.shape != tank_phase.shape or tank_frequency.ndim != 1:
        raise ModelError("tank frequency and phase must be one-dimensional and of equal length")
    if ratio.shape != (len(powers), len(frequencies)) or offset.shape != ratio.shape:
        raise ModelError("ratio and offset must be powers by frequencies")
    values = [vcc, pushing, *tank_frequency, *tank_phase, *ratio.ravel(), *offset.ravel()]
    if not all(math.isfinite(value) for value in values):
        raise ModelError("a parameter is not a number")
    lines = [f"vcc {vcc:.6g}", f"pushing {pushing:.6e}", f"tank {len(tank_frequency)}"]
    lines += [f"{f:.6e} {p:.5f}" for f, p in zip(tank_frequency, tank_phase)]
    lines.append(f"drive {len(powers)} {len(frequencies)}")
    for i, power in enumerate(powers):
        for j, frequency in enumerate(frequencies):
            lines.append(f"{power:g} {frequency:.6e} {ratio[i][j]:.5f} {offset[i][j]:.4f}")
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def read_sweep(text):
    """Parse the testbench's POINT and EDGES lines; any other line but Icarus's own end is an error."""
    sweep = Sweep()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "POINT" and len(words) == 5:
                locked = int(words[3])
                if locked not in (0, 1):
                    raise ValueError(words[3])
                point = (float(words[2]), bool(locked), float(words[4]))
                if not (math.isfinite(point[0]) and math.isfinite(point[2])):
                    raise ValueError("not a number")
                sweep.points.setdefault(float(words[1]), []).append(point)
            elif words[0] == "EDGES" and len(words) == 4:
                power = float(words[1])
                if power in sweep.edges:
                    raise ValueError("edges given twice")
                if words[2:] == ["none", "none"]:
                    sweep.edges[power] = None
                else:
                    low, high = float(words[2]), float(words[3])
                    if not (math.isfinite(low) and math.isfinite(high) and low < high):
                        raise ValueError("edges out of order")
                    sweep.edges[power] = (low, high)
            elif "$finish called" in line:
                continue
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise ModelError(f"unparsed model line {line!r}: {error}") from None
    if not sweep.edges or not set(sweep.points) <= set(sweep.edges):
        raise ModelError("the model printed no lock range, or points at a power with none")
    return sweep


def band_points(sweep, power, low, high, step=0.1):
    """The sweep's points from low to high GHz at power; every step must be there."""
    if power not in sweep.points:
        raise ModelError(f"no sweep at {power:g} dBm")
    wanted = np.round(np.arange(low, high + step / 2, step), 6)
    found = {round(point[0], 6): point for point in sweep.points[power]}
    missing = [f for f in wanted if f not in found]
    if missing:
        raise ModelError(f"{len(missing)} points missing at {power:g} dBm, first {missing[0]:g} GHz")
    return [found[f] for f in wanted]


def unlocked_count(sweep, power, low, high, step=0.1):
    return sum(not locked for _, locked, _ in band_points(sweep, power, low, high, step))


def least_margin(sweep, power, low, high, step=0.1):
    """(GHz, margin deg) of the band point with the least phase margin."""
    frequency, _, margin = min(band_points(sweep, power, low, high, step), key=lambda point: point[2])
    return frequency, margin


@dataclass
class Parameters:
    vcc: float
    pushing: float
    tank_frequency: np.ndarray
    tank_phase: np.ndarray
    powers: list
    frequencies: np.ndarray
    ratio: np.ndarray
    offset: np.ndarray


def phase_offsets(held_frequency, tank_frequency, tank_phase, centre, loop):
    """Phase offsets (deg) for the model: the injected swing's centre, plus the loop's phase at full
    amplitude less the small-signal tank phase, both taken at the frequency where the tank was held.

    held_frequency is one row of output frequencies; centre and loop have that row's length in
    their last axis.
    """
    held_frequency = np.asarray(held_frequency, float)
    centre, loop = np.asarray(centre, float), np.asarray(loop, float)
    if centre.shape != loop.shape or centre.shape[-1] != held_frequency.shape[-1]:
        raise ModelError("centre, loop and held frequencies do not line up")
    if held_frequency.min() < tank_frequency[0] or held_frequency.max() > tank_frequency[-1]:
        raise ModelError("a held frequency lies outside the tank sweep")
    return centre + loop - np.interp(held_frequency, tank_frequency, tank_phase)


def loop_budget(fin, tank_frequency, tank_phase, drive_frequency, ratio, offset):
    """(lock limit, tank phase, phase offset, margin) in degrees at input fin, on the supply's nominal value.

    The terms of the model's static margin, limit - |tank(fin / 2) + offset|, with K and the offset
    interpolated between drive frequencies and the tank phase between its sweep points, as the model does.
    """
    tank_frequency, tank_phase = np.asarray(tank_frequency, float), np.asarray(tank_phase, float)
    drive_frequency = np.asarray(drive_frequency, float)
    if not (tank_frequency[0] <= fin / 2 <= tank_frequency[-1] and drive_frequency[0] <= fin <= drive_frequency[-1]):
        raise ModelError(f"{fin / 1e9:g} GHz lies outside the parameter tables")
    k = float(np.interp(fin, drive_frequency, ratio))
    if not 0 < k < 2:
        raise ModelError(f"K of {k:g} has no lock limit")
    limit = math.degrees(math.atan(k / math.sqrt(1 - k * k / 4)))
    tank = float(np.interp(fin / 2, tank_frequency, tank_phase))
    extra = float(np.interp(fin, drive_frequency, offset))
    return limit, tank, extra, limit - abs(tank + extra)


def read_parameters(path):
    """The model's parameter file, as write_parameters writes it."""
    words = path.read_text().split()
    position = 0

    def take(count=1, kind=float):
        nonlocal position
        if position + count > len(words):
            raise ModelError(f"{path.name}: ends early")
        try:
            values = [kind(word) for word in words[position:position + count]]
        except ValueError:
            raise ModelError(f"{path.name}: unreadable entry near word {position}") from None
        position += count
        return values

    def expect(word):
        if take(1, str)[0] != word:
            raise ModelError(f"{path.name}: {word} expected near word {position}")

    expect("vcc")
    vcc = take()[0]
    expect("pushing")
    pushing = take()[0]
    expect("tank")
    points = take(1, int)[0]
    tank = np.array(take(2 * points)).reshape(points, 2)
    expect("drive")
    powers, frequencies = take(2, int)
    grid = np.array(take(4 * powers * frequencies)).reshape(powers, frequencies, 4)
    expect("end")
    if position != len(words):
        raise ModelError(f"{path.name}: words after the end")
    return Parameters(vcc, pushing, tank[:, 0], tank[:, 1], list(grid[:, 0, 0]), grid[0, :, 1],
                      grid[:, :, 2], grid[:, :, 3])
