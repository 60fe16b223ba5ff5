import re
from pathlib import Path

import numpy as np

MIN_ROWS = 5
END_TOLERANCE = 1e-6  # relative to the time asked for

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class WaveError(ValueError):
    pass


def read_wave(path, names=(), t_end=None, scale="time"):
    path = Path(path)
    if isinstance(names, str):
        names = (names,)

    # FILE
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text waveform file") from None
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if not text.strip():
        raise WaveError(f"{path}: empty file")

    # Every row written by wrdata ends in a newline, so a file without one
    # was cut off while it was being written.
    if not text.endswith("\n"):
        raise WaveError(f"{path}: the last row is cut off")
    lines = text[:-1].split("\n")

    # HEADER
    header = lines[0].split()
    if not header or header[0] != scale:
        raise WaveError(f"{path}:1: the header must name the vectors, starting with {scale}")
    columns = []
    for name in names:
        hits = [index for index, field in enumerate(header) if field == name]
        if not hits:
            raise WaveError(f"{path}: no vector {name!r} in the header ({' '.join(header)})")
        if len(hits) > 1:
            raise WaveError(f"{path}: vector {name!r} appears {len(hits)} times in the header")
        columns.append(hits[0])

    # ROWS
    rows = lines[1:]
    if len(rows) < MIN_ROWS:
        raise WaveError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} are needed")
    pattern = re.compile(rf"\s*{_NUMBER}(?:\s+{_NUMBER}){{{len(header) - 1}}}\s*")
    for number, line in enumerate(rows, start=2):
        if not pattern.fullmatch(line):
            raise WaveError(f"{path}:{number}: row does not read as {len(header)} numbers")
    data = np.loadtxt(rows, dtype=float, ndmin=2)
    if data.shape != (len(rows), len(header)) or not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: table does not read as {len(rows)} by {len(header)} numbers")

    # TIME
    time = data[:, 0].copy()
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise WaveError(f"{path}:{backward[0] + 3}: time does not increase")
    if t_end is not None and time[-1] < t_end - END_TOLERANCE * abs(t_end):
        raise WaveError(f"{path}: run ends at {time[-1]:.6g} s, short of {t_end:.6g} s")

    return (time, *(data[:, index].copy() for index in columns))


def check_span(time, start, stop):
    if not stop > start:
        raise WaveError(f"window {start:.6g} s to {stop:.6g} s is empty")
    slack = END_TOLERANCE * max(abs(start), abs(stop))
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveError(
            f"window {start:.6g} s to {stop:.6g} s is not covered by the data "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)"
        )
