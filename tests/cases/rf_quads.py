import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from layout.cluster import Cluster, QUAD, ROW  # noqa: E402
from layout.kit import Cap, Drawing, Router  # noqa: E402

COUPLING_CAP = 14.1
PORT = 1.0  # track beyond the quads that carries a port's label


def draw(path):
    drawing = Drawing("rf_quads")
    router = Router(drawing)
    cluster = Cluster(drawing, router, 0.0, 0.0)
    cluster.pair()
    cluster.tail()
    cluster.injection()
    for side in (-1, 1):
        cluster.coupling(Cap, side, COUPLING_CAP)

    # PORTS AT THE QUAD EDGES
    ports = []
    for track in cluster.tracks:
        if track.net in ("CP", "ET", "EP", "BP"):
            track.extend(cluster.left - PORT - 1.0, cluster.left - 1.0)
        if track.net in ("CN", "ED", "EN", "BN", "DC"):
            track.extend(cluster.right + 1.0, cluster.right + PORT + 1.0)
    labelled = set()
    for track in cluster.tracks:
        if track.net in labelled or track.net in ("xcp", "xcn"):
            continue
        labelled.add(track.net)
        left = track.low if track.low < cluster.left else max(track.low, track.high - PORT)
        ports.append((track.net, left, track.bottom, left + PORT, track.top))
    cluster.finish()
    for net, x1, y1, x2, y2 in ports:
        drawing.label("Metal3", net, x1, y1, x2, y2)
    drawing.label("Metal2", "E", -0.15, -ROW / 2 - 0.15, 0.15, -ROW / 2 + 0.15)
    for name, track in (("XCP", cluster.injection_tracks["xcp"]), ("XCN", cluster.injection_tracks["xcn"])):
        x = track.low if name == "XCP" else track.high - PORT
        drawing.label("Metal3", name, x, track.bottom, x + PORT, track.top)

    # SUBSTRATE TIE
    tap = drawing.pcell("ptap1", w="1u", l="1u")
    x, y = cluster.left - 3.0, -3 * QUAD
    drawing.place(tap, x, y)
    drawing.label("Metal1", "GND", x + 0.08, y + 0.08, x + 0.92, y + 0.92)

    faults = router.check()
    for layer, nets, place in faults:
        print(f"wiring fault on {layer}: {nets[0]} and {nets[1]} near {place}")
    drawing.write(path)
    return faults


if draw(globals().get("output", "build/gds/rf_quads.gds")):
    sys.exit(1)
