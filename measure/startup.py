import numpy as np

from .wave import check_span


def envelope(time, signal, window):
    """Half the peak-to-peak of signal in consecutive windows: (window centres, amplitudes)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.arange(time[0], time[-1] - window / 2, window)
    if len(edges) < 2:
        raise ValueError("record shorter than two envelope windows")
    centres, amplitudes = [], []
    for start in edges:
        inside = (time >= start) & (time < start + window)
        if inside.sum() < 4:
            raise ValueError(f"too few samples in the window at {start:.3e} s")
        centres.append(start + window / 2)
        amplitudes.append((signal[inside].max() - signal[inside].min()) / 2)
    return np.array(centres), np.array(amplitudes)


def settle_time(time, signal, final_start, final_stop, window=100e-12, share=0.9, floor=0.0):
    """Time from 0 until the envelope reaches share of its final value and stays there.

    The final value is the mean envelope over [final_start, final_stop]. A final value at or
    under floor means that the signal never grew, which is an error, not a figure.
    """
    check_span(time, final_start, final_stop)
    centres, amplitudes = envelope(time, signal, window)
    final = amplitudes[(centres >= final_start) & (centres <= final_stop)].mean()
    if not final > floor:
        raise ValueError(f"final amplitude {final:.3e} is not above {floor:.3e}")
    below = np.nonzero(amplitudes < share * final)[0]
    if len(below) == 0:
        return 0.0, final
    last = below[-1]
    if last + 1 >= len(centres):
        raise ValueError("the envelope is still under its settled share at the end")
    return centres[last] + window / 2, final


def frequency(time, signal, start, stop, step=0.1e-12):
    """Mean frequency from rising zero crossings of the signal less its mean."""
    check_span(time, start, stop)
    grid = np.arange(start, stop, step)
    values = np.interp(grid, time, signal)
    values = values - values.mean()
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if len(rising) < 3:
        raise ValueError("fewer than three rising crossings")
    crossings = grid[rising] - values[rising] * step / (values[rising + 1] - values[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def mean_settle_time(time, signal, final_start, final_stop, window=100e-12, share=0.9):
    """Time from 0 until the windowed mean of a rising signal reaches share of its final mean and stays there."""
    check_span(time, final_start, final_stop)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.arange(time[0], time[-1] - window / 2, window)
    grid = np.linspace(0, window, 64, endpoint=False)
    means = np.array([np.interp(start + grid, time, signal).mean() for start in edges])
    centres = edges + window / 2
    final = means[(centres >= final_start) & (centres <= final_stop)].mean()
    if not final > 0:
        raise ValueError(f"final mean {final:.3e} is not positive")
    below = np.nonzero(means < share * final)[0]
    if len(below) == 0:
        return 0.0
    if below[-1] + 1 >= len(centres):
        raise ValueError("the mean is still under its settled share at the end")
    return centres[below[-1]] + window / 2


def band_settle_time(time, signal, period, final_start, final_stop, band=0.02):
    """Last time the mean of signal over one period leaves band around its final mean.

    The mean is a running average over exactly one period, so a carrier at the period or any of
    its harmonics drops out. A mean that is still outside the band at the end of the record has
    not settled, which is an error, not a figure.
    """
    check_span(time, final_start, final_stop)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not 0 < period < (final_stop - final_start) / 4:
        raise ValueError(f"period {period:.3e} s does not fit four times in the final window")

    # RUNNING MEAN
    step = period / 64
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)
    sums = np.concatenate(([0.0], np.cumsum(values)))
    means = (sums[64:] - sums[:-64]) / 64
    ends = grid[63:]

    final = means[(ends >= final_start + period) & (ends <= final_stop)].mean()
    if not final > 0:
        raise ValueError(f"final mean {final:.3e} is not positive")
    outside = np.nonzero(np.abs(means / final - 1) > band)[0]
    if len(outside) == 0:
        return 0.0
    if ends[outside[-1]] > final_stop - period:
        raise ValueError("the mean is still outside its band at the end of the final window")
    return ends[outside[-1]]
