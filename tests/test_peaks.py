import sys

import pytest

from conftest import ROOT
from measure.netlist import Device

sys.path.insert(0, str(ROOT / "benches"))
import orpid_bench  # noqa: E402

DEVICES = [Device("x1.xq1", ("c", "b", "e", "0"), 4), Device("x1.xq2", ("c", "b", "0", "0"), 1)]


def test_ratio_uses_each_device_emitters():
    peaks = {"x1.xq1": 4.5e-3, "x1.xq2": 1.8e-3}
    assert orpid_bench.ikf_ratio(peaks, DEVICES) == pytest.approx(0.8)
    peaks = {"x1.xq1": 8.1e-3, "x1.xq2": 0.9e-3}
    assert orpid_bench.ikf_ratio(peaks, DEVICES) == pytest.approx(0.9)


def test_near_devices_are_listed(capsys):
    orpid_bench.ikf_ratio({"x1.xq1": 8.1e-3, "x1.xq2": 0.9e-3}, DEVICES)
    listed = capsys.readouterr().err
    assert "x1.xq1: peak collector current 8.10 mA, ikf 9.00 mA" in listed
    assert "x1.xq2" not in listed


def test_peak_lines_are_read_and_checked():
    log = "IC x1.xq1 3e-3\nother\nIC x1.xq2 1e-3\n"
    assert orpid_bench.peak_currents(log, DEVICES) == {"x1.xq1": 3e-3, "x1.xq2": 1e-3}
    with pytest.raises(orpid_bench.BenchError, match="no collector current for x1.xq2"):
        orpid_bench.peak_currents("IC x1.xq1 3e-3\n", DEVICES)
    with pytest.raises(orpid_bench.BenchError, match="unparsed"):
        orpid_bench.peak_currents("IC x1.xq1\n", DEVICES)
