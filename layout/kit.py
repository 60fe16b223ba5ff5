import os

import pya

PDK = os.path.expandvars("$PDK_ROOT/ihp-sg13g2")
FIXED_CELLS = f"{PDK}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
PCELL_LIBRARY = "SG13_dev"

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "prBoundary": (189, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
PIN_DATATYPE = 2
GRID = 0.005

# CUT RULES (um): size, least space used here, lower and upper metal enclosure
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    """A layout in um with the kit's fixed cells and PCells at hand."""

    def __init__(self, top_name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self.layer_index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pin_index = {}
        self.fixed = {}
        self.pcells = {}

    def layer(self, name):
        return self.layer_index[name]

    def pin_layer(self, metal):
        if metal not in self.pin_index:
            self.pin_index[metal] = self.layout.layer(LAYERS[metal][0], PIN_DATATYPE)
        return self.pin_index[metal]

    # SHAPES

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def cuts(self, cut, x1, y1, x2, y2):
        """An array of cuts filling the rectangle shared by the two metals, which are drawn too."""
        size, space, lower, upper = CUT_RULES[cut]
        border = max(lower, upper)
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * border - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - 2 * border - size) / pitch + 1e-9) + 1)
        x0 = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(cut, x, y, x + size, y + size)
        xa, ya = x0, y0
        xb, yb = x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size
        bottom = [m for m, c in CUTS.items() if c == cut][0]
        top = METALS[METALS.index(bottom) + 1]
        self.box(bottom, min(x1, xa - lower), min(y1, ya - lower), max(x2, xb + lower), max(y2, yb + lower))
        self.box(top, min(x1, xa - upper), min(y1, ya - upper), max(x2, xb + upper), max(y2, yb + upper))

    def label(self, metal, text, x1, y1, x2, y2):
        """A port of the top cell: pin shape and text on the metal's pin layer."""
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(self.pin_layer(metal)).insert(box)
        self.top.shapes(self.pin_layer(metal)).insert(pya.DText(text, pya.DTrans(box.center().x, box.center().y)))

    # KIT CELLS

    def fixed_cell(self, name):
        """A copy of one of the kit's fixed cells, read once."""
        if name not in self.fixed:
            library = pya.Layout()
            library.read(FIXED_CELLS)
            cell = self.layout.create_cell(name)
            cell.copy_tree(library.cell(name))
            self.fixed[name] = cell
        return self.fixed[name]

    def pcell(self, name, **parameters):
        """A static copy of one of the kit's PCells, parameters given as the kit's strings."""
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            variant = self.layout.create_cell(name, PCELL_LIBRARY, {k: str(v) for k, v in parameters.items()})
            if variant is None:
                raise RuntimeError(f"no PCell {name} in {PCELL_LIBRARY}; run under klayout -zz with KLAYOUT_PATH set")
            index = self.layout.convert_cell_to_static(variant.cell_index())
            static = self.layout.cell(index)
            static.name = f"{name}_{len(self.pcells)}"
            self.pcells[key] = static
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0):
        transform = pya.DTrans(rotation // 90, False, snap(x), snap(y))
        return self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))

    def write(self, path):
        self.layout.cleanup()
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.top.write(path, options)


# NPN13G2 FIXED CELL
# Terminal rectangles of the kit's Nx = 1 cell about its origin, in um.
NPN_COLLECTOR = (-0.975, 1.02, 0.975, 1.26)  # Metal1
NPN_BASE = (-0.925, -1.25, 0.925, -1.01)  # Metal1
NPN_EMITTER = (-0.925, -0.77, 0.925, 0.785)  # Metal2
NPN_OUTLINE = (-3.35, -3.33, 3.35, 3.78)


def shifted(rectangle, x, y):
    x1, y1, x2, y2 = rectangle
    return (snap(x1 + x), snap(y1 + y), snap(x2 + x), snap(y2 + y))


class Npn:
    """One Nx = 1 npn13G2 from the kit's fixed cell, placed with its origin at (x, y)."""

    def __init__(self, drawing, x, y):
        self.x, self.y = snap(x), snap(y)
        drawing.place(drawing.fixed_cell("npn13G2"), self.x, self.y)
        self.collector = shifted(NPN_COLLECTOR, self.x, self.y)
        self.base = shifted(NPN_BASE, self.x, self.y)
        self.emitter = shifted(NPN_EMITTER, self.x, self.y)
        self.outline = shifted(NPN_OUTLINE, self.x, self.y)


# WIRING
TRACK_WIDTH = 1.0  # Metal3 tracks
TRACK_PITCH = 2.0
LINK_WIDTH = 1.0  # Metal4 links and spines
SPACING = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24, "TopMetal1": 1.64}


class Track:
    """A horizontal Metal3 track of one net in a channel, drawn once its extent is known."""

    def __init__(self, net, y, width):
        self.net, self.y, self.width = net, snap(y), width
        self.low, self.high = None, None

    @property
    def bottom(self):
        return snap(self.y - self.width / 2)

    @property
    def top(self):
        return snap(self.y + self.width / 2)

    def extend(self, x1, x2):
        self.low = x1 if self.low is None else min(self.low, x1)
        self.high = x2 if self.high is None else max(self.high, x2)


class Channel:
    """Tracks listed from the top down, the first one's top edge at `top`.

    A net in `clearances` keeps that much more space from the tracks beside it.

    A second track of a net is listed as NET#NAME, and looked up by that key.
    """

    def __init__(self, name, top, nets, widths=None, clearances=None):
        widths = widths or {}
        clearances = clearances or {}
        self.name = name
        self.tracks = {}
        y = top
        previous = 0.0
        for index, key in enumerate(nets):
            net = key.split("#")[0]
            width = widths.get(net, TRACK_WIDTH)
            clearance = clearances.get(net, 0.0)
            if index:
                y -= max(previous, clearance)
            self.tracks[key] = Track(net, y - width / 2, width)
            y -= width + TRACK_PITCH - TRACK_WIDTH
            previous = clearance
        self.top, self.bottom = top, snap(y + TRACK_PITCH - TRACK_WIDTH)

    def __getitem__(self, net):
        return self.tracks[net]


class Router:
    """Explicit vertical runs from device terminals to named tracks, and the checks on them."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.channels = []
        self.shapes = []  # (layer, box, net) of every wire drawn here

    def channel(self, name, top, nets, widths=None, clearances=None):
        channel = Channel(name, top, nets, widths, clearances)
        self.channels.append(channel)
        return channel

    def wire(self, layer, x1, y1, x2, y2, net):
        box = self.drawing.box(layer, x1, y1, x2, y2)
        self.shapes.append((layer, box, net))

    def vias(self, lower, upper, x1, y1, x2, y2, net):
        first, last = sorted((METALS.index(lower), METALS.index(upper)))
        for index in range(first, last):
            self.drawing.cuts(CUTS[METALS[index]], x1, y1, x2, y2)
            for metal in METALS[index:index + 2]:
                self.shapes.append((metal, pya.DBox(x1, y1, x2, y2), net))

    def drop(self, net, layer, x1, x2, start, track):
        """A vertical run on `layer` from height `start` onto `track`, with vias down or up to Metal3."""
        end = track.bottom if start > track.y else track.top
        self.wire(layer, x1, min(start, end), x2, max(start, end), net)
        self.vias(layer, "Metal3", x1, track.bottom, x2, track.top, net)
        track.extend(x1, x2)

    def link(self, net, x, tracks, width=LINK_WIDTH):
        """A vertical Metal4 joining tracks of one net."""
        low = min(t.bottom for t in tracks)
        high = max(t.top for t in tracks)
        x1, x2 = snap(x - width / 2), snap(x + width / 2)
        self.wire("Metal4", x1, low, x2, high, net)
        for track in tracks:
            self.vias("Metal3", "Metal4", x1, track.bottom, x2, track.top, net)
            track.extend(x1, x2)

    def finish(self):
        for channel in self.channels:
            for track in channel.tracks.values():
                if track.low is None:
                    raise ValueError(f"track {track.net} in channel {channel.name} is never used")
                self.wire("Metal3", track.low, track.bottom, track.high, track.top, track.net)

    def check(self):
        """Different nets on one metal that touch or come closer than its spacing, as (layer, nets, box)."""
        faults = []
        for layer in METALS:
            regions = {}
            for shape_layer, box, net in self.shapes:
                if shape_layer == layer:
                    regions.setdefault(net, pya.Region())
                    regions[net].insert(pya.Box.from_dbox(box.enlarged(SPACING[layer] / 2 - 0.001)
                                                          .transformed(pya.DCplxTrans(1000))))
            nets = sorted(regions)
            for index, first in enumerate(nets):
                for second in nets[index + 1:]:
                    overlap = regions[first] & regions[second]
                    if not overlap.is_empty():
                        box = overlap.bbox()
                        faults.append((layer, (first, second), (box.left / 1000, box.bottom / 1000)))
        return faults


# DEVICES
def cell_boxes(layout, cell, layer_index):
    """Boxes of one layer in a cell and its children, in um, without repeats."""
    boxes = set()
    iterator = cell.begin_shapes_rec(layer_index)
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            box = shape.bbox().transformed(iterator.trans())
            boxes.add((box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu))
        iterator.next()
    return sorted(boxes)


class Mos:
    """A kit MOS PCell with its fingers tied by a poly bar below the channel.

    strips are the source and drain Metal1 strips from left to right, gate the Metal1 bar over the poly bar.
    """

    def __init__(self, drawing, model, x, y, w, l, ng):
        pcell = "pmos" if "pmos" in model else "nmos"
        cell = drawing.pcell(pcell, model=model, w=w, l=l, ng=ng)
        drawing.place(cell, x, y)
        layout = drawing.layout
        metal = cell_boxes(layout, cell, drawing.layer("Metal1"))
        poly = cell_boxes(layout, cell, drawing.layer("GatPoly"))
        active = cell_boxes(layout, cell, drawing.layer("Activ"))
        self.height = max(b[3] for b in active)
        strips = {}
        for x1, y1, x2, y2 in metal:
            if y2 - y1 > 0.5 * self.height:
                strips[round(x1, 3)] = (x1, y1, x2, y2)
        self.strips = [shifted(strips[key], x, y) for key in sorted(strips)]
        fingers = sorted({(b[0], b[2]) for b in poly})
        self.fingers = [(snap(a + x), snap(b + x)) for a, b in fingers]

        # GATE BAR
        bottom = min(b[1] for b in poly)
        left, right = self.fingers[0][0], self.fingers[-1][1]
        drawing.box("GatPoly", left, y + bottom - 0.4, right, y + bottom)
        for a, b in self.fingers:
            centre = (a + b) / 2
            drawing.box("Cont", centre - 0.08, y - 0.46, centre + 0.08, y - 0.30)
        self.gate = (left, snap(y - 0.51), right, snap(y - 0.25))
        drawing.box("Metal1", *self.gate)
        self.outline = (snap(x + min(b[0] for b in active)), snap(y + bottom - 0.4),
                        snap(x + max(b[2] for b in active)), snap(y + self.height + 0.2))


class Resistor:
    """A kit rppd PCell turned to lie along x, body from x to x + l, y to y + w.

    The two Metal1 terminals are returned as (x1, y1, x2, y2) in left and right.
    """

    def __init__(self, drawing, x, y, w, l):
        cell = drawing.pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
        drawing.place(cell, x + l, y, rotation=90)
        self.left = (snap(x - 0.43), snap(y + 0.02), snap(x - 0.13), snap(y + w - 0.02))
        self.right = (snap(x + l + 0.13), snap(y + 0.02), snap(x + l + 0.43), snap(y + w - 0.02))
        self.outline = (snap(x - 0.63), snap(y - 0.2), snap(x + l + 0.63), snap(y + w + 0.2))

    @staticmethod
    def run(terminal, outward):
        """x range of a 0.4 um Metal1 run from a terminal, widened away from the body."""
        x1, _, x2, _ = terminal
        return (snap(x1 - 0.1), x2) if outward < 0 else (x1, snap(x2 + 0.1))


class Cap:
    """A kit cap_cmim PCell with its MIM from (x, y) to (x + w, y + w).

    Each plate leaves through a tab above or below; tab() returns the x range and start of its Metal4 run.
    """

    TAB = 2.0  # tab width
    GAP = 1.0  # Metal5 gap between the bottom plate and the top plate's landing

    def __init__(self, drawing, x, y, w):
        self.drawing = drawing
        cell = drawing.pcell("cmim", w=f"{w}u", l=f"{w}u")
        drawing.place(cell, x, y)
        self.plate = cell_boxes(drawing.layout, cell, drawing.layer("Metal5"))[0]
        self.plate = shifted(self.plate, x, y)
        self.top_plate = shifted(cell_boxes(drawing.layout, cell, drawing.layer("TopMetal1"))[0], x, y)
        self.x, self.y, self.w = x, y, w
        self.outline = self.plate

    def tab(self, plate, centre, side):
        """Tab of `plate` ("top" or "bottom") centred at x = centre, leaving on `side` (+1 up, -1 down)."""
        drawing = self.drawing
        x1, x2 = snap(centre - self.TAB / 2), snap(centre + self.TAB / 2)
        edge = self.plate[3] if side > 0 else self.plate[1]
        if plate == "bottom":
            far = edge + side * (self.GAP + self.TAB)
            drawing.box("Metal5", x1, edge, x2, far)
            landing = (x1, min(far, far - side * self.TAB), x2, max(far, far - side * self.TAB))
            drawing.cuts("Via4", *landing)
            return x1, x2, landing[1] if side < 0 else landing[3]
        near = edge + side * self.GAP
        far = near + side * self.TAB
        inner = self.top_plate[3] if side > 0 else self.top_plate[1]
        drawing.box("TopMetal1", x1, min(inner, far), x2, max(inner, far))
        landing = (x1, min(near, far), x2, max(near, far))
        drawing.box("Metal5", *landing)
        drawing.cuts("TopVia1", *landing)
        drawing.cuts("Via4", *landing)
        return x1, x2, landing[1] if side < 0 else landing[3]
