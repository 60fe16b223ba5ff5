import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_bench(name, *arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, str(ROOT / "benches" / name), *arguments]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("bench", ["lockpts.py", "ripple.py", "startup.py", "power.py", "supply.py", "lockrange.py"])
@pytest.mark.parametrize(
    "arguments",
    [(), ("--vdd", "1.8", "--temp", "27"), ("--process", "tt", "--temp", "27"), ("--process", "tt", "--vdd", "1.8")],
)
def test_missing_corner_is_refused_plainly(bench, arguments):
    run = run_bench(bench, *arguments)
    assert run.returncode == 2
    assert "give the corner as --process, --vdd and --temp" in run.stderr
    assert "Traceback" not in run.stderr
    assert run.stdout == ""


def test_unknown_process_is_refused_plainly():
    run = run_bench("lockpts.py", "--process", "sf", "--vdd", "1.8", "--temp", "27")
    assert run.returncode == 2
    assert "invalid choice" in run.stderr
    assert "Traceback" not in run.stderr
