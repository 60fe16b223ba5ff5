import pytest

from conftest import CASES
from layout.wiring import WiringError, main, read, table


def test_capacitance_is_summed_on_both_nets():
    totals = read(CASES / "wiring.spice")
    assert totals["cp"] == pytest.approx(6e-15)
    assert totals["cn"] == pytest.approx(6e-15)
    assert totals["xdiv_e"] == pytest.approx(9.5e-15)
    assert totals["sp"] == pytest.approx(0.3e-15)
    assert "xinj_cp" in totals and totals["xinj_cp"] == pytest.approx(2e-15)


def test_table_flags_nets_over_budget(capsys):
    rows = {label: (value, budget) for label, value, budget in table(read(CASES / "wiring.spice"))}
    assert rows["E"] == (pytest.approx(9.5), 10.0)
    assert main(CASES / "wiring.spice") == 0
    assert "over" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["wiring_garbled.spice", "wiring_truncated.spice", "missing.spice"])
def test_bad_file_fails(name):
    with pytest.raises(WiringError):
        read(CASES / name)
    assert main(CASES / name) == 1


def test_missing_rf_net_fails():
    totals = read(CASES / "wiring.spice")
    del totals["inj"]
    with pytest.raises(WiringError):
        table(totals)
