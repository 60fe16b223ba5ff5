import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from layout.cluster import QUAD, Cluster  # noqa: E402
from layout.kit import Cap, Drawing, Mos, Npn, Resistor, Router  # noqa: E402

# DEVICE SIZES (um), as in spice/orpid_*.sp
INPUT_CAP = 15.0  # XCIP, XCIN
TERMINATION = (10.0, 3.3)  # XRTP, XRTN: w, l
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
HELPER = ("sg13_lv_pmos", "80u", "0.4u", 20)  # XMH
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
RF_NETS = {"SP", "SN", "INP", "INN"}  # RF nets in channels; the others stay in the cluster
LOOP_NETS = {"VB", "ref", "comp", "mirror_gate", "cascode_gate"}  # narrow in the bias, for the helper loop's margin

# RF SIDES, as distances out from the cluster's edge
PRIMARY_EDGE = 1.8  # room for the top plate's landing towards the pair
FEED_TERMINAL = 0.5  # the feed's pSD must stay 0.31 um clear of the npn cells'
LOAD_TERMINAL = 0.8
BYPASS_EDGE = 20.8
EMITTER_RESISTOR = 48.5
DUMMY_CAP_EDGE = 55.0
RESISTOR_GAP = 1.0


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
        names = {channel.name for channel in self.router.channels}
        number = len(self.router.channels) + 1
        while f"k{number}" in names:
            number += 1
        return self.channel(f"k{number}", nets)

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

    def outward(self, side, distance):
        """x at `distance` out from the cluster's left (side -1) or right (side 1) edge."""
        edge = self.cluster.left if side < 0 else self.cluster.right
        return edge + side * distance

    def turned(self, side, inner, size, y, inner_net, outer_net):
        """A turned rppd beside the cluster, its inner terminal's outer edge at `inner` from the edge."""
        w, l = size
        x = self.outward(side, inner + 0.43 + l) if side < 0 else self.outward(side, inner + 0.43)
        device = Resistor(self.drawing, x, y, w, l)
        self.grow(device.outline)
        left, right = Resistor.run(device.left, -1), Resistor.run(device.right, 1)
        runs = (right, left) if side < 0 else (left, right)
        terminals = (device.right, device.left) if side < 0 else (device.left, device.right)
        return {net: (run, terminal) for net, run, terminal in zip((inner_net, outer_net), runs, terminals)}

    def terminal_to_track(self, net, terminal, track):
        (x1, x2), _ = terminal
        self.router.vias("Metal1", "Metal3", x1, track.y - 0.25, x2, track.y + 0.25, net)
        track.extend(x1, x2)

    def terminal_to_channel(self, net, terminal, channel, side):
        (x1, x2), box = terminal
        start = box[3] if side > 0 else box[1]
        self.router.drop(net, "Metal1", x1, x2, start, channel[net])

    def grounded_tab(self, device, centre, side, channel):
        x1, x2, start = device.tab("bottom", centre, side)
        self.router.drop("GND", "Metal4", x1, x2, start, channel["GND"])

    # DIVIDER

    def resonator(self):
        bottom = self.y - max(SECONDARY_CAP, SECONDARY_LOAD[0]) - 1.2
        secondary_x = CENTRE - 4.0 - SECONDARY_CAP
        self.y = bottom - 3.0 - GAP
        above = self.channel("k0", ["SP", "SN", "GND", "VB"])
        plate = bottom + 0.6
        self.cap(secondary_x, plate, SECONDARY_CAP, "SP", "GND", above, above, -1, -1)
        self.cap(2 * CENTRE - secondary_x - SECONDARY_CAP, plate, SECONDARY_CAP, "SN", "GND", above, above, -1, -1,
                 mirror=True)
        w, l = SECONDARY_LOAD
        self.resistor(CENTRE - l / 2, plate, SECONDARY_LOAD, "SP", "SN", above, -1)
        return above

    def rf_cluster(self, above):
        # The bypass capacitors' ground tabs rise 3.2 um above the pair's top row.
        self.cluster = cluster = Cluster(self.drawing, self.router, CENTRE, above.bottom - GAP - 5.5)
        cluster.pair()
        cluster.tail()
        cluster.injection()
        for side in (-1, 1):
            cluster.coupling(Cap, side, COUPLING_CAP)
        self.grow((cluster.left, cluster.bottom, cluster.right, cluster.top))

        # The input capacitors reach 13 um below the injection pair's top row, their tabs 3 um more.
        self.y = cluster.y - 2 * QUAD - 16.5 + GAP
        below = self.channel("k1", ["INP", "INN", "VQ", "GND", "VB"])
        for side in (-1, 1):
            self.rf_side(side, above, below)
        self.dummy_load(below, above)
        cluster.finish()
        return below

    def rf_side(self, side, above, below):
        """Passives on one side of the cluster, mirrored about the axis."""
        cluster = self.cluster
        pair_y, tail_y, injection_y = cluster.y, cluster.y - QUAD, cluster.y - 2 * QUAD
        primary, base, collector = ("CP", "INJ", "xcp") if side < 0 else ("CN", "DUM", "xcn")
        input_base, emitter = ("BP", 0) if side < 0 else ("BN", 1)

        # PRIMARY CAPACITOR BESIDE THE PAIR
        plate = PRIMARY_CAP + 1.2
        x = self.outward(side, PRIMARY_EDGE + plate - 0.6) if side < 0 else self.outward(side, PRIMARY_EDGE + 0.6)
        device = Cap(self.drawing, x, pair_y - 3.55 - PRIMARY_CAP / 2, PRIMARY_CAP)
        bar = cluster.bars[primary]
        landing = cluster.side_landing(device, -side, bar.y, primary)
        cluster.land(primary, bar, landing, "Metal4")
        self.grounded_tab(device, self.outward(side, PRIMARY_EDGE + plate - 2.0), 1, above)
        self.grow(device.outline)

        # BASE FEED UNDER THE COUPLING CAPACITOR
        # Its terminal meets the plate tab's via stack on the base track, so the feed adds no wire to INJ or DUM.
        w, l = TAIL_FEED
        track = cluster.tail_tracks[base]
        terminals = self.turned(side, FEED_TERMINAL, TAIL_FEED, track.y - w / 2, base, "VB")
        self.terminal_to_track(base, terminals[base], track)
        self.terminal_to_channel("VB", terminals["VB"], above, 1)

        # LOAD, TERMINATION AND EMITTER RESISTOR BESIDE THE INJECTION PAIR
        distance = LOAD_TERMINAL
        tracks = cluster.injection_tracks
        for size, inner_net, track, outer_net in ((INJECTION_LOAD, collector, tracks[collector], "VQ"),
                                                   (TERMINATION, input_base, tracks[input_base], "VB"),
                                                   (INJECTION_DEGENERATION, None, cluster.injection_rows[0][emitter],
                                                    "GND")):
            inner_net = inner_net or track.net
            w, l = size
            terminals = self.turned(side, distance, size, injection_y - 5.2, inner_net, outer_net)
            self.terminal_to_track(inner_net, terminals[inner_net], track)
            self.terminal_to_channel(outer_net, terminals[outer_net], below, -1)
            distance += 0.3 + 0.56 + l + RESISTOR_GAP + 0.2

        # TAIL BYPASS AND DEGENERATION
        emitter_track = cluster.exits[emitter]
        plate = TAIL_BYPASS + 1.2
        x = self.outward(side, BYPASS_EDGE + plate - 0.6) if side < 0 else self.outward(side, BYPASS_EDGE + 0.6)
        device = Cap(self.drawing, x, tail_y - 9.2, TAIL_BYPASS)
        landing = cluster.side_landing(device, -side, emitter_track.y, emitter_track.net)
        cluster.land(emitter_track.net, emitter_track, landing, "Metal4")
        self.grounded_tab(device, self.outward(side, BYPASS_EDGE + plate - 3.0), 1, above)
        self.grow(device.outline)
        w, l = TAIL_DEGENERATION
        terminals = self.turned(side, EMITTER_RESISTOR, TAIL_DEGENERATION, emitter_track.y - w / 2,
                                emitter_track.net, "GND")
        self.terminal_to_track(emitter_track.net, terminals[emitter_track.net], emitter_track)
        self.terminal_to_channel("GND", terminals["GND"], above, 1)

        # INPUT CAPACITOR
        plate = INPUT_CAP + 1.2
        x = self.outward(side, BYPASS_EDGE + plate - 0.6) if side < 0 else self.outward(side, BYPASS_EDGE + 0.6)
        device = Cap(self.drawing, x, injection_y + 2.6 - INPUT_CAP, INPUT_CAP)
        cluster.plate_tab(device, -side, tracks[input_base])
        port = "INP" if side < 0 else "INN"
        x1, x2, start = device.tab("top", self.outward(side, BYPASS_EDGE + plate / 2), -1)
        self.router.drop(port, "Metal4", x1, x2, start, below[port])
        self.grow(device.outline)

    def dummy_load(self, below, above):
        """The dummy collector's capacitor and load, outside the dummy's bypass capacitor."""
        cluster = self.cluster
        tail_y, injection_y = cluster.y - QUAD, cluster.y - 2 * QUAD
        track = cluster.tail_tracks["DC"]
        plate = DUMMY_CAP + 1.2
        device = Cap(self.drawing, self.outward(1, DUMMY_CAP_EDGE + 0.6), tail_y - 9.2, DUMMY_CAP)
        landing = cluster.side_landing(device, -1, track.y, "DC")
        cluster.land("DC", track, landing, "Metal4")
        self.grounded_tab(device, self.outward(1, DUMMY_CAP_EDGE + plate - 3.0), 1, above)
        self.grow(device.outline)

        w, l = DUMMY_LOAD
        load_y = injection_y - 4.0
        terminals = self.turned(1, landing - cluster.right - 0.15, DUMMY_LOAD, load_y, "DC", "VQ")
        (x1, x2), _ = terminals["DC"]
        self.router.vias("Metal1", "Metal4", x1, load_y + w / 2 - 0.25, x2, load_y + w / 2 + 0.25, "DC")
        cluster.vertical("DC", "Metal4", landing, load_y + w / 2, track.y)
        self.terminal_to_channel("VQ", terminals["VQ"], below, -1)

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
        above = self.resonator()
        self.rf_cluster(above)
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
        ports = {"VCC": mirror.name, "GND": "k1", "INP": "k1", "INN": "k1", "IBIAS": followers.name, "SP": "k0",
                 "SN": "k0", "TB": "k1", "OBB": "k6"}
        for port, name in ports.items():
            track = channels[name].tracks["VB" if port == "TB" else port]
            self.drawing.label("Metal3", port, max(track.low, track.high - 2.0), track.bottom, track.high, track.top)
        for port, bar in self.cluster.bars.items():
            x = bar.low if port == "CP" else bar.high - 1.0
            self.drawing.label("Metal3", port, x, bar.bottom, x + 1.0, bar.top)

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
