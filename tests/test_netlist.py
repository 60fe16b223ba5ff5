import pytest

from measure.netlist import NetlistError, belongs_to, devices_of, find_devices, npn_collector_probes

NETLIST = """
.subckt leaf C B E
XQ1 C B E0 GND npn13G2 Nx=4
XR1 E0 GND GND rppd w=1u
+ l=2u
.ends leaf
.subckt mid VCC GND IN
XA VCC IN GND leaf
XB IN VCC MIDNODE leaf
XQ2 VCC IN 0 GND npn13G2 Nx=1
.ends mid
"""


def test_nodes_follow_the_hierarchy():
    devices = find_devices(NETLIST, "mid", "x1", ["vcc", "0", "inp"], "npn13G2")
    found = {d.path: d.nodes for d in devices}
    assert found == {
        "x1.xa.xq1": ("vcc", "inp", "x1.xa.e0", "x1.xa.gnd"),
        "x1.xb.xq1": ("inp", "vcc", "x1.xb.e0", "x1.xb.gnd"),
        "x1.xq2": ("vcc", "inp", "0", "0"),
    }


def test_port_count_mismatch_fails():
    with pytest.raises(NetlistError):
        find_devices(NETLIST, "mid", "x1", ["vcc", "0"], "npn13G2")


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        find_devices(".subckt a X\nXQ X X X X npn13G2\n", "a", "x1", ["n"], "npn13G2")


def test_instance_prefix_covers_flat_and_split_names():
    assert belongs_to("x1.xcore.xdiv.xqt", "x1.xcore.xdiv.xqt")
    assert belongs_to("x1.xcore.xdiv_xqt", "x1.xcore.xdiv.xqt")
    assert belongs_to("x1.xcore.xdiv.xqt_2", "x1.xcore.xdiv.xqt")
    assert not belongs_to("x1.xcore.xdiv.xqtail", "x1.xcore.xdiv.xqt")
    assert not belongs_to("x1.xcore.xdiv.xq", "x1.xcore.xdiv.xqt")


def test_missing_instance_fails():
    devices = find_devices(NETLIST, "mid", "x1", ["vcc", "0", "inp"], "npn13G2")
    assert [d.path for d in devices_of(devices, "x1.xa.xq1")] == ["x1.xa.xq1"]
    with pytest.raises(NetlistError):
        devices_of(devices, "x1.xc.xq1")


def test_collector_probes_follow_the_paths():
    devices = find_devices(NETLIST, "mid", "x1", ["vcc", "0", "inp"], "npn13G2")
    assert npn_collector_probes(devices_of(devices, "x1.xq2")) == ["@q.x1.xq2.qnpn13g2[ic]"]


def test_emitter_count_is_read_per_device():
    devices = find_devices(NETLIST, "mid", "x1", ["vcc", "0", "inp"], "npn13G2")
    assert {d.path: d.emitters for d in devices} == {"x1.xa.xq1": 4, "x1.xb.xq1": 4, "x1.xq2": 1}
