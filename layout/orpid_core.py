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
DUMMY_LOAD = (6.0, 0.88)  # XRDC
DUMMY_CAP = 25.0  # XCDC
PRIMARY_CAP = 7.57  # XCPP, XCPN
SECONDARY_CAP = 11.4  # XCSP, XCSN
SECONDARY_LOAD = (4.0, 0.81)  # XRS
PIN_HOLD = ("sg13_lv_nmos", "10u", "1u", 1)  # XMNC
FEED_FORWARD = 9.0  # XCFF
START_RESISTOR = (0.5, 95.0)  # XRSU
START_SENSE = ("sg13_lv_nmos", "2u", "0.5u", 1)  # XMSD
START_PULL = ("sg13_lv_nmos", "4u", "0.5u", 1)  # XMSU
INPUT_MIRROR = ("sg13_lv_pmos", "48u", "0.5u", 24)  # XMPIN
INPUT_CASCODE = ("sg13_lv_pmos", "12u", "0.5u", 6)  # XMPINC
CASCODE_GATE = (1.0, 10.0)  # XRCG
REFERENCE_MIRROR = ("sg13_lv_pmos", "60u", "0.5u", 30)  # XMPREF, one of four parts
REFERENCE_CASCODE = ("sg13_lv_pmos", "60u", "0.5u", 30)  # XMPRC
PULLUP_MIRROR = ("sg13_lv_pmos", "48u", "0.5u", 24)  # XMPU, one of four parts
PULLUP_CASCODE = ("sg13_lv_pmos", "48u", "0.5u", 24)  # XMPUC
QUIET_MIRROR = ("sg13_lv_pmos", "48u", "0.5u", 24)  # XMPQ
REFERENCE_EMITTER = (2.0, 0.9)  # XRREF
HELPER = ("sg13_lv_pmos", "40u", "0.4u", 20)  # XMH
CLAMP = ("sg13_lv_nmos", "100u", "0.4u", 10)  # XMCL
ZERO = (1.0, 19.0)  # XRZ
COMPENSATION = 12.5  # XCC
LINE_CAP = 18.0  # XCVB
FOLLOWER = ("sg13_lv_nmos", "264u", "0.4u", 44)  # XMQ
FOLLOWER_COPY = ("sg13_lv_nmos", "6u", "0.4u", 1)  # XMQD
STACK = (2.0, 0.5)  # XRQ
GATE_CAP = 15.0  # XCQG
FILTER_RESISTOR = (1.0, 4.0)  # XRQF
FILTER_CAP = 35.0  # XCQF1 to XCQF3
RELEASE_RESISTOR = (0.5, 95.0)  # XRRU
RELEASE_SWITCH = ("sg13_lv_nmos", "2u", "0.5u", 1)  # XMRI
RAIL_CHARGE = ("sg13_lv_pmos", "16u", "0.5u", 4)  # XMQC
BASE_SINK = (1.0, 53.5)  # XROB

# FLOORPLAN (um)
PITCH = 6.7  # npn cells abut, so their pSD rings merge
CENTRE = 80.0  # x of the matched arrays' axis
TOP = 400.0
GAP = 1.5  # device row to channel
SPINE_PITCH = 2.5
RF_TRACK_WIDTH = 0.5  # the 40 and 80 GHz nets, narrow to keep their capacitance down
RF_CLEARANCE = 1.0  # added space beside an RF track
RF_NETS = {"CP", "CN", "SP", "SN", "INJ", "DUM", "xcp", "xcn", "BP", "BN", "INP", "INN"}
LOOP_NETS = {"VB", "ref", "comp", "mirror_gate", "cascode_gate"}  # narrow in the bias, for the helper loop's margin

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
        self.bias = False

    def channel(self, name, nets):
        narrow = RF_NETS | LOOP_NETS if self.bias else RF_NETS
        widths = {net.split("#")[0]: RF_TRACK_WIDTH for net in nets if net.split("#")[0] in narrow}
        clearances = {net.split("#")[0]: RF_CLEARANCE for net in nets if net.split("#")[0] in RF_NETS}
        channel = self.router.channel(name, self.y - GAP, nets, widths, clearances)
        self.y = channel.bottom - GAP
        return channel

    def next_channel(self, nets):
        return self.channel(f"k{len(self.router.channels) + 1}", nets)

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

        # The base feeds sit in the tail row beside the array, so INJ and DUM end a few micrometres
        # past the outer bases.
        w, l = TAIL_FEED
        self.resistor(ARRAY_LEFT - 3.0 - l, row - w / 2, TAIL_FEED, "VB", "INJ", k2, -1)
        self.resistor(ARRAY_RIGHT + 3.0, row - w / 2, TAIL_FEED, "DUM", "VB", k2, -1)
        return k2

    def tail_passives(self, k2):
        top = self.y - 3.0
        bottom = top - max(TAIL_BYPASS, DUMMY_CAP, COUPLING_CAP, TAIL_DEGENERATION[0]) - 1.2
        self.y = bottom - 3.0 - GAP
        k3 = self.channel("k3", ["xcp", "xcn", "VQ"])

        # TAIL SIDE, LEFT
        # The coupling capacitor sits next to the dummy capacitor, where INJ and the injection
        # collector reach it in a few micrometres. The bypass and degeneration go outside.
        self.cap(CENTRE - DUMMY_CAP / 2, top - 0.6 - DUMMY_CAP, DUMMY_CAP, "DC", "GND", k2, k2, 1, 1)
        ccp_x = CENTRE - DUMMY_CAP / 2 - 3.0 - COUPLING_CAP
        self.cap(ccp_x, top - 0.6 - COUPLING_CAP, COUPLING_CAP, "xcp", "INJ", k3, k2, -1, 1, mirror=True)
        cet_x = ccp_x - 3.0 - TAIL_BYPASS
        self.cap(cet_x, top - 0.6 - TAIL_BYPASS, TAIL_BYPASS, "ET", "GND", k2, k2, 1, 1)
        w, l = TAIL_DEGENERATION
        ret_x = cet_x - 3.0 - l
        self.resistor(ret_x, top - 0.2 - w, TAIL_DEGENERATION, "ET", "GND", k2, 1)

        # DUMMY SIDE, RIGHT
        self.cap(2 * CENTRE - ccp_x - COUPLING_CAP, top - 0.6 - COUPLING_CAP, COUPLING_CAP, "xcn", "DUM", k3, k2, -1,
                 1)
        self.cap(2 * CENTRE - cet_x - TAIL_BYPASS, top - 0.6 - TAIL_BYPASS, TAIL_BYPASS, "ED", "GND", k2, k2, 1, 1,
                 mirror=True)
        w, l = TAIL_DEGENERATION
        self.resistor(2 * CENTRE - ret_x - l, top - 0.2 - w, TAIL_DEGENERATION, "GND", "ED", k2, 1)
        w, l = DUMMY_LOAD
        self.resistor(2 * CENTRE - ret_x + 3.0, top - 0.2 - w, DUMMY_LOAD, "DC", "VQ", k2, 1)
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

        # TERMINATIONS OUTSIDE THE LOADS
        termination_x = ARRAY_LEFT - 6.0 - l - TERMINATION[1]
        self.resistor(termination_x, load_y, TERMINATION, "VB", "BP", k4, -1)
        self.resistor(2 * CENTRE - termination_x - TERMINATION[1], load_y, TERMINATION, "BN", "VB", k4, -1)
        return k4

    def injection_passives(self, k4):
        top = self.y - 3.0
        self.y = top - max(INPUT_CAP + 1.2, INJECTION_DEGENERATION[0] + 0.4) - GAP
        input_x = CENTRE - 2.0 - INPUT_CAP
        self.cap(input_x, top - 0.6 - INPUT_CAP, INPUT_CAP, "INP", "BP", k4, k4, 1, 1)
        self.cap(2 * CENTRE - input_x - INPUT_CAP, top - 0.6 - INPUT_CAP, INPUT_CAP, "INN", "BN", k4, k4, 1, 1,
                 mirror=True)
        w, l = INJECTION_DEGENERATION
        rep_x = min(input_x, ARRAY_LEFT) - 3.0 - l
        self.resistor(rep_x, top - 0.2 - w, INJECTION_DEGENERATION, "GND", "EP", k4, 1)
        self.resistor(2 * CENTRE - rep_x - l, top - 0.2 - w, INJECTION_DEGENERATION, "EN", "GND", k4, 1)

    # BIAS

    def mos_row(self, x, row, parts, above, below):
        """Ties (kind, net) and devices (size, strip nets, gate net, gate runs) from left to right."""
        for part in parts:
            if part[0] in ("ntap1", "ptap1"):
                kind, net = part
                if kind == "ntap1":
                    self.tap(kind, x, row - 0.5, net, above, 1)
                else:
                    self.tap(kind, x, row, net, below, -1)
                x += 3.0
            else:
                device, nets, gate_net, gate_runs = part
                x = self.mos(x, row, device, nets, above, below, gate_net, gate_runs).outline[2] + 2.0
        return x

    def pmos_row(self, parts, above_nets, below_nets):
        above = self.next_channel(above_nets)
        row = self.y - 3.5
        self.y = row - 1.0 - GAP
        below = self.next_channel(below_nets)
        self.pmos_parts(12.0, row, parts, above, below, "VCC")
        return above

    def pmos_parts(self, x, row, parts, above, below, well_net):
        """PMOS in one NWell from x, with a well tie on each side of every device (LU.a)."""
        well_left = x - 1.0
        sequence = [("ntap1", well_net)]
        for part in parts:
            sequence += [part, ("ntap1", well_net)]
        x = self.mos_row(x, row, sequence, above, below)
        self.drawing.box("NWell", well_left, row - 1.0, x - 1.0, row + 3.0)
        return x

    def bias_references(self):
        k6 = self.channel("k6", ["comp", "OBB", "ref", "stack_mid", "mirror_gate", "cascode_gate", "GND"])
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
        for size, left_net, right_net in ((ZERO, "ref", "comp"), (CASCODE_GATE, "mirror_gate", "cascode_gate"),
                                          (BASE_SINK, "OBB", "GND")):
            w, l = size
            self.resistor(x, row + 1.0, size, left_net, right_net, k6, 1)
            x += l + 3.0

    def bias_cascodes(self):
        # XMPRC sits at the right end of the VCC well, beside XMH in its own NWell on VB, so that
        # the helper node ref runs only from there to its spine.
        gate = (0.25, 0.75)
        above = self.next_channel(["VCC", "follower_gate", "quiet_gate", "input_mid", "mirror_gate", "pullup_mid",
                                   "ref_mid", "ref", "GND", "VB"])
        row = self.y - 3.5
        self.y = row - 1.0 - GAP
        below = self.next_channel(["ref", "mirror_gate", "cascode_gate", "run"])
        parts = [(RAIL_CHARGE, ("follower_gate", "VCC"), "run", (0.5,)),
                 (QUIET_MIRROR, ("VCC", "quiet_gate"), "mirror_gate", gate),
                 (INPUT_CASCODE, ("input_mid", "mirror_gate"), "cascode_gate", (0.5,)),
                 (PULLUP_CASCODE, ("pullup_mid", "VB"), "cascode_gate", gate),
                 (REFERENCE_CASCODE, ("ref_mid", "ref"), "cascode_gate", gate)]
        x = self.pmos_parts(12.0, row, parts, above, below, "VCC")
        self.pmos_parts(x + 4.0, row, [(HELPER, ("VB", "GND"), "ref", gate)], above, below, "VB")

    def bias_mirror(self):
        # XMPREF and XMPU are drawn as four parallel parts each, so that no P+ lies more than
        # 20 um from a well tie. LVS and merge_fingers.py join the parts again.
        gate = (0.25, 0.75)
        reference = (REFERENCE_MIRROR, ("VCC", "ref_mid"), "mirror_gate", gate)
        above = self.pmos_row([reference] * 4, ["VCC", "ref_mid"], ["mirror_gate"])

        pullup = (PULLUP_MIRROR, ("VCC", "pullup_mid"), "mirror_gate", gate)
        parts = [pullup] * 4 + [(INPUT_MIRROR, ("VCC", "input_mid"), "mirror_gate", gate)]
        self.pmos_row(parts, ["VCC", "pullup_mid", "input_mid"], ["mirror_gate"])
        return above

    def bias_followers(self):
        above = self.next_channel(["VCC", "VQ", "quiet_gate", "stack_mid", "cascode_gate", "IBIAS", "start", "run",
                                   "ref", "GND", "VB"])
        row = self.y - 10.2
        self.y = row - 0.6 - GAP
        below = self.next_channel(["ref", "follower_gate", "quiet_gate", "start", "GND", "VB"])
        parts = [("ptap1", "GND"),
                 (FOLLOWER, ("VCC", "VQ"), "follower_gate", (0.2, 0.5, 0.8)),
                 ("ptap1", "GND"),
                 (FOLLOWER_COPY, ("quiet_gate", "stack_mid"), "quiet_gate", (0.5,)),
                 (PIN_HOLD, ("cascode_gate", "IBIAS"), "VB", (0.5,)),
                 (START_SENSE, ("start", "GND"), "VB", (0.5,)),
                 (START_PULL, ("cascode_gate", "GND"), "start", (0.5,)),
                 (RELEASE_SWITCH, ("run", "GND"), "start", (0.5,)),
                 (CLAMP, ("VB", "ref"), "ref", (0.25, 0.75)),
                 ("ptap1", "GND")]
        self.mos_row(12.0, row, parts, above, below)
        return above

    def bias_loop(self):
        channel = self.next_channel(["VCC", "start", "quiet_gate", "comp", "GND", "VB"])
        top = self.y - 3.0
        x = 12.0
        for w, net in ((GATE_CAP, "quiet_gate"), (LINE_CAP, "VB"), (COMPENSATION, "comp")):
            self.cap(x, top - 0.6 - w, w, net, "GND", channel, channel, 1, 1)
            x += w + 4.0
        w, l = START_RESISTOR
        self.resistor(x, top - 0.2 - w, START_RESISTOR, "VCC", "start", channel, 1)
        self.y = top - max(LINE_CAP, GATE_CAP, COMPENSATION) - 1.2 - GAP

    def bias_filter(self):
        channel = self.next_channel(["VCC", "IBIAS", "quiet_gate", "follower_gate", "GND"])
        top = self.y - 3.0
        x = 12.0
        for _ in range(3):
            self.cap(x, top - 0.6 - FILTER_CAP, FILTER_CAP, "follower_gate", "GND", channel, channel, 1, 1)
            x += FILTER_CAP + 4.0
        self.cap(x, top - 0.6 - FEED_FORWARD, FEED_FORWARD, "IBIAS", "VCC", channel, channel, 1, 1)
        x += FEED_FORWARD + 4.0
        w, l = FILTER_RESISTOR
        self.resistor(x, top - 0.2 - w, FILTER_RESISTOR, "quiet_gate", "follower_gate", channel, 1)
        self.y = top - FILTER_CAP - 1.2 - GAP

        # The release resistor is as long as the start resistor, so it gets a row of its own.
        channel = self.next_channel(["VCC", "run"])
        top = self.y - 3.0
        w, l = RELEASE_RESISTOR
        self.resistor(12.0, top - 0.2 - w, RELEASE_RESISTOR, "VCC", "run", channel, 1)
        self.y = top - w - 1.2 - GAP

    # WHOLE CORE

    def draw(self):
        k0 = self.resonator()
        k1 = self.switching_pair(k0)
        k2 = self.tail(k1)
        k3 = self.tail_passives(k2)
        k4 = self.injection_pair(k3)
        self.injection_passives(k4)
        self.bias = True
        self.bias_references()
        self.bias_cascodes()
        followers = self.bias_followers()
        mirror = self.bias_mirror()
        self.bias_loop()
        self.bias_filter()

        # GROUND BESIDE TB
        # The base line TB is the last track of every channel, under a ground track that runs its
        # whole length, and the first spine. No helper or supply net runs beside it.
        for channel in self.router.channels:
            if "VB" in channel.tracks and "GND" in channel.tracks and channel["VB"].low is not None:
                channel["GND"].extend(channel["VB"].low, channel["VB"].high)

        # SPINES
        spines = ["VB", "GND", "ref", "comp", "VQ", "VCC", "quiet_gate", "stack_mid", "mirror_gate", "cascode_gate",
                  "ref_mid", "pullup_mid", "input_mid", "start", "follower_gate", "run", "IBIAS"]
        x = self.right + 4.0
        for net in spines:
            tracks = [t for c in self.router.channels for t in c.tracks.values() if t.net == net]
            self.router.link(net, x, tracks)
            x += SPINE_PITCH
        self.router.finish()

        # PORTS
        channels = {c.name: c for c in self.router.channels}
        ports = {"VCC": mirror.name, "GND": "k0", "INP": "k4", "INN": "k4", "IBIAS": followers.name, "CP": "k0",
                 "CN": "k0", "SP": "k0", "SN": "k0", "TB": "k2", "OBB": "k6"}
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
