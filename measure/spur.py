import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .wave import check_span, read_wave

OFFSET = 100e6
MIN_OFFSET_BINS = 3  # clear of the Hann main lobe and the search bin
BIN_TOLERANCE = 0.01

# The sample rate is kept off a multiple of the carrier. Folded harmonics of
# the output, with their own sidebands, would otherwise land on the carrier bins.
SAMPLES_PER_PERIOD = 40.5


@dataclass(frozen=True)
class SpurResult:
    spur_dbc: float  # worse of the two
    lower_dbc: float
    upper_dbc: float


def measure_spur(time, signal, carrier, start, stop, offset=OFFSET):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise ValueError(f"signal of shape {signal.shape} against time of shape {time.shape}")
    if not carrier > offset > 0:
        raise ValueError(f"carrier {carrier:.6g} Hz and offset {offset:.6g} Hz do not fit")
    check_span(time, start, stop)
    window = stop - start

    # BINS
    # A carrier between bins leaks about -40 dBc into bins 3.5 away, even
    # through the Hann window, so a window of whole periods is required.
    for name, frequency in (("carrier", carrier), ("offset", offset)):
        bins = frequency * window
        if abs(bins - round(bins)) > BIN_TOLERANCE:
            raise ValueError(
                f"{name} {frequency:.6g} Hz is {bins:.4f} bins of a {window:.6g} s window, "
                f"not a whole number"
            )
    if round(offset * window) < MIN_OFFSET_BINS:
        raise ValueError(
            f"a {window:.6g} s window puts the sidebands {round(offset * window)} bins "
            f"from the carrier, at least {MIN_OFFSET_BINS} are needed"
        )

    # SPECTRUM
    count = int(np.ceil(window * carrier * SAMPLES_PER_PERIOD))
    grid = start + (window / count) * np.arange(count)
    uniform = np.interp(grid, time, signal)
    uniform = uniform - uniform.mean()
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    magnitude = np.abs(np.fft.rfft(uniform * hann))

    # TONES
    def peak(frequency):
        center = int(round(frequency * window))
        return float(magnitude[center - 1:center + 2].max())

    reference = peak(carrier)
    if reference == 0:
        raise ValueError(f"no carrier at {carrier:.6g} Hz")
    with np.errstate(divide="ignore"):
        lower = float(20 * np.log10(peak(carrier - offset) / reference))
        upper = float(20 * np.log10(peak(carrier + offset) / reference))
    return SpurResult(spur_dbc=max(lower, upper), lower_dbc=lower, upper_dbc=upper)


def spur_window(carrier, offset=OFFSET, longest=20):
    """Shortest window, in seconds, of whole carrier and offset periods with the sidebands clear of the carrier."""
    if not carrier > offset > 0:
        raise ValueError(f"carrier {carrier:.6g} Hz and offset {offset:.6g} Hz do not fit")
    for periods in range(MIN_OFFSET_BINS, longest + 1):
        bins = carrier * periods / offset
        if abs(bins - round(bins)) <= BIN_TOLERANCE:
            return periods / offset
    raise ValueError(
        f"no window of up to {longest} periods of {offset:.6g} Hz holds whole periods of {carrier:.6g} Hz"
    )


def spur_file(path, carrier, start, stop, signal_name="vout", offset=OFFSET):
    time, signal = read_wave(path, (signal_name,), t_end=stop)
    return measure_spur(time, signal, carrier, start, stop, offset)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.spur",
        description="Read the sidebands around the output carrier from a wrdata waveform file.",
    )
    parser.add_argument("file", help="wrdata file with time first")
    parser.add_argument("--carrier", type=float, required=True, help="carrier frequency, fin/2 (Hz)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--stop", type=float, required=True, help="window stop (s)")
    parser.add_argument("--signal", default="vout", help="output vector (default vout)")
    parser.add_argument("--offset", type=float, default=OFFSET, help="sideband offset (Hz, default 100e6)")
    args = parser.parse_args(argv)

    try:
        result = spur_file(args.file, args.carrier, args.start, args.stop, args.signal, args.offset)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"spur_dbc = {result.spur_dbc:.6g}")
    print(f"spur_lower_dbc = {result.lower_dbc:.6g}")
    print(f"spur_upper_dbc = {result.upper_dbc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
