import pytest

from measure.netlist import NetlistError, find_devices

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
