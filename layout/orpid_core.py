import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from layout.kit import Cap, Drawing, Mos, Npn, Resistor, Router, snap  # noqa: E402

# DEVICE SIZES (um), as in spice/orpid_*.sp
INPUT_CAP = 15.0  # XCIP, XCIN
TERMINATION = (10.0, 1.65)  # XRTP, XRTN: w, l
INJECTION_DEGENERATION = (10.0, 0.67)  # XREP, XREN
INJECTION_LOAD = (10.0, 2.05)  # XRLP, XRLN
COUPLING_CAP = 14.1  # XCCP, XCCN
TAIL_FEED = (1.0, 3.7)  # XRT, XRD
TAIL_DEGENERATION = (10.0, 0.5)  # XRET, XRED
TAIL_BYPASS = 25.0  # XCET, XCED
DUMMY_LOAD = (3.0, 0.9)  # XRDC
DUMMY_CAP = 25.0  # XCDC
PRIMARY_CAP = 6.0  # XCPP, XCPN
SECONDARY_CAP = 8.9  # XCSP, XCSN
SECONDARY_LOAD = (4.0, 1.27)  # XRS
TURNAROUND = ("sg13_lv_pmos", "60u", "0.5u", 30)  # XMPIN, XMPREF, XMPQ
REFERENCE_EMITTER = (1.0, 3.96)  # XRREF
HELPER = ("sg13_lv_nmos", "80u", "0.4u", 2)  # XMH
HELPER_DRAIN = (1.0, 1.65)  # XRHD
HELPER_CAP = 51.6  # XCHD
ZERO = (1.0, 19.0)  # XRZ
COMPENSATION = 12.5  # XCC
BLEED = (1.0, 11.3)  # XRBL
LINE_CAP = 27.0  # XCVB
FOLLOWER = ("sg13_lv_nmos", "264u", "0.4u", 44)  # XMQ
FOLLOWER_COPY = ("sg13_lv_nmos", "6u", "0.4u", 1)  # XMQD
STACK = (2.0, 0.5)  # XRQ
GATE_CAP = 15.0  # XCQG
BASE_SINK = (1.0, 53.5)  # XROB

# FLOORPLAN (um)
PITCH = 6.7  # npn cells abut, so their pSD rings merge
CENTRE = 80.0  # x of the matched arrays' axis
TOP = 400.0
GAP = 1.5  # device row to channel
SPINE_PITCH = 2.5
RF_TRACK_WIDTH = 0.5  # the 40 and 80 GHz nets, narrow to keep their capacitance down
RF_NETS = {"CP", "CN", "SP", "SN", "INJ", "DUM", "xcp", "xcn", "BP", "BN", "INP", "INN"}

# Interleaving of the Nx = 4 pairs. Each pattern is common-centroid about CENTRE.
QUAD = "ABBABAAB"


def array_x(index):
    return snap(CENTRE + (index - 3.5) * PITCH)


ARRAY_LEFT = array_x(0) - 3.35
ARRAY_RIGHT = array_x(7) + 3.35


class Core:
    def __init__(self):
        self.drawing = Drawing("orpid_core")
        self.router = Router(self.drawing)
        self.y = TOP
        self.right = 0.0

    def channel(self, name, nets):
        widths = {net: RF_TRACK_WIDTH for net in nets if net in RF_NETS}
        channel = self.router.channel(name, self.y - GAP, nets, widths)
        self.y = channel.bottom - GAP
        return channel

    def grow(self, *outlines):
        for outline in outlines:
            self.right = max(self.right, outline[2])

    # HELPERS

    def resistor(self, x, y, size, left_net, right_net, channel, side):
        """A turned rppd with both terminals run to `channel`, above (side 1) or below (side -1)."""
        w, l = size
        device = Resistor(self.drawing, x, y, w, l)
        for terminal, net, outward in ((device.left, left_net, -1), (device.right, right_net, 1)):
            x1, x2 = Resistor.run(terminal, outward)
            start = terminal[3] if side > 0 else terminal[1]
            self.router.drop(net, "Metal1", x1, x2, start, channel[net])
        self.grow(device.outline)
        return device

    def cap(self, x, y, w, top_net, bottom_net, top_channel, bottom_channel, top_side, bottom_side, mirror=False):
        """A cap_cmim with its plates run to channels; mirror swaps the tab order for the cap's twin."""
        device = Cap(self.drawing, x, y, w)
        near, far = x + 1.5, x + 4.6
        if mirror:
            near, far = x + w - 1.5, x + w - 4.6
        for plate, centre, net, channel, side in (("top", near, top_net, top_channel, top_side),
                                                  ("bottom", far, bottom_net, bottom_channel, bottom_side)):
            x1, x2, start = device.tab(plate, centre, side)
            self.router.drop(net, "Metal4", x1, x2, start, channel[net])
        self.grow(device.outline)
        return device

    def npn_row(self, y, pattern, nets, above, below):
        """One npn13G2 cell per letter at the array pitch; nets maps a letter to (collector, base, emitter)."""
        cells = []
        for index, key in enumerate(pattern):
            collector, base, emitter = nets[key]
            cell = Npn(self.drawing, array_x(index), y)
            x = cell.x
            self.router.drop(collector, "Metal1", x - 0.975, x - 0.45, cell.collector[1], above[collector])
            self.router.drop(base, "Metal1", x - 0.925, x - 0.4, cell.base[3], below[base])
            self.router.drop(emitter, "Metal2", x + 0.25, x + 0.925, cell.y, below[emitter])
            cells.append(cell)
            self.grow(cell.outline)
        return cells

    def tap(self, kind, x, y, net, channel, side):
        """A 1 x 3 um substrate or well tie with its Metal1 run to `channel`."""
        self.drawing.place(self.drawing.pcell(kind, w="1u", l="3u"), x, y)
        start = y + 2.82 if side > 0 else y + 0.18
        self.router.drop(net, "Metal1", x + 0.08, x + 0.92, start, channel[net])
        self.grow((x, y, x + 1.0, y + 3.0))

    def mos(self, x, y, device, nets, above, below, gate_net, gate_runs):
        """MOS with alternate strips run up to the nets in `nets` and its gate bar run down at gate_runs."""
        model, w, l, ng = device
        transistor = Mos(self.drawing, model, x, y, w, l, ng)
        for index, strip in enumerate(transistor.strips):
            centre = (strip[0] + strip[2]) / 2
            net = nets[index % 2]
            self.router.drop(net, "Metal1", centre - 0.15, centre + 0.15, strip[3], above[net])
        for fraction in gate_runs:
            centre = transistor.gate[0] + fraction * (transistor.gate[2] - transistor.gate[0])
            self.router.drop(gate_net, "Metal1", centre - 0.25, centre + 0.25, transistor.gate[1], below[gate_net])
        self.grow(transistor.outline)
        return transistor

    # DIVIDER

    def resonator(self):
        bottom = self.y - max(PRIMARY_CAP, SECONDARY_CAP, SECONDARY_LOAD[0]) - 1.2
        secondary_x = CENTRE - 4.0 - SECONDARY_CAP
        primary_x = secondary_x - 4.0 - PRIMARY_CAP
        self.y = bottom - 3.0 - GAP
        k0 = self.channel("k0", ["GND", "SP", "SN", "GND#shield", "CN", "CP"])
        plate = bottom + 0.6
        self.cap(primary_x, plate, PRIMARY_CAP, "CP", "GND", k0, k0, -1, -1)
        self.cap(secondary_x, plate, SECONDARY_CAP, "SP", "GND", k0, k0, -1, -1)
        self.cap(2 * CENTRE - secondary_x - SECONDARY_CAP, plate, SECONDARY_CAP, "SN", "GND", k0, k0, -1, -1,
                 mirror=True)
        self.cap(2 * CENTRE - primary_x - PRIMARY_CAP, plate, PRIMARY_CAP, "CN", "GND", k0, k0, -1, -1, mirror=True)
        w, l = SECONDARY_LOAD
        self.resistor(CENTRE - l / 2, plate, SECONDARY_LOAD, "SP", "SN", k0, -1)
        return k0

    def switching_pair(self, k0):
        row = self.y - 3.78
        self.y = row - 3.33 - GAP
        k1 = self.channel("k1", ["CN", "CP", "GND#shield", "E", "DC"])
        nets = {"A": ("CP", "CN", "E"), "B": ("CN", "CP", "E")}
        self.npn_row(row, QUAD, nets, k0, k1)

        # A ground track beside CN above the pair and beside CP below it gives both nets the same
        # neighbours. Without it CP alone ran beside the emitter node E.
        for channel in (k0, k1):
            channel["GND#shield"].extend(ARRAY_LEFT - 3.0, ARRAY_RIGHT + 3.0)
        self.router.link("CP", ARRAY_LEFT - 2.0, [k0["CP"], k1["CP"]])
        self.router.link("CN", ARRAY_RIGHT + 2.0, [k0["CN"], k1["CN"]])
        return k1

    def tail(self, k1):
        row = self.y - 3.78
        self.y = row - 3.33 - GAP
        k2 = self.channel("k2", ["INJ", "DUM", "DC", "ET", "ED", "VQ", "GND", "VB"])
        nets = {"A": ("E", "INJ", "ET"), "B": ("DC", "DUM", "ED")}
        self.npn_row(row, QUAD, nets, k1, k2)
        self.router.link("DC", ARRAY_RIGHT + 5.0, [k1["DC"], k2["DC"]])
        return k2

    def tail_passives(self, k2):
        top = self.y - 3.0
        bottom = top - max(TAIL_BYPASS, DUMMY_CAP, COUPLING_CAP, TAIL_DEGENERATION[0]) - 1.2
        self.y = bottom - 3.0 - GAP
        k3 = self.channel("k3", ["xcp", "xcn", "VQ"])

        # TAIL SIDE, LEFT
        cet_x = CENTRE - DUMMY_CAP / 2 - 3.0 - TAIL_BYPASS
        ccp_x = cet_x - 3.0 - COUPLING_CAP
        self.cap(CENTRE - DUMMY_CAP / 2, top - 0.6 - DUMMY_CAP, DUMMY_CAP, "DC", "GND", k2, k2, 1, 1)
        self.cap(cet_x, top - 0.6 - TAIL_BYPASS, TAIL_BYPASS, "ET", "GND", k2, k2, 1, 1)
        self.cap(ccp_x, top - 0.6 - COUPLING_CAP, COUPLING_CAP, "xcp", "INJ", k3, k2, -1, 1)
        w, l = TAIL_DEGENERATION
        ret_x = ccp_x - 3.0 - l
        self.resistor(ret_x, top - 0.2 - w, TAIL_DEGENERATION, "ET", "GND", k2, 1)
        w, l = TAIL_FEED
        rt_x = ret_x - 3.0 - l
        self.resistor(rt_x, top - 0.2 - w, TAIL_FEED, "VB", "INJ", k2, 1)

        # DUMMY SIDE, RIGHT
        self.cap(2 * CENTRE - cet_x - TAIL_BYPASS, top - 0.6 - TAIL_BYPASS, TAIL_BYPASS, "ED", "GND", k2, k2, 1, 1,
                 mirror=True)
        self.cap(2 * CENTRE - ccp_x - COUPLING_CAP, top - 0.6 - COUPLING_CAP, COUPLING_CAP, "xcn", "DUM", k3, k2, -1,
                 1, mirror=True)
        w, l = TAIL_DEGENERATION
        self.resistor(2 * CENTRE - ret_x - l, top - 0.2 - w, TAIL_DEGENERATION, "GND", "ED", k2, 1)
        w, l = TAIL_FEED
        rd_x = 2 * CENTRE - rt_x - l
        self.resistor(rd_x, top - 0.2 - w, TAIL_FEED, "DUM", "VB", k2, 1)
        w, l = DUMMY_LOAD
        self.resistor(rd_x + TAIL_FEED[1] + 3.0, top - 0.2 - w, DUMMY_LOAD, "DC", "VQ", k2, 1)
        return k3

    # INJECTION BUFFER

    def injection_pair(self, k3):
        top = self.y
        row = top - 3.78
        w, l = INJECTION_LOAD
        load_y = top - w
        self.y = min(row - 3.33, load_y - 0.2) - GAP
        k4 = self.channel("k4", ["BP", "BN", "EP", "EN", "INP", "INN", "GND", "VB"])
        nets = {"A": ("xcp", "BP", "EP"), "B": ("xcn", "BN", "EN")}
        self.npn_row(row, QUAD, nets, k3, k4)
        self.resistor(ARRAY_LEFT - 3.0 - l, load_y, INJECTION_LOAD, "VQ", "xcp", k3, 1)
        self.resistor(ARRAY_RIGHT + 3.0, load_y, INJECTION_LOAD, "xcn", "VQ", k3, 1)
        return k4

    def injection_passives(self, k4):
        top = self.y - 3.0
        self.y = top - max(INPUT_CAP + 1.2, INJECTION_DEGENERATION[0] + 0.4, TERMINATION[0] + 0.4) - GAP
        input_x = CENTRE - 2.0 - INPUT_CAP
        self.cap(input_x, top - 0.6 - INPUT_CAP, INPUT_CAP, "INP", "BP", k4, k4, 1, 1)
        self.cap(2 * CENTRE - input_x - INPUT_CAP, top - 0.6 - INPUT_CAP, INPUT_CAP, "INN", "BN", k4, k4, 1, 1,
                 mirror=True)
        w, l = INJECTION_DEGENERATION
        rep_x = min(input_x, ARRAY_LEFT) - 3.0 - l
        self.resistor(rep_x, top - 0.2 - w, INJECTION_DEGENERATION, "GND", "EP", k4, 1)
        self.resistor(2 * CENTRE - rep_x - l, top - 0.2 - w, INJECTION_DEGENERATION, "EN", "GND", k4, 1)
        w, l = TERMINATION
        rtp_x = rep_x - 3.0 - l
        self.resistor(rtp_x, top - 0.2 - w, TERMINATION, "VB", "BP", k4, 1)
        self.resistor(2 * CENTRE - rtp_x - l, top - 0.2 - w, TERMINATION, "BN", "VB", k4, 1)

    # BIAS

    def bias_references(self):
        k6 = self.channel("k6", ["VCC", "helper_drain", "comp", "OBB", "ref", "stack_mid", "GND", "VB"])
        row = self.y - 3.78
        self.y = row - 3.33 - GAP
        k7 = self.channel("k7", ["ref_emitter", "stack_mid", "stack_low", "GND", "VB"])
        reference = Npn(self.drawing, CENTRE - 20.0, row)
        stack = Npn(self.drawing, CENTRE - 20.0 - PITCH - 3.0, row)
        for cell, (collector, base, emitter) in ((reference, ("ref", "VB", "ref_emitter")),
                                                  (stack, ("stack_mid", "stack_mid", "stack_low"))):
            x = cell.x
            self.router.drop(collector, "Metal1", x - 0.975, x - 0.45, cell.collector[1], k6[collector])
            self.router.drop(base, "Metal1", x - 0.925, x - 0.4, cell.base[3], k7[base])
            self.router.drop(emitter, "Metal2", x + 0.25, x + 0.925, cell.y, k7[emitter])
            self.grow(cell.outline)

        # RESISTORS, LEFT TO RIGHT
        x = stack.outline[0] - 3.0
        w, l = STACK
        self.resistor(x - l, row - 1.0, STACK, "stack_low", "GND", k7, -1)
        x = reference.outline[2] + 3.0
        w, l = REFERENCE_EMITTER
        self.resistor(x, row - 1.0, REFERENCE_EMITTER, "ref_emitter", "GND", k7, -1)
        x += l + 3.0
        for size, left_net, right_net in ((ZERO, "ref", "comp"), (HELPER_DRAIN, "helper_drain", "VCC"),
                                          (BLEED, "VB", "GND"), (BASE_SINK, "OBB", "GND")):
            w, l = size
            self.resistor(x, row + 1.0, size, left_net, right_net, k6, 1)
            x += l + 3.0
        return k7

    def bias_mirror(self):
        k7b = self.channel("k7b", ["stack_mid", "VQ", "quiet_gate", "ref", "IBIAS", "VCC"])
        row = self.y - 6.2
        self.y = row - 0.6 - GAP
        k8 = self.channel("k8", ["IBIAS", "quiet_gate", "GND"])

        # TURN-ROUND PMOS IN ONE NWELL
        # A well tie on each side of every device keeps its P+ within 20 um of one (LU.a).
        x = 12.0
        well_left = x - 1.0
        for drain in ("IBIAS", "ref", "quiet_gate"):
            self.tap("ntap1", x, row - 0.5, "VCC", k7b, 1)
            device = self.mos(x + 2.5, row, TURNAROUND, ("VCC", drain), k7b, k8, "IBIAS", (0.25, 0.75))
            x = device.outline[2] + 1.5
        self.tap("ntap1", x, row - 0.5, "VCC", k7b, 1)
        x += 2.0
        self.drawing.box("NWell", well_left, row - 1.0, x, row + 3.0)

        # QUIET-RAIL FOLLOWER
        x += 4.0
        self.tap("ptap1", x, row, "GND", k8, -1)
        x += 3.0
        device = self.mos(x, row, FOLLOWER, ("VCC", "VQ"), k7b, k8, "quiet_gate", (0.2, 0.5, 0.8))
        x = device.outline[2] + 2.0
        device = self.mos(x, row, FOLLOWER_COPY, ("quiet_gate", "stack_mid"), k7b, k8, "quiet_gate", (0.5,))
        x = device.outline[2] + 2.0
        self.tap("ptap1", x, row, "GND", k8, -1)
        return k8

    def bias_loop(self):
        k8b = self.channel("k8b", ["helper_drain", "quiet_gate", "comp", "GND", "VB"])
        top = self.y - 3.0
        x = 12.0
        for w, net in ((HELPER_CAP, "helper_drain"), (LINE_CAP, "VB"), (GATE_CAP, "quiet_gate"),
                       (COMPENSATION, "comp")):
            self.cap(x, top - 0.6 - w, w, net, "GND", k8b, k8b, 1, 1)
            x += w + 4.0
        helper_height = 40.0
        row = top - 0.4 - helper_height
        self.y = min(top - max(HELPER_CAP, LINE_CAP, GATE_CAP, COMPENSATION) - 1.2, row - 0.6) - GAP
        k9 = self.channel("k9", ["ref", "GND"])
        self.mos(x, row, HELPER, ("VB", "helper_drain"), k8b, k9, "ref", (0.5,))
        # Two ties along the 40 um fingers keep every part of them within 20 um of one (LU.b).
        self.tap("ptap1", x + 4.0, row + 8.0, "GND", k9, -1)
        self.tap("ptap1", x + 6.0, row + 28.0, "GND", k9, -1)

    # WHOLE CORE

    def draw(self):
        k0 = self.resonator()
        k1 = self.switching_pair(k0)
        k2 = self.tail(k1)
        k3 = self.tail_passives(k2)
        k4 = self.injection_pair(k3)
        self.injection_passives(k4)
        self.bias_references()
        self.bias_mirror()
        self.bias_loop()

        # SPINES
        # The base line TB is the last track of every channel, next to GND, and the first spine, so
        # the supply-borne nets (helper_drain, VQ, ref) do not run beside it.
        spines = ["VB", "GND", "VQ", "ref", "VCC", "IBIAS", "quiet_gate", "helper_drain", "comp", "stack_mid"]
        x = self.right + 4.0
        for net in spines:
            tracks = [t for c in self.router.channels for t in c.tracks.values() if t.net == net]
            self.router.link(net, x, tracks)
            x += SPINE_PITCH
        self.router.finish()

        # PORTS
        ports = {"VCC": "k7b", "GND": "k0", "INP": "k4", "INN": "k4", "IBIAS": "k8", "CP": "k0", "CN": "k0",
                 "SP": "k0", "SN": "k0", "TB": "k2", "OBB": "k6"}
        channels = {c.name: c for c in self.router.channels}
        for port, name in ports.items():
            track = channels[name].tracks["VB" if port == "TB" else port]
            self.drawing.label("Metal3", port, max(track.low, track.high - 2.0), track.bottom, track.high, track.top)

    def write(self, path):
        faults = self.router.check()
        for layer, nets, place in faults:
            print(f"wiring fault on {layer}: {nets[0]} and {nets[1]} near {place}")
        self.drawing.write(path)
        return faults


core = Core()
core.draw()
if core.write(globals().get("output", "build/gds/orpid_core.gds")):
    sys.exit(1)
