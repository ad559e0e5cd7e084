#!/usr/bin/env python3
# Guard-ring check of the PTAT core

import argparse
import os
import sys

USAGE = """\
python3 checks/guard_ring.py GDS CELL

Run it with a Python that has the klayout package (pip install klayout).

Every instance of the subcell ptat_core placed in CELL must lie in the hole of
one closed loop of p+ substrate tap (tap 65/44 under psdm 94/20, outside
nwell 64/20). The loop passes only if it carries licon1 contacts along its
whole length, covered by one closed li1 loop, which is stitched by mcon to one
closed met1 loop, and if it is tied through metal to the net labelled VSS in
CELL. Neighbouring contacts along a row, and around a corner, may be at most
2 um apart, centre to centre and measured in x plus y. The devices of a
ptat_core are its transistor gates (poly over diff) and its resistor bodies
(poly under 66/13, 79/20 or 86/20, as Magic writes res_xhigh_po, and diff
under 65/13, as it writes res_generic_nd__hv).

Exit status:
  0  guard ring present
  1  guard ring missing (the reason is printed)
  2  bad input: no such file, not a GDS file, no such cell, no ptat_core,
     no devices in ptat_core or no VSS label in CELL
  3  the check could not run (no klayout package, internal error)
"""

CORE_CELL = "ptat_core"
NET = "VSS"
PITCH_UM = 2.0

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "diffres": (65, 13),
    "tap": (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "rpm": (86, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
}

# Tap, then each metal above the cut that joins it to the one below
STACK = [("ptap", None), ("li1", "licon1"), ("met1", "mcon"), ("met2", "via"),
         ("met3", "via2"), ("met4", "via3"), ("met5", "via4")]

# Text on the drawing, label (5) and pin (16) purposes
LABEL_PURPOSES = (20, 5, 16)

GDS_HEADER = b"\x00\x06\x00\x02"


class BadInput(Exception):
    pass


class Missing(Exception):
    pass


def say(text):
    print(f"guard_ring: {text}", flush=True)


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def where(layout, box):
    return f"({um(layout, box.left)}, {um(layout, box.bottom)}; {um(layout, box.right)}, {um(layout, box.top)})"


def read_layout(db, path):
    if not os.path.isfile(path):
        raise BadInput(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise BadInput(f"not a GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    return layout


def flat(db, layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def core_placements(cell, trans, found):
    for instance in cell.each_inst():
        child = instance.cell
        for member in instance.cell_inst.each_cplx_trans():
            placed = trans * member
            if child.name == CORE_CELL:
                found.append(placed)
            else:
                core_placements(child, placed, found)
    return found


def top_labels(db, layout, cell, text):
    """Points of the labels reading text in the cell itself, by conductor."""
    points = {}
    for conductor, _ in STACK[1:]:
        layer_number = LAYERS[conductor][0]
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(db.LayerInfo(layer_number, purpose))
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == text:
                    position = shape.text_trans.disp
                    points.setdefault(conductor, []).append(db.Point(position.x, position.y))
    return points


# Contact chain
def chain(db, cuts, pitch, holes):
    """Join cuts whose centres are at most pitch apart and test that the chain closes around holes."""
    boxes = [polygon.bbox() for polygon in cuts.each()]
    centres = [(box.left + box.right, box.bottom + box.top) for box in boxes]
    reach = 2 * pitch
    buckets = {}
    for number, (x, y) in enumerate(centres):
        buckets.setdefault((x // reach, y // reach), []).append(number)

    links = db.Region()
    for number, (x, y) in enumerate(centres):
        column, row = x // reach, y // reach
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                for other in buckets.get((column + dx, row + dy), ()):
                    if other <= number:
                        continue
                    ox, oy = centres[other]
                    if abs(ox - x) + abs(oy - y) <= reach:
                        links.insert(db.Box(min(x, ox) // 2, min(y, oy) // 2,
                                            max(x, ox) // 2, max(y, oy) // 2).enlarged(2, 2))
        links.insert(db.Box(x // 2, y // 2, x // 2, y // 2).enlarged(2, 2))

    links.merge()
    closed = bool(centres) and (holes - links.hulls()).is_empty()
    return closed, links


def closed_loop(db, layer, touching, holes):
    """Polygons of layer that touch touching and whose outline encloses holes."""
    for polygon in layer.overlapping(touching).each():
        loop = db.Region(polygon)
        if (holes - loop.hulls()).is_empty():
            return loop
    return None


def flood(db, regions, start):
    """Grow the net of start up the metal stack until it stops growing."""
    net = {name: db.Region() for name, _ in STACK}
    net["ptap"] = start.dup()
    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        for level in range(1, len(STACK)):
            lower, _ = STACK[level - 1]
            upper, cut = STACK[level]
            up = regions[upper].overlapping(regions[cut].overlapping(net[lower]))
            down = regions[lower].overlapping(regions[cut].overlapping(net[upper]))
            net[upper] = (net[upper] + up).merged()
            net[lower] = (net[lower] + down).merged()
    return net


def judge_ring(db, layout, regions, ring, devices, vss):
    """Return a description of a good ring, or raise Missing with the first rule it breaks."""
    pitch = int(round(PITCH_UM / layout.dbu))
    holes = ring.holes().interacting(devices)
    name = f"tap loop {where(layout, ring.bbox())}"

    # Check licon1 on the tap under one li1 loop
    contacts = regions["licon1"].inside(ring)
    if contacts.is_empty():
        raise Missing(f"{name} has no licon1 contacts")
    li1 = closed_loop(db, regions["li1"], contacts, holes)
    if li1 is None:
        raise Missing(f"{name}: the li1 over its contacts is not one closed loop around the core")
    contacts = contacts.inside(li1)
    closed, links = chain(db, contacts, pitch, holes)
    if not closed:
        raise Missing(f"{name}: its licon1 row has a gap wider than {PITCH_UM} um pitch"
                      + gap_note(layout, ring, links, pitch))

    # Check mcon stitching to one met1 loop
    stitches = regions["mcon"].inside(li1)
    met1 = closed_loop(db, regions["met1"], stitches, holes)
    if met1 is None:
        raise Missing(f"{name}: no closed met1 loop is stitched by mcon to its li1 loop")
    stitches = stitches.inside(met1)
    closed, links = chain(db, stitches, pitch, holes)
    if not closed:
        raise Missing(f"{name}: its mcon stitching has a gap wider than {PITCH_UM} um pitch"
                      + gap_note(layout, li1 & met1, links, pitch))

    # Trace the tie to VSS
    net = flood(db, regions, ring)
    for conductor, points in vss.items():
        for point in points:
            if not net[conductor].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                return (f"{name}, {contacts.count()} licon1, {stitches.count()} mcon, "
                        f"li1 and met1 loops closed, tied to {NET} on {conductor} at "
                        f"({um(layout, point.x)}, {um(layout, point.y)})")
    reached = ", ".join(f"{level} {net[level].count()}" for level, _ in STACK if net[level].count())
    raise Missing(f"{name} is not connected to {NET} through metal (its net holds {reached} polygons)")


def gap_note(layout, loop, links, pitch):
    """Name where the loop lies farther than half a pitch from every cut of the chain."""
    bare = loop - links.sized(pitch // 2 - 2)
    if bare.is_empty():
        return ""
    shown = ", ".join(where(layout, polygon.bbox()) for polygon in list(bare.each())[:3])
    return f" at {shown}"


def core_devices(db, layout, cell):
    """Placements of the core in cell, and its gates and resistor bodies in its own coordinates."""
    placements = core_placements(cell, db.ICplxTrans(), [])
    if not placements:
        raise BadInput(f"cell {cell.name} holds no instance of {CORE_CELL}")
    core = layout.cell(CORE_CELL)
    poly = flat(db, layout, core, "poly")
    gates = poly & flat(db, layout, core, "diff")
    markers = flat(db, layout, core, "polyres") + flat(db, layout, core, "urpm") + flat(db, layout, core, "rpm")
    resistors = (poly & markers.merged()) + (flat(db, layout, core, "diff") & flat(db, layout, core, "diffres"))
    pfets = gates.interacting(flat(db, layout, core, "nwell")).count()
    say(f"{len(placements)} instance(s) of {CORE_CELL}, each with {gates.count()} transistor gates "
        f"({gates.count() - pfets} outside nwell, {pfets} in nwell) and {resistors.count()} resistor bodies")
    if gates.is_empty() or resistors.is_empty():
        raise BadInput(f"{CORE_CELL} must hold both transistors and resistors")
    return placements, gates + resistors


def tap_loops(db, layout, cell):
    """Flat regions of every layer, and the closed p+ substrate tap loops, smallest first."""
    regions = {name: flat(db, layout, cell, name) for name in LAYERS}
    regions["ptap"] = ((regions["tap"] & regions["psdm"]) - regions["nwell"]).merged()
    loops = [db.Region(polygon) for polygon in regions["ptap"].each() if polygon.holes() > 0]
    loops.sort(key=lambda loop: loop.bbox().area())
    say(f"{regions['ptap'].count()} p+ substrate tap shapes, {len(loops)} of them closed loops")
    return regions, loops


def check(db, path, cell_name):
    layout = read_layout(db, path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise BadInput(f"no cell {cell_name} in {path}")
    say(f"read {path}, cell {cell_name}, database unit {layout.dbu} um")
    placements, core = core_devices(db, layout, cell)

    # Find the net label
    vss = top_labels(db, layout, cell, NET)
    if not vss:
        raise BadInput(f"cell {cell_name} has no {NET} label on li1 or metal")
    say(f"{NET} labelled on " + ", ".join(sorted(vss)))
    regions, loops = tap_loops(db, layout, cell)

    # Judge each placement against the loops around it
    reasons = []
    for trans in placements:
        devices = core.transformed(trans)
        label = f"{CORE_CELL} at ({trans.disp.x * layout.dbu:.3f}, {trans.disp.y * layout.dbu:.3f})"
        around = [loop for loop in loops if (devices - loop.holes()).is_empty()]
        if not around:
            best = max((devices.inside(loop.holes()).count() for loop in loops), default=0)
            reasons.append(f"{label}: no closed p+ substrate tap loop encloses all its {devices.count()} "
                           f"devices (the best encloses {best})")
            continue
        found = None
        broken = []
        for loop in around:
            try:
                found = judge_ring(db, layout, regions, loop, devices, vss)
                break
            except Missing as miss:
                broken.append(str(miss))
        if found:
            say(f"{label}: {found}")
        else:
            reasons.append(f"{label}: " + "; ".join(broken))
    if reasons:
        raise Missing("; ".join(reasons))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring.py", usage=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("cell")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as error:
        return 0 if error.code == 0 else 2

    try:
        import klayout.db as db
    except ImportError as error:
        say(f"cannot run: {error}")
        return 3

    try:
        check(db, arguments.gds, arguments.cell)
    except BadInput as error:
        say(f"bad input: {error}")
        return 2
    except Missing as error:
        print(f"guard ring missing: {error}", flush=True)
        return 1
    except Exception as error:
        say(f"internal error: {type(error).__name__}: {error}")
        return 3
    print("guard ring present", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
