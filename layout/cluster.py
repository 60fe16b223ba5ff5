import pya

from layout.kit import Npn, Track, snap

PITCH = 6.7  # npn cells abut in x and in y, so their pSD rings merge
ROW = 7.11
QUAD = 2 * ROW
HALF_WIDTH = 2 * PITCH
WIDTH = 0.4  # every RF wire
PAD = 0.4  # via pads, the least square above the 0.144 um² minimum area of Metal2 to Metal4 with margin
STRAP = 0.3  # emitter straps of the pair, narrow to stay clear of the cells' collectors and bases

# Terminals of the kit's Nx = 1 cell about its origin (um)
COLLECTOR = (-0.925, 1.01, 0.925, 1.25)  # Metal1
BASE = (-0.975, -1.26, 0.975, -1.02)  # Metal1
EMITTER = (-0.925, -0.785, 0.925, 0.77)  # Metal2
EMITTER_CONTACT = (-0.35, -0.785, 0.35, 0.77)  # Metal1

# Lanes across a cell, as offsets from its centre away from the axis
OUTER = 1.55  # Metal4 verticals that cross both rows
LINK = 0.65  # Metal1 runs from a terminal to a track
INWARD = -0.65  # runs on Metal2 and Metal4 towards the axis

# Tracks of a quad, as heights above its top row's origin
PAIR_BARS = {"CP": -2.0, "CN": -5.1}
TAIL_TRACKS = {"DC": 2.5, "INJ": -2.4, "DUM": -4.4}
INJECTION_TRACKS = {"xcn": 4.4, "xcp": 2.0, "BP": -1.95, "BN": -4.85}
EMITTER_TRACKS = (0.4, -0.4)

# Coupling capacitors
COUPLING_GAP = 1.0  # quad edge to the Metal5 plate
PLATE_MARGIN = 0.6  # Metal5 beyond the MIM in the kit's cmim
COUPLING_DROP = 2.5  # plate top below the tail's top row, so its emitter and dummy collector exits pass above
TOP_METAL = 1.64  # least TopMetal1 width
TOP_VIA = 0.42
TOP_ENCLOSURE = 0.42  # TopMetal1 around TopVia1
LANDING = 0.62  # Metal5 pad of one TopVia1
EXIT = 3.3  # emitter exits above the tail's top row


class Cluster:
    """The pair, tail and injection quads on one axis, top row of the pair at y.

    Each quad is two rows of four cells in a checkerboard, so both devices share one centroid and
    a mirror about the axis swaps them. Tracks are Metal3, verticals across rows Metal4.
    """

    def __init__(self, drawing, router, x, y):
        self.drawing, self.router = drawing, router
        self.x, self.y = x, y
        self.columns = [snap(x + (i - 1.5) * PITCH) for i in range(4)]
        self.tracks = []
        self.left, self.right = snap(x - HALF_WIDTH), snap(x + HALF_WIDTH)
        self.top, self.bottom = snap(y + 3.78), snap(y - 3 * QUAD + 3.78)

    # HELPERS

    def lane(self, column, offset):
        side = -1 if column < 2 else 1
        return snap(self.columns[column] + side * offset)

    def track(self, net, y):
        track = Track(net, y, WIDTH)
        self.tracks.append(track)
        return track

    def vertical(self, net, layer, x, y1, y2, width=WIDTH):
        self.router.wire(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2), net)

    def horizontal(self, net, layer, x1, x2, y1, y2):
        self.router.wire(layer, min(x1, x2), y1, max(x1, x2), y2, net)

    def stack(self, net, lower, upper, x, y, size=PAD):
        self.router.vias(lower, upper, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def npn(self, x, y, nets):
        collector, base, emitter = nets
        cell = Npn(self.drawing, x, y)
        for layer, box, net in (("Metal1", COLLECTOR, collector), ("Metal1", BASE, base),
                                ("Metal2", EMITTER, emitter), ("Metal1", EMITTER_CONTACT, emitter)):
            x1, y1, x2, y2 = box
            self.router.shapes.append((layer, _dbox(x + x1, y + y1, x + x2, y + y2), net))
        return cell

    def land(self, net, track, x, layer="Metal1"):
        """Via stack from `layer` up to a Metal3 track at x."""
        if layer == "Metal4":
            self.stack(net, "Metal3", "Metal4", x, track.y)
        else:
            self.stack(net, layer, "Metal3", x, track.y)
        track.extend(x - WIDTH / 2, x + WIDTH / 2)

    def base_run(self, net, column, x, row, track):
        """A base in the lower row reaches a track above it by a Metal4 vertical in the outer lane."""
        outer = self.lane(column, OUTER)
        y = row - 1.14
        self.horizontal(net, "Metal1", x, outer, row + BASE[1], row + BASE[3])
        self.stack(net, "Metal1", "Metal4", outer, y)
        self.vertical(net, "Metal4", outer, y, track.y)
        self.land(net, track, outer, "Metal4")

    def emitters(self, nets, row, tracks):
        for column, x in enumerate(self.columns):
            net = nets[column]
            track = tracks[0] if net == tracks[0].net else tracks[1]
            self.stack(net, "Metal2", "Metal3", x, track.y)
            track.extend(x - WIDTH / 2, x + WIDTH / 2)

    def join_emitters(self, rows, exits):
        """Emitter tracks of both rows meet at the quad's edge, left for the first device, right for the other."""
        for index, x in ((0, self.left + 0.75), (1, self.right - 0.75)):
            tracks = [rows[0][index], rows[1][index]] + exits[index:index + 1]
            self.router.link(rows[0][index].net, x, tracks, width=WIDTH)

    def checkerboard(self, y, nets):
        """Place a quad's cells, A and B alternating along each row and between the rows, and give
        each column as (column, x, upper device, lower device) for its wiring."""
        for column, x in enumerate(self.columns):
            top, bottom = ("A", "B") if column % 2 == 0 else ("B", "A")
            self.npn(x, y, nets[top])
            self.npn(x, y - ROW, nets[bottom])
            yield column, x, top, bottom

    def emitter_rows(self, y, first, second):
        """The two emitter tracks over each row of a quad."""
        return [(self.track(first, row + EMITTER_TRACKS[0]), self.track(second, row + EMITTER_TRACKS[1]))
                for row in (y, y - ROW)]

    # SWITCHING PAIR

    def pair(self):
        y = self.y
        nets = {"A": ("CP", "CN", "E"), "B": ("CN", "CP", "E")}
        self.bars = {net: self.track(net, y + height) for net, height in PAIR_BARS.items()}
        for column, x, top, bottom in self.checkerboard(y, nets):

            # The upper base and the lower collector are one net, joined straight down the cell.
            outer_net, inner_net = nets[top][0], nets[top][1]
            link = self.lane(column, LINK)
            self.vertical(inner_net, "Metal1", link, y + BASE[3], y - ROW + COLLECTOR[1])
            self.land(inner_net, self.bars[inner_net], link)

            # OUTER VERTICAL, UPPER COLLECTOR TO LOWER BASE
            outer = self.lane(column, OUTER)
            self.horizontal(outer_net, "Metal1", x, outer, y + COLLECTOR[1], y + COLLECTOR[3])
            self.stack(outer_net, "Metal1", "Metal4", outer, y + 1.13)
            self.horizontal(outer_net, "Metal1", x, outer, y - ROW + BASE[1], y - ROW + BASE[3])
            self.stack(outer_net, "Metal1", "Metal4", outer, y - ROW - 1.14)
            self.vertical(outer_net, "Metal4", outer, y + 1.13, y - ROW - 1.14)
            self.land(outer_net, self.bars[outer_net], outer, "Metal4")

        # EMITTER STRAPS
        first, last = self.columns[0], self.columns[-1]
        for row in (y, y - ROW):
            self.horizontal("E", "Metal2", first + EMITTER[0], last + EMITTER[2], row - STRAP / 2, row + STRAP / 2)
        self.vertical("E", "Metal2", self.x, y, y - ROW)

    # TAIL AND DUMMY

    def tail(self):
        y = self.y - QUAD
        strap = y + ROW
        nets = {"A": ("E", "INJ", "ET"), "B": ("DC", "DUM", "ED")}
        tracks = {net: self.track(net, y + height) for net, height in TAIL_TRACKS.items()}
        rows = self.emitter_rows(y, "ET", "ED")
        for column, x, top, bottom in self.checkerboard(y, nets):
            link, inward = self.lane(column, LINK), self.lane(column, INWARD)

            # PAIR EMITTERS DOWN TO THE TAIL COLLECTORS
            if top == "A":
                self.vertical("E", "Metal2", inward, strap, y + 1.3)
                self.stack("E", "Metal1", "Metal2", inward, y + 1.3)
            else:
                self.vertical("E", "Metal2", inward, strap, y + 3.5)
                self.stack("E", "Metal2", "Metal4", inward, y + 3.5)
                self.vertical("E", "Metal4", inward, y + 3.5, y - ROW + 1.3)
                self.stack("E", "Metal1", "Metal4", inward, y - ROW + 1.3)

            # DUMMY COLLECTORS
            if top == "B":
                self.vertical("DC", "Metal1", link, y + COLLECTOR[1], tracks["DC"].y)
                self.land("DC", tracks["DC"], link)
            else:
                self.stack("DC", "Metal1", "Metal4", inward, y - ROW + 1.3)
                self.vertical("DC", "Metal4", inward, y - ROW + 1.3, tracks["DC"].y)
                self.land("DC", tracks["DC"], inward, "Metal4")

            # BASES
            upper, lower = nets[top][1], nets[bottom][1]
            self.vertical(upper, "Metal1", link, y + BASE[3], tracks[upper].y)
            self.land(upper, tracks[upper], link)
            self.base_run(lower, column, x, y - ROW, tracks[lower])

        self.emitters(["ET", "ED", "ET", "ED"], y, rows[0])
        self.emitters(["ED", "ET", "ED", "ET"], y - ROW, rows[1])
        self.exits = [self.track("ET", y + EXIT), self.track("ED", y + EXIT)]
        self.join_emitters(rows, self.exits)
        self.tail_tracks = tracks
        self.tail_rows = rows

    # INJECTION PAIR

    def injection(self):
        y = self.y - 2 * QUAD
        nets = {"A": ("xcp", "BP", "EP"), "B": ("xcn", "BN", "EN")}
        tracks = {net: self.track(net, y + height) for net, height in INJECTION_TRACKS.items()}
        rows = self.emitter_rows(y, "EP", "EN")
        for column, x, top, bottom in self.checkerboard(y, nets):
            link, inward = self.lane(column, LINK), self.lane(column, INWARD)

            # COLLECTORS, BOTH ROWS TO THE TRACKS ABOVE THE QUAD
            upper = tracks[nets[top][0]]
            self.vertical(upper.net, "Metal1", link, y + COLLECTOR[1], upper.y)
            self.land(upper.net, upper, link)
            lower = tracks[nets[bottom][0]]
            self.stack(lower.net, "Metal1", "Metal4", inward, y - ROW + 1.3)
            self.vertical(lower.net, "Metal4", inward, y - ROW + 1.3, lower.y)
            self.land(lower.net, lower, inward, "Metal4")

            base = nets[top][1]
            self.vertical(base, "Metal1", link, y + BASE[3], tracks[base].y)
            self.land(base, tracks[base], link)
            self.base_run(nets[bottom][1], column, x, y - ROW, tracks[nets[bottom][1]])

        self.emitters(["EP", "EN", "EP", "EN"], y, rows[0])
        self.emitters(["EN", "EP", "EN", "EP"], y - ROW, rows[1])
        self.join_emitters(rows, [])
        self.injection_tracks = tracks
        self.injection_rows = rows

    # COUPLING CAPACITORS

    def coupling(self, cap, side, width):
        """XCCP (side -1) or XCCN (side 1) beside the tail, its MIM top under the tail's emitter exits.

        The bottom plate reaches the base track by a Metal5 tab. The top plate leaves downwards to
        a landing beside the injection pair's collector track.
        """
        base = "INJ" if side < 0 else "DUM"
        collector = "xcp" if side < 0 else "xcn"
        edge = self.left - COUPLING_GAP if side < 0 else self.right + COUPLING_GAP
        inner = edge + side * PLATE_MARGIN
        x = inner - width if side < 0 else inner
        track = self.tail_tracks[base]
        top = min(self.y - QUAD + 3.78 - COUPLING_DROP, track.y + width / 2)
        device = cap(self.drawing, x, top - width, width)

        # BOTTOM PLATE TO THE BASE TRACK
        self.plate_tab(device, -side, track)

        # TOP PLATE DOWN TO THE COLLECTOR TRACKS
        centre = inner + side * 1.5
        x1, x2, landing = device.tab("top", centre, -1)
        self.router.shapes.append(("Metal4", _dbox(x1, landing, x2, landing + device.TAB), collector))
        track = self.injection_tracks[collector]
        self.vertical(collector, "Metal4", centre, landing + 1.0, track.y)
        self.land(collector, track, centre, "Metal4")
        return device

    # CAPACITOR TERMINALS

    def plate_tab(self, device, direction, track):
        """A Metal5 tab from the bottom plate's side towards `direction` (+1 right), stacked down to a track."""
        edge = device.plate[2] if direction > 0 else device.plate[0]
        tip = edge + direction * 0.8
        via = tip - direction * WIDTH / 2
        self.horizontal(track.net, "Metal5", edge, tip, track.y - 0.3, track.y + 0.3)
        self.stack(track.net, "Metal3", "Metal5", via, track.y)
        track.extend(via - WIDTH / 2, via + WIDTH / 2)
        return via

    def side_landing(self, device, direction, y, net):
        """The top plate leaves sideways on TopMetal1 to a single TopVia1 beside the plate, at height y.

        Returns the x of the landing's Metal4 pad, which takes a via from a Metal3 track.
        """
        edge = device.plate[2] if direction > 0 else device.plate[0]
        inner = device.top_plate[2] if direction > 0 else device.top_plate[0]
        near = edge + direction * device.GAP
        centre = snap(near + direction * LANDING / 2)
        far = centre + direction * (TOP_VIA / 2 + TOP_ENCLOSURE)
        self.drawing.box("TopMetal1", min(inner, far), y - TOP_METAL / 2, max(inner, far), y + TOP_METAL / 2)
        self.drawing.box("Metal5", centre - LANDING / 2, y - LANDING / 2, centre + LANDING / 2, y + LANDING / 2)
        self.drawing.box("TopVia1", centre - TOP_VIA / 2, y - TOP_VIA / 2, centre + TOP_VIA / 2, y + TOP_VIA / 2)
        self.stack(net, "Metal4", "Metal5", centre, y)
        return centre

    def finish(self):
        for track in self.tracks:
            if track.low is None:
                raise ValueError(f"cluster track {track.net} is never used")
            self.router.wire("Metal3", track.low, track.bottom, track.high, track.top, track.net)


def _dbox(x1, y1, x2, y2):
    return pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
