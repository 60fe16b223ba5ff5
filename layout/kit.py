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
CONTACT = (0.16, 0.20, 0.07, 0.05)  # size, space, Activ enclosure, Metal1 enclosure

# Least metal width for each level, TopMetal1 included.
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}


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

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        cell.shapes(self.layer(layer)).insert(box)
        return box

    def wire(self, metal, points, width, cell=None):
        """A Manhattan wire through points, drawn as overlapping boxes with square ends."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{metal} wire bends off the grid at {(xa, ya)} to {(xb, yb)}")
            self.box(metal, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, cell)

    def cuts(self, cut, x1, y1, x2, y2, cell=None, enclosure_lower=None, enclosure_upper=None):
        """An array of cuts filling the rectangle shared by the two metals, which are drawn too."""
        size, space, lower, upper = CUT_RULES[cut]
        lower = lower if enclosure_lower is None else enclosure_lower
        upper = upper if enclosure_upper is None else enclosure_upper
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
                self.box(cut, x, y, x + size, y + size, cell)
        xa, ya = x0, y0
        xb, yb = x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size
        bottom = [m for m, c in CUTS.items() if c == cut][0]
        top = METALS[METALS.index(bottom) + 1]
        self.box(bottom, min(x1, xa - lower), min(y1, ya - lower), max(x2, xb + lower), max(y2, yb + lower), cell)
        self.box(top, min(x1, xa - upper), min(y1, ya - upper), max(x2, xb + upper), max(y2, yb + upper), cell)

    def stack(self, lower, upper, x1, y1, x2, y2, cell=None):
        """Cuts from metal `lower` up to metal `upper` over one rectangle."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(min(first, last), max(first, last)):
            self.cuts(CUTS[METALS[index]], x1, y1, x2, y2, cell)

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

    def place(self, cell, x, y, rotation=0, mirror=False, parent=None):
        parent = parent or self.top
        transform = pya.DTrans(rotation // 90, mirror, snap(x), snap(y))
        return parent.insert(pya.DCellInstArray(cell.cell_index(), transform))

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
