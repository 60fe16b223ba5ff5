import sys
from datetime import datetime, timezone
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_check  # noqa: E402

FIGURES = {"lock_low_ghz": 63.0, "lock_high_ghz": 80.0, "k_74": 0.3, "k_78p5": 0.28, "k_83": 0.25, "f2_free_ghz": 71.0}


def test_error_is_model_over_transistors():
    assert model_check.error_percent(82.0, 80.0) == pytest.approx(2.5)
    assert model_check.error_percent(None, 80.0) is None
    assert model_check.error_percent(82.0, None) is None


def test_failed_start_leaves_the_edge_empty_with_its_reason():
    transistors = {"low": (62.5, ""), "high": (None, "no lock at 83 GHz, so the edge search has no start")}
    rows = model_check.rows_for("slow_hot", (FIGURES, ""), transistors)
    assert rows[0] == ("slow_hot", "low", 63.0, 62.5, pytest.approx(0.8), "")
    assert rows[1][2:5] == (80.0, None, None)
    assert "no lock at 83 GHz" in rows[1][5]


def test_failed_model_bench_is_named_on_both_edges():
    rows = model_check.rows_for("slow_cold", (None, "the model bench exited 1"), {"low": (61.0, ""), "high": (85.0, "")})
    assert all(row[2] is None and "exited 1" in row[5] for row in rows)


def test_wiring_sums_both_ends():
    text = "Cw0 CN CP 2e-15\nCw1 CP GND 5e-15\nXQ1 CP CN E GND npn13g2 nx=4\n"
    wires = model_check.wiring(text)
    assert wires["CP"] == pytest.approx(7e-15)
    assert wires["CN"] == pytest.approx(2e-15)


def test_page_names_its_run_and_leaves_missing_cells_empty():
    rows = model_check.rows_for("slow_hot", (FIGURES, ""), {"low": (62.5, ""), "high": (None, "no lock at 83 GHz")})
    wires = {net: 8e-15 for net in model_check.RF_NETS}
    text = model_check.page(rows, {"slow_hot": FIGURES, "slow_cold": None}, datetime(2026, 1, 1, tzinfo=timezone.utc), wires)
    assert "written by ``make model-check``" in text
    assert "2026-01-01 00:00 UTC" in text
    assert "     - no lock at 83 GHz" in text
    assert "slow_cold: no figures" in text
    assert "CP 8.0" in text
