import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .wave import check_span, read_wave

PERIODS = 4  # output periods per window
SAMPLES = 64  # grid points per output period
MIN_WINDOWS = 3

DRIFT_MAX_DEG = 15.0
SLIP_DEG = 90.0
ENVELOPE_MIN = 0.8
PURITY_MIN = 0.25


@dataclass(frozen=True)
class Windows:
    center: np.ndarray  # s
    phase_deg: np.ndarray  # output against half the input, unwrapped
    core_amplitude: np.ndarray  # V, peak at fin/2
    purity: np.ndarray  # output RMS share carried at fin/2


@dataclass(frozen=True)
class LockResult:
    locked: bool
    drift_deg: float
    slips: int
    envelope_ratio: float
    amplitude: float
    purity: float


def _signals(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1:
        raise ValueError("time must be one-dimensional")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise ValueError(f"signal of shape {signal.shape} against time of shape {time.shape}")
        arrays.append(signal)
    return time, arrays


def demodulate(time, vin, vout, vcore, fin, start, stop, periods=PERIODS):
    time, (vin, vout, vcore) = _signals(time, vin, vout, vcore)
    if not fin > 0:
        raise ValueError(f"input frequency {fin} is not positive")
    check_span(time, start, stop)

    # WINDOWS
    period = 2.0 / fin
    width = periods * period
    count = int(np.floor((stop - start) / width * (1 + 1e-9)))
    if count < MIN_WINDOWS:
        raise ValueError(
            f"judging window holds {count} windows of {periods} output periods, "
            f"at least {MIN_WINDOWS} are needed"
        )
    size = periods * SAMPLES
    grid = start + (period / SAMPLES) * np.arange(count * size)

    # PHASORS
    def phasors(signal, frequency):
        uniform = np.interp(grid, time, signal).reshape(count, size)
        mixer = np.exp(-2j * np.pi * frequency * grid).reshape(count, size)
        return uniform, (uniform * mixer).sum(axis=1) * (2.0 / size)

    _, input_phasor = phasors(vin, fin)
    output_window, output_phasor = phasors(vout, fin / 2)
    _, core_phasor = phasors(vcore, fin / 2)

    # Unwrap the input before halving it. Halving a wrapped phase would put a
    # false 180 degree step wherever the input phase crosses +-180 degrees.
    half_input = np.unwrap(np.angle(input_phasor)) / 2
    relative = np.unwrap(np.angle(output_phasor) - half_input)

    # PURITY
    ripple = output_window - output_window.mean(axis=1, keepdims=True)
    rms = np.sqrt(np.mean(ripple**2, axis=1))
    tone = np.abs(output_phasor) / np.sqrt(2)
    purity = np.divide(tone, rms, out=np.zeros_like(rms), where=rms > 0)

    return Windows(
        center=start + width * (np.arange(count) + 0.5),
        phase_deg=np.degrees(relative),
        core_amplitude=np.abs(core_phasor),
        purity=purity,
    )


def judge_lock(
    time,
    vin,
    vout,
    vcore,
    fin,
    start,
    stop,
    drift_max_deg=DRIFT_MAX_DEG,
    slip_deg=SLIP_DEG,
    envelope_min=ENVELOPE_MIN,
    purity_min=PURITY_MIN,
):
    windows = demodulate(time, vin, vout, vcore, fin, start, stop)

    drift = float(np.ptp(windows.phase_deg))
    slips = int(np.count_nonzero(np.abs(np.diff(windows.phase_deg)) > slip_deg))
    peak = float(windows.core_amplitude.max())
    envelope = float(windows.core_amplitude.min()) / peak if peak > 0 else 0.0
    purity = float(windows.purity.min())

    locked = (
        drift < drift_max_deg
        and slips == 0
        and envelope >= envelope_min
        and purity >= purity_min
    )
    return LockResult(
        locked=locked,
        drift_deg=drift,
        slips=slips,
        envelope_ratio=envelope,
        amplitude=float(windows.core_amplitude.mean()),
        purity=purity,
    )


def lock_file(path, fin, start, stop, input_name="vin", output_name="vout", core_name="vcore", **bounds):
    time, vin, vout, vcore = read_wave(path, (input_name, output_name, core_name), t_end=stop)
    return judge_lock(time, vin, vout, vcore, fin, start, stop, **bounds)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.lock",
        description="Judge divide-by-two lock from a wrdata waveform file.",
    )
    parser.add_argument("file", help="wrdata file with time first")
    parser.add_argument("--fin", type=float, required=True, help="input frequency (Hz)")
    parser.add_argument("--start", type=float, required=True, help="judging window start (s)")
    parser.add_argument("--stop", type=float, required=True, help="judging window stop (s)")
    parser.add_argument("--input", default="vin", help="input vector (default vin)")
    parser.add_argument("--output", default="vout", help="output vector (default vout)")
    parser.add_argument("--core", default="vcore", help="core vector, v(CP)-v(CN) (default vcore)")
    args = parser.parse_args(argv)

    try:
        result = lock_file(args.file, args.fin, args.start, args.stop, args.input, args.output, args.core)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"locked = {int(result.locked)}")
    print(f"drift_deg = {result.drift_deg:.6g}")
    print(f"slips = {result.slips}")
    print(f"envelope_ratio = {result.envelope_ratio:.6g}")
    print(f"amplitude = {result.amplitude:.6g}")
    print(f"purity = {result.purity:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
