import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from layout.kit import Drawing, Npn  # noqa: E402

PITCH = 6.7  # abutted, so the pSD rings merge instead of leaving a 0.3 um notch
SINGLE_X = 28.0
RESISTOR_X = 9.5
RESISTOR_Y = -12.5
TAP_X = -6.0


def draw(path):
    drawing = Drawing("npn_split")

    # NX = 4 FROM FOUR CELLS
    cells = [Npn(drawing, index * PITCH, 0) for index in range(4)]
    single = Npn(drawing, SINGLE_X, 0)
    left, right = cells[0], single
    drawing.box("Metal2", left.emitter[0], left.emitter[1], cells[-1].emitter[2], left.emitter[3])
    for cell in cells + [single]:
        drawing.box("Metal1", cell.collector[0], cell.collector[1], cell.collector[2], 4.6)
        drawing.box("Metal1", cell.base[0], -4.8, cell.base[2], cell.base[3])
    drawing.box("Metal1", left.collector[0], 4.6, right.collector[2], 5.6)
    drawing.box("Metal1", left.base[0], -5.8, right.base[2], -4.8)

    # EMITTER RESISTOR
    resistor = drawing.pcell("rppd", w="1u", l="3.7u", b="0")
    drawing.place(resistor, RESISTOR_X, RESISTOR_Y)
    top_terminal = (RESISTOR_X + 0.02, RESISTOR_Y + 3.83, RESISTOR_X + 0.98, RESISTOR_Y + 4.13)
    bottom_terminal = (RESISTOR_X + 0.02, RESISTOR_Y - 0.43, RESISTOR_X + 0.98, RESISTOR_Y - 0.13)
    drawing.box("Metal1", top_terminal[0], top_terminal[1], top_terminal[2], -7.0)
    drawing.cuts("Via1", top_terminal[0], -7.5, top_terminal[2], -7.0)
    drawing.box("Metal2", top_terminal[0], -7.5, top_terminal[2], left.emitter[1] + 0.1)

    # SUBSTRATE TIE AND THE SINGLE DEVICE'S EMITTER
    tap = drawing.pcell("ptap1", w="1u", l="1u")
    drawing.place(tap, TAP_X, -1.0)
    drawing.box("Metal1", TAP_X + 0.08, -16.0, TAP_X + 0.92, -0.08)
    drawing.box("Metal2", single.emitter[0], -16.0, single.emitter[2], single.emitter[3])
    drawing.box("Metal2", TAP_X + 0.08, -16.0, single.emitter[2], -15.0)
    drawing.cuts("Via1", TAP_X + 0.08, -16.0, TAP_X + 0.92, -15.0)

    # PORTS
    drawing.label("Metal1", "C", 0, 4.7, 2, 5.5)
    drawing.label("Metal1", "B", 0, -5.7, 2, -4.9)
    drawing.label("Metal1", "E", *bottom_terminal)
    drawing.label("Metal1", "GND", TAP_X + 0.08, -0.92, TAP_X + 0.92, -0.08)
    drawing.write(path)


draw(globals().get("output", "build/gds/npn_split.gds"))
