import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from measure.netlist import NetlistError, devices_of, find_devices, npn_collector_probes

sys.path.insert(0, str(ROOT / "benches"))
import orpid_bench  # noqa: E402

CELL = "npn_split"
NETS = ["c", "b", "e", "0"]
KLAYOUT_PATH = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The test cell's schematic and its flat extraction, drawn and extracted in a scratch project."""
    root = tmp_path_factory.mktemp("extract")
    (root / "tests" / "cases").mkdir(parents=True)
    for suffix in (".sp", ".toml"):
        shutil.copy(CASES / f"{CELL}{suffix}", root / "tests" / "cases")
    gds = root / "build" / "gds" / f"{CELL}.gds"
    environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    draw = subprocess.run(["klayout", "-zz", "-rd", f"output={gds}", "-r", str(CASES / f"{CELL}.py")],
                          cwd=root, env=environment, capture_output=True, text=True, timeout=300)
    assert draw.returncode == 0 and gds.exists(), draw.stdout + draw.stderr
    extract = subprocess.run(["signoff", "extract", f"tests/cases/{CELL}.toml", CELL],
                             cwd=root, capture_output=True, text=True, timeout=300)
    extracted = root / "build" / "extracted" / f"{CELL}.spice"
    assert extract.returncode == 0 and extracted.exists(), extract.stdout + extract.stderr
    return {"folder": root, "schematic": (CASES / f"{CELL}.sp").read_text(), "extracted": extracted.read_text()}


def split_schematic(text):
    """The schematic with its Nx = 4 device written as four Nx = 1 parts."""
    def parts(match):
        return "\n".join(f"{match.group(1)}_{index}{match.group(2)}Nx=1" for index in range(4))
    return re.sub(r"^(XQ)(\s.*npn13G2\s+)Nx=4$", parts, text, flags=re.M)


def renamed(text, suffix):
    return re.sub(r"\b(npn_split(?:_tail)?)\b", rf"\1_{suffix}", text)


def test_extraction_keeps_the_schematic_paths(netlists):
    devices = find_devices(netlists["extracted"], CELL, "x1", NETS, "npn13G2")
    assert {d.path for d in devices} == {"x1.xtail_xq", "x1.xqs"}
    assert devices_of(devices, "x1.xtail.xq")[0].nodes == ("c", "b", "x1.xtail_eq", "0")


def test_lookup_agrees_on_schematic_and_extraction(netlists):
    for text in (netlists["schematic"], netlists["extracted"]):
        devices = find_devices(text, CELL, "x1", NETS, "npn13G2")
        for instance in ("x1.xtail.xq", "x1.xqs"):
            assert len(devices_of(devices, instance)) == 1
        with pytest.raises(NetlistError):
            devices_of(devices, "x1.xtail.xr")


def test_split_parts_are_found_together(netlists):
    devices = find_devices(split_schematic(netlists["schematic"]), CELL, "x1", NETS, "npn13G2")
    parts = devices_of(devices, "x1.xtail.xq")
    assert sorted(d.path for d in parts) == [f"x1.xtail.xq_{index}" for index in range(4)]
    assert [d.path for d in devices_of(devices, "x1.xqs")] == ["x1.xqs"]


def test_summed_current_is_the_same_in_every_netlist(netlists):
    variants = {
        "extracted": netlists["extracted"],
        "schematic": netlists["schematic"],
        "split": split_schematic(netlists["schematic"]),
    }
    cells, instances, lines = [], [], []
    for number, (suffix, text) in enumerate(variants.items(), start=1):
        text = renamed(text, suffix)
        cells.append(text)
        instances.append(f"X{number} c b 0 0 {CELL}_{suffix}")
        devices = find_devices(text, f"{CELL}_{suffix}", f"x{number}", NETS, "npn13G2")
        probes = npn_collector_probes(devices_of(devices, f"x{number}.xtail.xq"))
        lines += [f"let ic_{suffix} = {' + '.join(probes)}", f'echo "IC {suffix} $&ic_{suffix}"']
    deck = "\n".join([
        "npn_split probe check",
        orpid_bench.kit_header("tt", 1.8, 27),
        *cells,
        "VC c 0 1.2",
        "VB b 0 0.85",
        *instances,
        ".control",
        "op",
        *lines,
        ".endc",
        ".end",
        "",
    ])
    log = orpid_bench.run(netlists["folder"] / "probe", deck)
    currents = {words[1]: float(words[2]) for words in map(str.split, log.splitlines()) if words[:1] == ["IC"]}
    assert set(currents) == set(variants), log[-2000:]
    assert currents["schematic"] > 10e-6
    for suffix in ("extracted", "split"):
        assert currents[suffix] == pytest.approx(currents["schematic"], rel=0.01)
