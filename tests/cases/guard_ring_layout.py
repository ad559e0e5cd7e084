# Guard-ring test layouts

from dataclasses import dataclass

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "diffres": (65, 13),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
}

# Ring sizes in um
RING_WIDTH = 0.5
PITCH = 0.5
CUT = 0.17
IMPLANT_OVERLAP = 0.125

# Inner edge of the ring around the core, and the x where faults are cut
INNER = (-3.0, -4.0, 16.0, 9.0)
PARTIAL_RIGHT = 9.5
FAULT_X = 3.0


@dataclass
class Ring:
    grow: float = 0.0
    inside_core: bool = False
    partial: bool = False
    tap_gap: bool = False
    licon_gap: float | None = None
    mcon_gap: float | None = None
    li1_gap: bool = False
    met1_gap: bool = False
    tie: bool = True


def nm(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def square(x, y, size):
    half = size / 2
    return box(x - half, y - half, x + half, y + half)


def side(start, end, gap=None):
    """Cut centres from start towards end, at most PITCH apart, with one gap of gap um after FAULT_X."""
    sign = 1 if end > start else -1
    points = []
    position = start
    if gap is not None:
        while sign * (position - (FAULT_X - PITCH)) < 0:
            points.append(position)
            position += sign * PITCH
        points.append(position)
        position += sign * gap
    length = abs(end - position)
    steps = max(1, int(-(-round(length * 1000) // round(PITCH * 1000))))
    for step in range(steps):
        points.append(position + sign * length * step / steps)
    return points


def loop_boxes(x0, y0, x1, y1, width, split=None):
    """Four sides of a loop whose inner edge is x0 y0 x1 y1, with an optional cut in the bottom side."""
    bottom = [(x0 - width, y0 - width, x1 + width, y0)]
    if split is not None:
        left, right = split
        bottom = [(x0 - width, y0 - width, left, y0), (right, y0 - width, x1 + width, y0)]
    sides = bottom + [(x0 - width, y1, x1 + width, y1 + width),
                      (x0 - width, y0, x0, y1),
                      (x1, y0, x1 + width, y1)]
    return [box(*coordinates) for coordinates in sides]


def ring_shapes(ring):
    x0, y0, x1, y1 = INNER
    if ring.partial:
        x1 = PARTIAL_RIGHT
    x0, y0, x1, y1 = x0 - ring.grow, y0 - ring.grow, x1 + ring.grow, y1 + ring.grow
    shapes = {name: [] for name in LAYERS}

    # Draw tap, implant, li1 and met1 loops
    tap_split = (FAULT_X, FAULT_X + 0.005) if ring.tap_gap else None
    metal_split = (FAULT_X - 0.1, FAULT_X + 0.1)
    shapes["tap"] += loop_boxes(x0, y0, x1, y1, RING_WIDTH, tap_split)
    shapes["psdm"] += loop_boxes(x0 + IMPLANT_OVERLAP, y0 + IMPLANT_OVERLAP, x1 - IMPLANT_OVERLAP,
                                 y1 - IMPLANT_OVERLAP, RING_WIDTH + 2 * IMPLANT_OVERLAP)
    shapes["li1"] += loop_boxes(x0, y0, x1, y1, RING_WIDTH, metal_split if ring.li1_gap else None)
    shapes["met1"] += loop_boxes(x0, y0, x1, y1, RING_WIDTH, metal_split if ring.met1_gap else None)

    # Place cuts along the centre line
    left, bottom = x0 - RING_WIDTH / 2, y0 - RING_WIDTH / 2
    right, top = x1 + RING_WIDTH / 2, y1 + RING_WIDTH / 2
    for layer, gap in (("licon1", ring.licon_gap), ("mcon", ring.mcon_gap)):
        centres = [(x, bottom) for x in side(left, right, gap)]
        centres += [(right, y) for y in side(bottom, top)]
        centres += [(x, top) for x in side(right, left)]
        centres += [(left, y) for y in side(top, bottom)]
        shapes[layer] += [square(x, y, CUT) for x, y in centres]
    return shapes, y0


def core_cell(layout, name, diffusion_x=None):
    """Two nfet and two pfet gates, two res_xhigh_po bodies in a subcell, and a res_generic_nd__hv
    body at diffusion_x where one is given."""
    core = layout.create_cell(name)
    resistor = layout.create_cell("res_xhigh_po_unit")
    layer = {key: layout.layer(*value) for key, value in LAYERS.items()}

    for coordinates in ((0, 0, 3, 2), (0, 3, 3, 5)):
        core.shapes(layer["diff"]).insert(box(*coordinates))
    core.shapes(layer["poly"]).insert(box(1.2, -0.5, 1.8, 5.5))
    core.shapes(layer["nsdm"]).insert(box(-0.5, -1, 3.5, 6))

    core.shapes(layer["nwell"]).insert(box(5, -1.5, 9, 6.5))
    for coordinates in ((6, 0, 8, 2), (6, 3, 8, 5)):
        core.shapes(layer["diff"]).insert(box(*coordinates))
    core.shapes(layer["poly"]).insert(box(6.7, -0.5, 7.3, 5.5))
    core.shapes(layer["psdm"]).insert(box(5.5, -1, 8.5, 6))

    resistor.shapes(layer["poly"]).insert(box(0, 0, 0.69, 7))
    resistor.shapes(layer["polyres"]).insert(box(0, 0.3, 0.69, 6.7))
    resistor.shapes(layer["urpm"]).insert(box(-0.2, -0.2, 0.89, 7.2))
    resistor.shapes(layer["psdm"]).insert(box(-0.2, -0.2, 0.89, 7.2))
    for x in (11.0, 12.5):
        core.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Vector(nm(x), nm(-1)))))

    # Add the n-diffusion body with its contact ends
    if diffusion_x is not None:
        core.shapes(layer["diff"]).insert(box(diffusion_x, -1, diffusion_x + 1, 6))
        core.shapes(layer["diffres"]).insert(box(diffusion_x, -0.5, diffusion_x + 1, 5.5))
        core.shapes(layer["nsdm"]).insert(box(diffusion_x - 0.125, -1.125, diffusion_x + 1.125, 6.125))
    return core


def build(path, rings=(Ring(),), core_name="ptat_core", placement=None, net="VSS", diffusion_x=None):
    """Write a ptat_bias with one core instance, the given rings and a bar on met2 labelled net."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ptat_bias")
    core = core_cell(layout, core_name, diffusion_x)
    placement = placement or db.Trans(db.Vector(nm(20), nm(10)))
    top.insert(db.CellInstArray(core.cell_index(), placement))
    layer = {key: layout.layer(*value) for key, value in LAYERS.items()}

    # Draw the rings, in the core or placed like it
    drawn = [(ring, *ring_shapes(ring)) for ring in rings]
    for ring, shapes, _ in drawn:
        target, trans = (core, db.Trans()) if ring.inside_core else (top, placement)
        for name, boxes in shapes.items():
            for item in boxes:
                target.shapes(layer[name]).insert(item.transformed(trans))

    # Draw the net bar below everything and strap the rings to it
    lowest = min([INNER[1]] + [bottom for _, _, bottom in drawn])
    bar_top = lowest - RING_WIDTH - 2.0
    top.shapes(layer["met2"]).insert(box(-8, bar_top - 1.5, 20, bar_top).transformed(placement))
    top.shapes(layer["via"]).insert(square(0.5, bar_top - 0.75, 0.15).transformed(placement))
    top.shapes(layer["met1"]).insert(box(0, bar_top - 1.2, 1, bar_top - 0.3).transformed(placement))
    label = db.Text(net, db.Trans(db.Vector(nm(10), nm(bar_top - 0.75))))
    top.shapes(layer["met2_label"]).insert(label.transformed(placement))
    for ring, _, bottom in drawn:
        if ring.tie:
            top.shapes(layer["met1"]).insert(box(0, bar_top - 1.2, 1, bottom).transformed(placement))

    layout.write(str(path))
    return path
