from pathlib import Path

import numpy as np
import pytest

from measure.wave import WaveError, check_span, read_wave

CASES = Path(__file__).resolve().parent / "cases"
HEADER = " time            vin             vout           \n"


def write(folder, text):
    path = folder / "wave.dat"
    path.write_text(text)
    return path


def rows(count, step=1e-12):
    return "".join(f" {k * step: .8e}  {k * 1.0: .8e} {-k * 2.0: .8e} \n" for k in range(count))


# READING

def test_reads_named_columns_in_requested_order():
    time, vout, vin = read_wave(CASES / "locked.dat", ("vout", "vin"))
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(2e-9, rel=1e-9)
    assert np.all(np.diff(time) > 0)
    assert vin[0] == pytest.approx(0.316)
    assert vin.max() == pytest.approx(0.316, rel=0.01)
    assert vout[0] != pytest.approx(vin[0])


def test_columns_are_not_swapped(tmp_path):
    time, vin, vout = read_wave(write(tmp_path, HEADER + rows(6)), ("vin", "vout"))
    assert list(vin) == [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert list(vout) == [-0.0, -2.0, -4.0, -6.0, -8.0, -10.0]
    assert time[5] == pytest.approx(5e-12)


def test_single_name_string(tmp_path):
    _, vout = read_wave(write(tmp_path, HEADER + rows(6)), "vout")
    assert vout[1] == -2.0


def test_run_reaching_t_end_reads(tmp_path):
    time, _ = read_wave(write(tmp_path, HEADER + rows(6)), ("vin",), t_end=5e-12)
    assert len(time) == 6


def test_wave_error_is_value_error():
    assert issubclass(WaveError, ValueError)


# FAILURES

def test_truncated_file_fails():
    with pytest.raises(WaveError, match="cut off"):
        read_wave(CASES / "truncated.dat", ("vout",))


def test_truncated_run_fails():
    with pytest.raises(WaveError, match="short of"):
        read_wave(CASES / "locked.dat", ("vout",), t_end=3e-9)


def test_run_cut_at_a_row_boundary_fails(tmp_path):
    lines = (CASES / "locked.dat").read_text().splitlines(keepends=True)
    path = write(tmp_path, "".join(lines[:1200]))
    read_wave(path, ("vout",))
    with pytest.raises(WaveError, match="short of"):
        read_wave(path, ("vout",), t_end=2e-9)


def test_garbled_row_fails():
    with pytest.raises(WaveError, match=":201:"):
        read_wave(CASES / "garbled.dat", ("vout",))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wave(tmp_path / "absent.dat", ("vout",))


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file_fails(tmp_path, text):
    with pytest.raises(WaveError, match="empty"):
        read_wave(write(tmp_path, text), ("vout",))


@pytest.mark.parametrize("header", [" vin time vout\n", " 0.0 1.0 2.0\n"])
def test_header_without_time_first_fails(tmp_path, header):
    with pytest.raises(WaveError, match="header"):
        read_wave(write(tmp_path, header + rows(6)), ("vout",))


def test_missing_name_fails(tmp_path):
    with pytest.raises(WaveError, match="vcore"):
        read_wave(write(tmp_path, HEADER + rows(6)), ("vout", "vcore"))


def test_duplicate_name_fails(tmp_path):
    with pytest.raises(WaveError, match="2 times"):
        read_wave(write(tmp_path, " time vout vout\n" + rows(6)), ("vout",))


@pytest.mark.parametrize(
    "row",
    [
        " 6.0e-12 1.0\n",
        " 6.0e-12 1.0 2.0 3.0\n",
        " 6.0e-12 nan 2.0\n",
        " 6.0e-12 1.0 2,0\n",
        "\n",
    ],
)
def test_bad_row_fails(tmp_path, row):
    with pytest.raises(WaveError, match=":8:"):
        read_wave(write(tmp_path, HEADER + rows(6) + row + rows(2)), ("vout",))


def test_repeated_time_fails(tmp_path):
    text = HEADER + rows(6) + " 5.0e-12 1.0 2.0\n"
    with pytest.raises(WaveError, match=":8: time does not increase"):
        read_wave(write(tmp_path, text), ("vout",))


def test_too_few_rows_fail(tmp_path):
    with pytest.raises(WaveError, match="4 rows"):
        read_wave(write(tmp_path, HEADER + rows(4)), ("vout",))


# SPAN

def test_span_outside_data_fails():
    time = np.linspace(0.0, 1e-9, 11)
    check_span(time, 0.0, 1e-9)
    with pytest.raises(WaveError):
        check_span(time, -1e-10, 1e-9)
    with pytest.raises(WaveError):
        check_span(time, 0.0, 1.1e-9)
    with pytest.raises(WaveError):
        check_span(time, 5e-10, 5e-10)
