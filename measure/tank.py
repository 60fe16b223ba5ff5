import math

import numpy as np

from .wave import check_span


class TankError(ValueError):
    pass


def lock_phase_deg(k):
    """Largest tank phase at which an injection ratio k still holds a divide-by-two lock."""
    if not 0 < k < 2:
        raise TankError(f"injection ratio {k!r} is outside 0 to 2")
    return math.degrees(math.atan(k / math.sqrt(1 - k * k / 4)))


def _sweep(frequency, phase_deg):
    frequency = np.asarray(frequency, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase.shape:
        raise TankError("frequency and phase must be one-dimensional and of equal length")
    if len(frequency) < 3:
        raise TankError(f"{len(frequency)} points, at least 3 are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase))):
        raise TankError("the sweep holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0):
        raise TankError("frequency does not increase")
    return frequency, phase


def crossings(frequency, phase_deg, target_deg):
    """Every frequency where the phase passes target_deg, as (frequency, falling) pairs."""
    frequency, phase = _sweep(frequency, phase_deg)
    offset = phase - target_deg
    found = []
    for index in np.flatnonzero(np.sign(offset[:-1]) != np.sign(offset[1:])):
        if offset[index] == 0:
            continue
        step = offset[index + 1] - offset[index]
        where = frequency[index] - offset[index] * (frequency[index + 1] - frequency[index]) / step
        found.append((float(where), bool(step < 0)))
    if offset[-1] == 0:
        found.append((float(frequency[-1]), bool(offset[-2] > 0)))
    return found


def phase_zeros(frequency, phase_deg):
    """Frequencies where an impedance phase falls through zero, which are the tank's resonances."""
    return [where for where, falling in crossings(frequency, phase_deg, 0.0) if falling]


def phase_at(frequency, phase_deg, where):
    frequency, phase = _sweep(frequency, phase_deg)
    if not frequency[0] <= where <= frequency[-1]:
        raise TankError(f"{where:.6g} is outside the sweep")
    return float(np.interp(where, frequency, phase))


def injection_ratio(time, current, frequency, start, stop, samples=64):
    """Amplitude of the current's component at frequency over its mean, on whole periods."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise TankError("time and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise TankError("the record holds a value that is not a number")
    if not frequency > 0:
        raise TankError(f"frequency {frequency!r} must be positive")
    check_span(time, start, stop)

    periods = int(math.floor((stop - start) * frequency + 1e-6))
    if periods < 2:
        raise TankError("the window holds fewer than two periods")
    count = periods * samples
    grid = stop - periods / frequency + np.arange(count) / (samples * frequency)
    values = np.interp(grid, time, current)
    mean = values.mean()
    if not mean > 0:
        raise TankError(f"mean current {mean:.3e} is not positive")
    component = 2 * np.abs(np.mean(values * np.exp(-2j * np.pi * frequency * grid)))
    return float(component / mean)


def _held_record(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or len(time) < 2 or any(signal.shape != time.shape for signal in signals):
        raise TankError("time and the signals must be one-dimensional and of equal length")
    if not all(np.all(np.isfinite(signal)) for signal in signals):
        raise TankError("the record holds a value that is not a number")
    return time, signals


def held_lines(time, signal, frequency, beat, start, stop):
    """Phasors of signal at frequency - beat, frequency and frequency + beat, by least squares.

    With the tank held at frequency and the injection beat away from twice that, the injection's
    phase against the tank turns once a beat period, and a quasi-static pair draws current on
    exactly these three lines.
    """
    (time, (signal,)) = _held_record(time, signal)
    if not (frequency > 0 and 0 < beat < frequency / 4):
        raise TankError(f"frequency {frequency!r} and beat {beat!r} must be positive, the beat under a quarter")
    check_span(time, start, stop)
    if (stop - start) * beat < 1:
        raise TankError("the window holds less than one beat period")
    grid = np.arange(start, stop, 1 / (32 * frequency))
    basis = np.column_stack([np.ones_like(grid)] + [
        part for line in (frequency - beat, frequency, frequency + beat)
        for part in (np.cos(2 * np.pi * line * grid), -np.sin(2 * np.pi * line * grid))])
    solution = np.linalg.lstsq(basis, np.interp(grid, time, signal), rcond=None)[0]
    return solution[1::2] + 1j * solution[2::2]


def injected_phase_swing(time, voltage, current, frequency, beat, start, stop):
    """Largest and least phase of the pair's current against the held voltage, about its centre, in
    degrees, as the injection's phase turns once round."""
    held = held_lines(time, voltage, frequency, beat, start, stop)[1]
    if abs(held) == 0:
        raise TankError("no voltage at the held frequency")
    below, centre, above = held_lines(time, current, frequency, beat, start, stop) / held
    if abs(centre) == 0:
        raise TankError("no pair current at the held frequency")
    turn = np.linspace(0, 2 * np.pi, 3601)
    phase = np.degrees(np.angle((centre + above * np.exp(1j * turn) + below * np.exp(-1j * turn)) / centre))
    return float(phase.max()), float(phase.min())


def held_loop_phase(time, voltage, pair, total, frequency, beat, start, stop):
    """Phase round the loop at the held amplitude, in degrees: the load's phase, from what the
    rest of the circuit draws (total less pair), plus the phase of the pair's mean current.

    It falls through zero where the core would run free at that amplitude.
    """
    held = held_lines(time, voltage, frequency, beat, start, stop)[1]
    pair_mean = held_lines(time, pair, frequency, beat, start, stop)[1]
    total_mean = held_lines(time, total, frequency, beat, start, stop)[1]
    if abs(held) == 0 or abs(pair_mean) == 0 or abs(total_mean - pair_mean) == 0:
        raise TankError("no voltage, pair current or load current at the held frequency")
    return float(np.degrees(np.angle(-pair_mean / (total_mean - pair_mean))))


def ratio_from_swing(half_swing_deg):
    """Injection ratio K whose lock limit, atan(K / sqrt(1 - K^2/4)), is half_swing_deg."""
    if not 0 < half_swing_deg < 90:
        raise TankError(f"half swing {half_swing_deg!r} is outside 0 to 90 degrees")
    slope = math.tan(math.radians(half_swing_deg))
    return slope / math.sqrt(1 + slope * slope / 4)
