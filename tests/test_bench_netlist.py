import os
import subprocess
import sys

import pytest

from tests.helpers import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import orpid_bench as bench  # noqa: E402


@pytest.fixture
def project(tmp_path):
    """A scratch root holding the core's sources and an extraction written after them."""
    for source in bench.CORE_SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text("* source\n")
        os.utime(tmp_path / source, (1000, 1000))
    netlist = tmp_path / "build" / "extracted" / "orpid_core.merged.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* extracted\n")
    os.utime(netlist, (2000, 2000))
    return tmp_path, netlist


def test_fresh_extraction_is_taken(project):
    root, netlist = project
    bench.check_extraction(netlist, root)


def test_missing_extraction_is_refused(project):
    root, netlist = project
    netlist.unlink()
    with pytest.raises(bench.BenchError, match="run make pex"):
        bench.check_extraction(netlist, root)


def test_extraction_older_than_a_source_is_refused(project):
    root, netlist = project
    os.utime(root / "spice" / "orpid_bias.sp", (3000, 3000))
    with pytest.raises(bench.BenchError, match="older than spice/orpid_bias.sp"):
        bench.check_extraction(netlist, root)


def corner_options(monkeypatch, *arguments):
    """The options that corner_from_arguments hands to Corner for a command line."""
    import argparse

    seen = {}
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sys, "argv", ["bench", "--process", "tt", "--vdd", "1.8", "--temp", "27", *arguments])

    class Stand:
        netlist = "stand-in"

        def __init__(self, *options):
            seen["schematic"] = options[-1]

    monkeypatch.setattr(bench, "Corner", Stand)
    bench.corner_from_arguments(argparse.ArgumentParser())
    return seen


def test_hand_runs_default_to_the_extraction(monkeypatch):
    assert corner_options(monkeypatch)["schematic"] is False
    assert corner_options(monkeypatch, "--schematic")["schematic"] is True


def make_dry_run(*arguments):
    run = subprocess.run(["make", "-n", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    return [line for line in run.stdout.splitlines() if "benches/lockpts.py" in line]


def test_make_lock_simulates_the_extraction_unless_told():
    assert "--schematic" not in make_dry_run("lock")[0]
    assert "--schematic" in make_dry_run("lock", "SCHEMATIC=1")[0]
