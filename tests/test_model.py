import math
import shutil
import subprocess

import numpy as np
import pytest

from measure.model import (ModelError, least_margin, loop_budget, phase_offsets, read_parameters, read_sweep,
                           unlocked_count, write_parameters)
from measure.tank import lock_phase_deg

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "orpid.sv", ROOT / "model" / "orpid_tb.sv"]
F0 = 39.25e9  # tank zero, output
SLOPE = 3.0  # deg per GHz at the output


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not installed")
    target = tmp_path_factory.mktemp("model") / "orpid.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)], check=True)
    return target


def linear_tank():
    frequency = np.linspace(25e9, 55e9, 301)
    return frequency, -SLOPE * (frequency - F0) / 1e9


def parameters(path, ratios=(0.6,), offset=0.0, pushing=0.0, powers=None):
    frequency, phase = linear_tank()
    powers = powers or [0.0] * len(ratios)
    drive = np.array([60e9, 80e9, 100e9])
    write_parameters(path, 1.8, pushing, frequency, phase, powers, drive,
                     [[k] * len(drive) for k in ratios], [[offset] * len(drive) for _ in ratios])
    return path


def run(compiled, parameter_file, *extra):
    return subprocess.run(["vvp", "-n", str(compiled), f"+params={parameter_file}", *extra],
                          capture_output=True, text=True, cwd=compiled.parent)


def expected_edges(k, offset=0.0, shift=0.0):
    """Input GHz where a linear tank's phase plus offset reaches the lock limit of k."""
    limit = lock_phase_deg(k)
    return tuple(2 * (F0 / 1e9 + shift / 1e9 + (offset + sign * limit) / SLOPE) for sign in (-1, 1))


# LOCK RANGE OF A KNOWN TANK

@pytest.mark.parametrize("k", [0.3, 0.8])
def test_edges_follow_the_atan_limit(compiled, tmp_path, k):
    result = run(compiled, parameters(tmp_path / "p.txt", ratios=(k,)), "+band=0")
    assert result.returncode == 0, result.stderr
    low, high = read_sweep(result.stdout).edges[0.0]
    expected = expected_edges(k)
    assert low == pytest.approx(expected[0], abs=0.05)
    assert high == pytest.approx(expected[1], abs=0.05)
    # asin(k) would put the edges this much further out
    assert 2 * (math.degrees(math.asin(k)) - lock_phase_deg(k)) / SLOPE > 0.2


def test_offset_and_pushing_move_the_band(compiled, tmp_path):
    result = run(compiled, parameters(tmp_path / "p.txt", offset=6.0), "+band=0")
    low, high = read_sweep(result.stdout).edges[0.0]
    assert (low, high) == pytest.approx(expected_edges(0.6, offset=6.0), abs=0.05)

    result = run(compiled, parameters(tmp_path / "q.txt", pushing=2e9), "+band=0", "+supply_step=-0.5")
    low, high = read_sweep(result.stdout).edges[0.0]
    assert (low, high) == pytest.approx(expected_edges(0.6, shift=-1e9), abs=0.05)


def test_each_power_has_its_own_ratio(compiled, tmp_path):
    result = run(compiled, parameters(tmp_path / "p.txt", ratios=(0.3, 0.8), powers=[-6.0, 0.0]), "+band=0")
    edges = read_sweep(result.stdout).edges
    assert edges[-6.0] == pytest.approx(expected_edges(0.3), abs=0.05)
    assert edges[0.0] == pytest.approx(expected_edges(0.8), abs=0.05)


def test_band_points_and_margin(compiled, tmp_path):
    # k 0.3, with 14 degrees taken off the tank phase, locks up to 80.4 GHz, so the top of the band fails
    result = run(compiled, parameters(tmp_path / "p.txt", ratios=(0.3,), offset=-14.0))
    sweep = read_sweep(result.stdout)
    low, high = expected_edges(0.3, offset=-14.0)
    assert 74 < high < 83
    assert unlocked_count(sweep, 0.0, 74, 83) == sum(f > high or f < low for f in np.arange(74, 83.05, 0.1))
    frequency, margin = least_margin(sweep, 0.0, 74, 83)
    assert frequency == pytest.approx(83.0)
    assert margin < 0


def test_loop_budget_matches_the_model_margin(compiled, tmp_path):
    # the compiled model's own margin at 83 GHz against the budget's terms on the same tables
    result = run(compiled, parameters(tmp_path / "p.txt", ratios=(0.3,), offset=-14.0))
    margin = next(m for f, _, m in read_sweep(result.stdout).points[0.0] if f == pytest.approx(83.0))
    frequency, phase = linear_tank()
    limit, tank, offset, budget = loop_budget(83e9, frequency, phase, [60e9, 80e9, 100e9], [0.3] * 3, [-14.0] * 3)
    assert limit == pytest.approx(lock_phase_deg(0.3))
    assert tank == pytest.approx(-SLOPE * 2.25)
    assert offset == -14.0
    assert budget == pytest.approx(limit - abs(tank + offset))
    assert budget == pytest.approx(margin, abs=0.01)


def test_loop_budget_takes_k_at_the_input():
    # K rising with frequency, so a swapped interpolation or the output frequency would read 0.2
    frequency, phase = linear_tank()
    limit, _, _, _ = loop_budget(83e9, frequency, phase, [60e9, 80e9, 100e9], [0.2, 0.4, 0.8], [0.0] * 3)
    assert limit == pytest.approx(lock_phase_deg(0.46))


def test_loop_budget_refuses_inputs_off_the_tables():
    frequency, phase = linear_tank()
    with pytest.raises(ModelError):
        loop_budget(120e9, frequency, phase, [60e9, 80e9, 100e9], [0.3] * 3, [0.0] * 3)
    with pytest.raises(ModelError):
        loop_budget(83e9, frequency, phase, [60e9, 80e9, 100e9], [2.5] * 3, [0.0] * 3)


def test_phase_offset_is_taken_at_the_held_frequency():
    # a loop whose phase is the small-signal tank's at the held frequency adds nothing but the centre
    frequency, phase = linear_tank()
    held = np.array([31.25e9, 41.25e9, 51.25e9])
    loop = -SLOPE * (held - F0) / 1e9
    offsets = phase_offsets(held, frequency, phase, [[2.0, -1.0, 0.5]], [loop])
    assert offsets == pytest.approx(np.array([[2.0, -1.0, 0.5]]), abs=1e-9)
    # read 1.25 GHz lower, at half the input, the tank's slope over the beat would stand in the offset
    early = phase_offsets(held - 1.25e9, frequency, phase, [[2.0, -1.0, 0.5]], [loop])
    assert early - offsets == pytest.approx(np.full((1, 3), -SLOPE * 1.25), abs=1e-9)


def test_phase_offset_refuses_misshapen_or_outside_input():
    frequency, phase = linear_tank()
    with pytest.raises(ModelError):
        phase_offsets([30e9, 40e9], frequency, phase, [[0.0, 0.0, 0.0]], [[0.0, 0.0, 0.0]])
    with pytest.raises(ModelError):
        phase_offsets([20e9, 40e9, 50e9], frequency, phase, [[0.0] * 3], [[0.0] * 3])


# BROKEN PARAMETER FILES

def broken(tmp_path, edit):
    path = parameters(tmp_path / "good.txt")
    lines = path.read_text().splitlines()
    target = tmp_path / "broken.txt"
    target.write_text("\n".join(edit(lines)) + "\n")
    return target


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],                                    # no end
    lambda lines: lines[:200],                                   # cut in the tank
    lambda lines: [lines[0].replace("1.8", "one")] + lines[1:],  # a word for a number
    lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],  # tank out of order
    lambda lines: [line.replace("0.60000", "2.50000") for line in lines],  # ratio out of range
    lambda lines: [line.replace("drive 1 3", "drive 1 4") for line in lines],  # grid short
], ids=["no-end", "truncated", "garbled", "unordered", "ratio", "grid"])
def test_broken_parameter_file_fails(compiled, tmp_path, edit):
    result = run(compiled, broken(tmp_path, edit), "+band=0")
    assert result.returncode != 0
    assert "orpid model" in result.stdout + result.stderr


def test_missing_parameter_file_fails(compiled, tmp_path):
    result = run(compiled, tmp_path / "absent.txt", "+band=0")
    assert result.returncode != 0
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert result.returncode != 0


# THE TESTBENCH'S OUTPUT

SWEEP = """POINT 0 74.000 1 12.5
POINT 0 74.100 0 -1.5
POINT 0 74.200 1 3.0
EDGES 0 66.100 88.900
orpid_tb.sv:115: $finish called at 5 (1fs)
"""


def test_sweep_counts_and_picks_the_least_margin():
    sweep = read_sweep(SWEEP)
    assert unlocked_count(sweep, 0.0, 74.0, 74.2) == 1
    assert least_margin(sweep, 0.0, 74.0, 74.2) == (74.1, -1.5)
    reordered = read_sweep("\n".join(SWEEP.splitlines()[::-1]))
    assert least_margin(reordered, 0.0, 74.0, 74.2) == (74.1, -1.5)
    assert sweep.edges[0.0] == (66.1, 88.9)


@pytest.mark.parametrize("text", [
    SWEEP.replace("POINT 0 74.100 0 -1.5", "POINT 0 74.100 0"),
    SWEEP.replace("1 12.5", "2 12.5"),
    SWEEP.replace("EDGES 0 66.100 88.900", "EDGES 0 88.900 66.100"),
    SWEEP + "orpid model: parameter file broken\n",
    SWEEP.replace("EDGES 0 66.100 88.900\n", ""),
    "EDGES 0 66.100 88.900\nEDGES 0 66.100 88.900\n",
    "",
])
def test_garbled_sweep_fails(text):
    with pytest.raises(ModelError):
        read_sweep(text)


def test_missing_band_point_fails():
    sweep = read_sweep(SWEEP)
    with pytest.raises(ModelError):
        unlocked_count(sweep, 0.0, 74.0, 74.3)
    with pytest.raises(ModelError):
        unlocked_count(sweep, -6.0, 74.0, 74.2)


def test_parameter_file_reads_back(tmp_path):
    path = parameters(tmp_path / "p.txt", ratios=(0.3, 0.8), offset=2.5, pushing=1e8, powers=[-6.0, 0.0])
    read = read_parameters(path)
    frequency, phase = linear_tank()
    assert read.vcc == 1.8 and read.pushing == pytest.approx(1e8)
    assert np.allclose(read.tank_frequency, frequency) and np.allclose(read.tank_phase, phase, atol=1e-4)
    assert read.powers == [-6.0, 0.0]
    assert np.allclose(read.ratio, [[0.3] * 3, [0.8] * 3]) and np.allclose(read.offset, 2.5)
    path.write_text(path.read_text().replace("end\n", ""))
    with pytest.raises(ModelError):
        read_parameters(path)


# THE MODEL BENCH'S RUNNER

@pytest.fixture()
def bench_runner(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "benches"))
    import model as model_bench
    import orpid_bench
    return model_bench, orpid_bench


def test_runner_reads_the_model(bench_runner, tmp_path):
    model_bench, _ = bench_runner
    sweep = model_bench.run_model(tmp_path, parameters(tmp_path / "p.txt", ratios=(0.3,)))
    assert sweep.edges[0.0] == pytest.approx(expected_edges(0.3), abs=0.05)
    assert len(sweep.points[0.0]) == 91


def test_runner_fails_on_a_broken_file_or_no_icarus(bench_runner, tmp_path, monkeypatch):
    model_bench, orpid_bench = bench_runner
    with pytest.raises(orpid_bench.BenchError):
        model_bench.run_model(tmp_path, broken(tmp_path, lambda lines: lines[:-1]))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(orpid_bench.BenchError):
        model_bench.run_model(tmp_path, parameters(tmp_path / "p.txt"))
