import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from layout.merge_fingers import merge
from layout.wiring import read
from measure.netlist import devices_of, find_devices

KLAYOUT_PATH = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
PORTS = ["vcc", "0", "inp", "inn", "ibias", "cp", "cn", "sp", "sn", "tb", "obb"]
PROBED = ["x1.xdiv.xqt", "x1.xdiv.xqd", "x1.xinj.xqip", "x1.xinj.xqin", "x1.xdiv.xq1", "x1.xdiv.xq2",
          "x1.xbias.xqref", "x1.xbias.xqqd"]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """orpid_core drawn and extracted in a scratch copy of the project."""
    root = tmp_path_factory.mktemp("core")
    for folder in ("layout", "spice", "signoff"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    gds = root / "build" / "gds" / "orpid_core.gds"
    draw = subprocess.run(["klayout", "-zz", "-rd", f"output={gds}", "-r", "layout/orpid_core.py"], cwd=root,
                          env=dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH), capture_output=True, text=True, timeout=600)
    assert draw.returncode == 0 and gds.exists(), draw.stdout + draw.stderr
    extract = subprocess.run(["signoff", "extract", "signoff/orpid_core.toml", "-D", "merged=", "orpid_core"], cwd=root,
                             capture_output=True, text=True, timeout=600)
    netlist = root / "build" / "extracted" / "orpid_core.spice"
    assert extract.returncode == 0 and netlist.exists(), extract.stdout + extract.stderr
    return netlist.read_text()


def test_every_probed_npn_is_found_once(extracted):
    devices = find_devices(extracted, "orpid_core", "x1", PORTS, "npn13G2")
    for instance in PROBED:
        assert len(devices_of(devices, instance)) == 1, instance


def test_arrays_extract_as_whole_devices(extracted):
    devices = find_devices(extracted, "orpid_core", "x1", PORTS, "npn13G2")
    assert len(devices) == len(PROBED)
    for instance in PROBED[:6]:
        line = next(line for line in extracted.lower().splitlines()
                    if line.startswith(instance.split(".", 1)[1].replace(".", "_") + " "))
        assert line.endswith("nx=4"), line


def mos_sizes(lines):
    sizes = []
    for line in lines:
        words = line.split(";")[0].split()
        if len(words) > 5 and words[5].startswith("sg13_lv_"):
            parameters = dict(w.split("=") for w in words[6:] if "=" in w)
            sizes.append((words[5], parameters["w"], parameters["l"], parameters.get("ng", "1")))
    return sorted(sizes)


def test_merged_fingers_give_the_schematic_devices(extracted):
    schematic = (ROOT / "spice" / "orpid_bias.sp").read_text().splitlines()
    assert mos_sizes(merge(extracted.splitlines())) == mos_sizes(schematic)


@pytest.fixture(scope="module")
def quads(tmp_path_factory):
    """The RF quads test cell drawn and extracted in a scratch copy of the project."""
    root = tmp_path_factory.mktemp("quads")
    shutil.copytree(ROOT / "layout", root / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    (root / "tests" / "cases").mkdir(parents=True)
    for suffix in (".py", ".sp", ".toml"):
        shutil.copy(ROOT / "tests" / "cases" / f"rf_quads{suffix}", root / "tests" / "cases")
    gds = root / "build" / "gds" / "rf_quads.gds"
    draw = subprocess.run(["klayout", "-zz", "-rd", f"output={gds}", "-r", "tests/cases/rf_quads.py"], cwd=root,
                          env=dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH), capture_output=True, text=True, timeout=600)
    assert draw.returncode == 0 and gds.exists(), draw.stdout + draw.stderr
    extract = subprocess.run(["signoff", "extract", "tests/cases/rf_quads.toml", "rf_quads"], cwd=root,
                             capture_output=True, text=True, timeout=600)
    netlist = root / "build" / "extracted" / "rf_quads.spice"
    assert extract.returncode == 0 and netlist.exists(), extract.stdout + extract.stderr
    return netlist


def test_quads_match_and_carry_wiring(quads):
    totals = read(quads)
    for net in ("cp", "cn", "e", "inj", "dum", "xcp", "xcn"):
        assert 0 < totals[net] < 20e-15, net
    assert totals["cp"] == pytest.approx(totals["cn"], rel=0.05)
    assert totals["inj"] == pytest.approx(totals["dum"], rel=0.05)
