"""Lookup between the table nodes at each search width"""

import csv
import dataclasses
import math
import os
import pathlib
import re

import pytest

from whichwidth import apf, block as block_file, kit, tables, tempco
from whichwidth.library import Library
from whichwidth.tables import TableError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = str(ROOT / "build" / "tables")
BLOCK = ROOT / "blocks" / "apf.toml"
POINTS = ROOT / "tests" / "cases" / "lookup_points.csv"
GENERATOR = "python3 benches/lookup_points.py"
JOBS = max(1, min(2, len(os.sched_getaffinity(0))))
CORNER = "tt"
TEMPERATURE = 27.0
KINDS = ("nfet", "pfet")
COLUMNS = ("kind", "width_um", "fingers", "length_um", "vds_v", "vsb_v", "vgs_v", "id_per_um_a", "gm_s", "gds_s",
           "gm_id")

# A swept length of the full sweep, so that the library names the full table of each width
SWEPT = 4.0

# Edges of the kit's length bins (um) that the point lengths are chosen around
LENGTH_BINS = (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0, 20.2)

# Tolerances of ID per um and of gm/gds
CURRENT = 0.05
GAIN = 0.10

# Points that the lookup misses, with their errors against ngspice
EDGE = "the kit's length bin edge at 0.6 um lies between the swept 0.5 and 0.75 um"
EMPTY = "the kit's length bin of 0.8 to 1 um holds no swept length"
MISSES = {
    "nfet-w2x1-L0.55-vgs0.855": f"gm/ID 15.11 /V, ID -8.2%, gm/gds +2.4%, {EDGE}",
    "nfet-w2x1-L0.6-vgs0.875": f"gm/ID 15.02 /V, ID -10.9%, gm/gds +4.5%, {EDGE}",
    "nfet-w4x1-L0.6-vgs0.875": f"gm/ID 14.77 /V, ID -5.1%, gm/gds -0.3%, {EDGE}",
    "nfet-w4x1-L0.8-vgs1.195": f"gm/ID 4.51 /V, ID -1.7%, gm/gds +12.7%, {EMPTY}",
    "nfet-w4x1-L0.8-vgs1.025": f"gm/ID 7.96 /V, ID -2.1%, gm/gds +12.0%, {EMPTY}",
    "nfet-w4x1-L0.8-vgs0.945": f"gm/ID 11.25 /V, ID -2.4%, gm/gds +11.1%, {EMPTY}",
    "nfet-w4x1-L0.825-vgs1.195": f"gm/ID 4.53 /V, ID -1.4%, gm/gds +13.1%, {EMPTY}",
    "nfet-w4x1-L0.825-vgs1.025": f"gm/ID 7.95 /V, ID -1.6%, gm/gds +12.5%, {EMPTY}",
    "nfet-w4x1-L0.825-vgs0.935": f"gm/ID 11.72 /V, ID -1.9%, gm/gds +11.5%, {EMPTY}",
    "nfet-w4x1-L0.825-vgs0.875": f"gm/ID 15.04 /V, ID -2.7%, gm/gds +10.3%, {EMPTY}",
    "nfet-w4x1-L0.85-vgs1.195": f"gm/ID 4.54 /V, ID -1.1%, gm/gds +12.9%, {EMPTY}",
    "nfet-w4x1-L0.85-vgs1.025": f"gm/ID 7.94 /V, ID -1.2%, gm/gds +12.5%, {EMPTY}",
    "nfet-w4x1-L0.85-vgs0.935": f"gm/ID 11.68 /V, ID -1.5%, gm/gds +11.5%, {EMPTY}",
    "nfet-w4x1-L0.85-vgs0.875": f"gm/ID 14.99 /V, ID -2.1%, gm/gds +10.4%, {EMPTY}",
    "nfet-w4x1-L0.9-vgs1.205": f"gm/ID 4.44 /V, ID -0.7%, gm/gds +11.0%, {EMPTY}",
    "nfet-w4x1-L0.9-vgs1.025": f"gm/ID 7.92 /V, ID -0.6%, gm/gds +10.8%, {EMPTY}",
    "nfet-w4x1-L0.9-vgs0.935": f"gm/ID 11.61 /V, ID -0.8%, gm/gds +10.1%, {EMPTY}",
    "nfet-w6x1-L0.8-vgs1.195": f"gm/ID 4.52 /V, ID -1.7%, gm/gds +12.5%, {EMPTY}",
    "nfet-w6x1-L0.8-vgs1.025": f"gm/ID 7.99 /V, ID -2.1%, gm/gds +11.7%, {EMPTY}",
    "nfet-w6x1-L0.8-vgs0.945": f"gm/ID 11.32 /V, ID -2.5%, gm/gds +10.7%, {EMPTY}",
    "nfet-w6x1-L0.825-vgs1.195": f"gm/ID 4.53 /V, ID -1.4%, gm/gds +12.4%, {EMPTY}",
    "nfet-w6x1-L0.825-vgs1.025": f"gm/ID 7.97 /V, ID -1.7%, gm/gds +11.7%, {EMPTY}",
    "nfet-w6x1-L0.825-vgs0.945": f"gm/ID 11.27 /V, ID -2.0%, gm/gds +10.8%, {EMPTY}",
    "nfet-w6x1-L0.85-vgs1.195": f"gm/ID 4.54 /V, ID -1.2%, gm/gds +11.9%, {EMPTY}",
    "nfet-w6x1-L0.85-vgs1.025": f"gm/ID 7.95 /V, ID -1.3%, gm/gds +11.3%, {EMPTY}",
    "nfet-w6x1-L0.85-vgs0.935": f"gm/ID 11.73 /V, ID -1.6%, gm/gds +10.4%, {EMPTY}",
    "nfet-w10x1-L0.6-vgs1.015": f"gm/ID 8.05 /V, ID +6.2%, gm/gds -5.8%, {EDGE}",
    "nfet-w10x1-L0.6-vgs0.935": f"gm/ID 11.44 /V, ID +7.1%, gm/gds -4.3%, {EDGE}",
    "nfet-w10x1-L0.6-vgs0.865": f"gm/ID 15.04 /V, ID +7.6%, gm/gds -1.7%, {EDGE}",
    "nfet-w10x1-L0.8-vgs1.195": f"gm/ID 4.55 /V, ID +0.1%, gm/gds +10.5%, {EMPTY}",
    "nfet-w10x1-L0.825-vgs1.195": f"gm/ID 4.56 /V, ID +0.1%, gm/gds +10.1%, {EMPTY}",
    "nfet-w17.5x1-L0.55-vgs0.865": f"gm/ID 14.88 /V, ID +5.7%, gm/gds -0.3%, {EDGE}",
    "nfet-w17.5x1-L0.6-vgs1.015": f"gm/ID 8.06 /V, ID +6.2%, gm/gds -6.1%, {EDGE}",
    "nfet-w17.5x1-L0.6-vgs0.935": f"gm/ID 11.46 /V, ID +7.6%, gm/gds -4.4%, {EDGE}",
    "nfet-w17.5x1-L0.6-vgs0.865": f"gm/ID 15.06 /V, ID +10.0%, gm/gds -1.5%, {EDGE}",
    "nfet-w17.5x1-L0.8-vgs1.195": f"gm/ID 4.55 /V, ID +0.8%, gm/gds +17.1%, {EMPTY}",
    "nfet-w17.5x1-L0.8-vgs1.025": f"gm/ID 8.05 /V, ID +0.8%, gm/gds +16.5%, {EMPTY}",
    "nfet-w17.5x1-L0.8-vgs0.945": f"gm/ID 11.40 /V, ID +0.7%, gm/gds +15.4%, {EMPTY}",
    "nfet-w17.5x1-L0.8-vgs0.875": f"gm/ID 15.27 /V, ID +0.2%, gm/gds +13.6%, {EMPTY}",
    "nfet-w17.5x1-L0.825-vgs1.205": f"gm/ID 4.44 /V, ID +0.7%, gm/gds +17.8%, {EMPTY}",
    "nfet-w17.5x1-L0.825-vgs1.025": f"gm/ID 8.05 /V, ID +0.7%, gm/gds +17.6%, {EMPTY}",
    "nfet-w17.5x1-L0.825-vgs0.945": f"gm/ID 11.38 /V, ID +0.6%, gm/gds +16.4%, {EMPTY}",
    "nfet-w17.5x1-L0.825-vgs0.875": f"gm/ID 15.26 /V, ID +0.1%, gm/gds +14.7%, {EMPTY}",
    "nfet-w17.5x1-L0.85-vgs1.205": f"gm/ID 4.45 /V, ID +0.6%, gm/gds +17.8%, {EMPTY}",
    "nfet-w17.5x1-L0.85-vgs1.025": f"gm/ID 8.05 /V, ID +0.7%, gm/gds +17.9%, {EMPTY}",
    "nfet-w17.5x1-L0.85-vgs0.945": f"gm/ID 11.37 /V, ID +0.6%, gm/gds +16.8%, {EMPTY}",
    "nfet-w17.5x1-L0.85-vgs0.875": f"gm/ID 15.25 /V, ID +0.0%, gm/gds +15.1%, {EMPTY}",
    "nfet-w17.5x1-L0.9-vgs1.205": f"gm/ID 4.47 /V, ID +0.4%, gm/gds +15.6%, {EMPTY}",
    "nfet-w17.5x1-L0.9-vgs1.025": f"gm/ID 8.04 /V, ID +0.5%, gm/gds +16.0%, {EMPTY}",
    "nfet-w17.5x1-L0.9-vgs0.945": f"gm/ID 11.34 /V, ID +0.4%, gm/gds +15.2%, {EMPTY}",
    "nfet-w17.5x1-L0.9-vgs0.875": f"gm/ID 15.23 /V, ID -0.0%, gm/gds +13.8%, {EMPTY}",
    "nfet-w17.5x1-L0.95-vgs1.025": f"gm/ID 8.03 /V, ID +0.3%, gm/gds +10.2%, {EMPTY}",
    "pfet-w2x1-L0.55-vgs1.035": f"gm/ID 11.70 /V, ID -5.8%, gm/gds -11.0%, {EDGE}",
    "pfet-w2x1-L0.55-vgs0.965": f"gm/ID 15.00 /V, ID -6.5%, gm/gds -10.2%, {EDGE}",
    "pfet-w2x1-L0.6-vgs1.145": f"gm/ID 8.00 /V, ID -6.9%, gm/gds +0.8%, {EDGE}",
    "pfet-w2x1-L0.6-vgs1.055": f"gm/ID 11.65 /V, ID -9.1%, gm/gds -0.0%, {EDGE}",
    "pfet-w2x1-L0.6-vgs0.985": f"gm/ID 14.86 /V, ID -5.1%, gm/gds +3.3%, {EDGE}",
    "pfet-w5x1-L0.55-vgs1.165": f"gm/ID 7.91 /V, ID -1.6%, gm/gds -11.4%, {EDGE}",
    "pfet-w5x1-L0.55-vgs1.075": f"gm/ID 11.49 /V, ID -3.6%, gm/gds -12.7%, {EDGE}",
    "pfet-w5x1-L0.55-vgs1.005": f"gm/ID 14.80 /V, ID -4.3%, gm/gds -12.4%, {EDGE}",
    "pfet-w5x1-L0.6-vgs1.085": f"gm/ID 11.58 /V, ID -5.3%, gm/gds +2.2%, {EDGE}",
    "pfet-w5x1-L0.8-vgs1.055": f"gm/ID 14.83 /V, ID +0.8%, gm/gds +11.6%, {EMPTY}",
    "pfet-w5x1-L0.825-vgs1.055": f"gm/ID 15.01 /V, ID +0.6%, gm/gds +12.4%, {EMPTY}",
    "pfet-w5x1-L0.85-vgs1.055": f"gm/ID 15.18 /V, ID +0.4%, gm/gds +12.8%, {EMPTY}",
    "pfet-w5x1-L0.9-vgs1.065": f"gm/ID 14.98 /V, ID +0.1%, gm/gds +11.1%, {EMPTY}",
    "pfet-w10x1-L0.55-vgs1.175": f"gm/ID 7.98 /V, ID -0.2%, gm/gds -10.9%, {EDGE}",
    "pfet-w10x1-L0.55-vgs1.085": f"gm/ID 11.65 /V, ID -1.8%, gm/gds -11.9%, {EDGE}",
    "pfet-w10x1-L0.55-vgs1.015": f"gm/ID 14.98 /V, ID -2.5%, gm/gds -11.4%, {EDGE}",
    "pfet-w10x1-L0.8-vgs1.215": f"gm/ID 7.95 /V, ID +0.8%, gm/gds +10.3%, {EMPTY}",
    "pfet-w10x1-L0.8-vgs1.125": f"gm/ID 11.65 /V, ID +1.4%, gm/gds +14.7%, {EMPTY}",
    "pfet-w10x1-L0.8-vgs1.055": f"gm/ID 15.02 /V, ID +3.2%, gm/gds +19.0%, {EMPTY}",
    "pfet-w10x1-L0.825-vgs1.215": f"gm/ID 8.09 /V, ID +0.7%, gm/gds +10.6%, {EMPTY}",
    "pfet-w10x1-L0.825-vgs1.135": f"gm/ID 11.39 /V, ID +1.1%, gm/gds +15.0%, {EMPTY}",
    "pfet-w10x1-L0.825-vgs1.065": f"gm/ID 14.82 /V, ID +2.3%, gm/gds +20.0%, {EMPTY}",
    "pfet-w10x1-L0.85-vgs1.135": f"gm/ID 11.59 /V, ID +0.9%, gm/gds +15.2%, {EMPTY}",
    "pfet-w10x1-L0.85-vgs1.065": f"gm/ID 15.07 /V, ID +1.8%, gm/gds +20.9%, {EMPTY}",
    "pfet-w10x1-L0.9-vgs1.145": f"gm/ID 11.45 /V, ID +0.6%, gm/gds +13.0%, {EMPTY}",
    "pfet-w10x1-L0.9-vgs1.075": f"gm/ID 15.03 /V, ID +0.9%, gm/gds +18.8%, {EMPTY}",
    "pfet-w10x1-L0.95-vgs1.085": f"gm/ID 14.91 /V, ID +0.3%, gm/gds +11.9%, {EMPTY}",
    "pfet-w17.5x1-L0.55-vgs1.175": f"gm/ID 8.09 /V, ID +0.2%, gm/gds -11.2%, {EDGE}",
    "pfet-w17.5x1-L0.55-vgs1.095": f"gm/ID 11.35 /V, ID -1.1%, gm/gds -12.1%, {EDGE}",
    "pfet-w17.5x1-L0.55-vgs1.015": f"gm/ID 15.18 /V, ID -1.5%, gm/gds -11.7%, {EDGE}",
    "pfet-w17.5x1-L0.8-vgs1.215": f"gm/ID 7.98 /V, ID +1.1%, gm/gds +10.3%, {EMPTY}",
    "pfet-w17.5x1-L0.8-vgs1.125": f"gm/ID 11.70 /V, ID +1.8%, gm/gds +14.7%, {EMPTY}",
    "pfet-w17.5x1-L0.8-vgs1.055": f"gm/ID 15.06 /V, ID +4.0%, gm/gds +19.0%, {EMPTY}",
    "pfet-w17.5x1-L0.825-vgs1.215": f"gm/ID 8.16 /V, ID +1.0%, gm/gds +10.7%, {EMPTY}",
    "pfet-w17.5x1-L0.825-vgs1.135": f"gm/ID 11.49 /V, ID +1.4%, gm/gds +15.1%, {EMPTY}",
    "pfet-w17.5x1-L0.825-vgs1.065": f"gm/ID 14.93 /V, ID +2.9%, gm/gds +20.1%, {EMPTY}",
    "pfet-w17.5x1-L0.85-vgs1.225": f"gm/ID 7.98 /V, ID +0.9%, gm/gds +10.1%, {EMPTY}",
    "pfet-w17.5x1-L0.85-vgs1.135": f"gm/ID 11.74 /V, ID +1.2%, gm/gds +15.4%, {EMPTY}",
    "pfet-w17.5x1-L0.85-vgs1.065": f"gm/ID 15.23 /V, ID +2.2%, gm/gds +21.1%, {EMPTY}",
    "pfet-w17.5x1-L0.9-vgs1.145": f"gm/ID 11.69 /V, ID +0.7%, gm/gds +13.3%, {EMPTY}",
    "pfet-w17.5x1-L0.9-vgs1.085": f"gm/ID 14.80 /V, ID +0.9%, gm/gds +18.2%, {EMPTY}",
    "pfet-w17.5x1-L0.95-vgs1.095": f"gm/ID 14.76 /V, ID +0.3%, gm/gds +11.6%, {EMPTY}",
}


class PointsError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    kind: str
    width: float
    fingers: int
    length: float
    vds: float
    vsb: float
    vgs: float
    id_per_um: float
    gm: float
    gds: float
    gm_id: float

    @property
    def name(self):
        return f"{self.kind}-w{self.width:g}x{self.fingers}-L{self.length:g}-vgs{self.vgs:.3f}"


def read_points(path):
    """The points of the generated file, refused whole where any line is garbled."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PointsError(f"{path} is missing; `{GENERATOR}` writes it")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# Generated by `{GENERATOR}`"):
        raise PointsError(f"{path} does not begin with the line that names `{GENERATOR}`")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise PointsError(f"{path} line 2 is not the header {','.join(COLUMNS)}")

    points = []
    for number, row in enumerate(rows[1:], start=3):
        where = f"{path} line {number}"
        if len(row) != len(COLUMNS):
            raise PointsError(f"{where} has {len(row)} fields, not {len(COLUMNS)}")
        if row[0] not in KINDS:
            raise PointsError(f"{where} names device {row[0]!r}, not {' or '.join(KINDS)}")
        try:
            values = [float(value) for value in row[1:]]
        except ValueError:
            raise PointsError(f"{where} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise PointsError(f"{where} holds a field that is not finite")
        point = Point(row[0], values[0], int(values[1]), *values[2:])
        if point.fingers != values[1] or min(point.fingers, point.width, point.length, point.vds, point.vgs,
                                             point.id_per_um, point.gm, point.gds) <= 0 or point.vsb < 0:
            raise PointsError(f"{where} holds fingers that are not whole, or a size or bias that is not positive")

        # check gm/ID against its own columns, which a line cut short or merged would break
        ratio = point.gm / (point.id_per_um * point.width * point.fingers)
        if abs(ratio / point.gm_id - 1) > 1e-3:
            raise PointsError(f"{where} gives gm/ID {point.gm_id:g} /V, its gm and ID give {ratio:.5g} /V")
        points.append(point)
    if not points:
        raise PointsError(f"{path} holds no points")
    names = [point.name for point in points]
    if len(set(names)) != len(names):
        raise PointsError(f"{path} holds a point twice")
    return points


def cases():
    try:
        points = read_points(POINTS)
    except PointsError as error:
        return [pytest.param(error, id="unreadable")]
    listed = {name: pytest.mark.xfail(strict=True, reason=reason) for name, reason in MISSES.items()}
    return [pytest.param(point, id=point.name, marks=[listed[point.name]] if point.name in listed else [])
            for point in points]


@pytest.fixture(scope="module")
def library():
    block = block_file.load(BLOCK, ROOT)
    widths = {kind: [float(width) for width in apf.widths(block, kind)] for kind in KINDS}
    library = Library(TABLES, JOBS, full_widths=widths)
    for kind in KINDS:
        for width in widths[kind]:
            library.need(kind, CORNER, TEMPERATURE, width, SWEPT)
    library.build()
    return library


# Against ngspice

@pytest.mark.parametrize("point", cases())
def test_lookup_holds_between_nodes(library, point):
    if isinstance(point, PointsError):
        pytest.fail(str(point))
    assert point.width in library.full_widths[point.kind], f"{point.name}: {point.width:g} um is not a search width"
    table = library.table(point.kind, CORNER, TEMPERATURE, point.width, SWEPT)
    found = table.at(point.gm_id, point.length, point.vds, point.vsb)
    current = found.id_per_um / point.id_per_um - 1
    gain = found.gm_gds / (point.gm / point.gds) - 1
    print(f"{point.name}: gm/ID {point.gm_id:.2f} /V, ID/W {found.id_per_um:.4e} against {point.id_per_um:.4e} A/um "
          f"({current:+.1%}), gm/gds {found.gm_gds:.1f} against {point.gm / point.gds:.1f} ({gain:+.1%})")
    assert abs(current) <= CURRENT
    assert abs(gain) <= GAIN


def test_every_listed_miss_is_a_point():
    names = {point.name for point in read_points(POINTS)}
    unknown = sorted(set(MISSES) - names)
    print(f"{len(MISSES)} listed misses of {len(names)} points")
    assert not unknown, f"listed misses that the points file does not hold: {', '.join(unknown)}"


# Length bins that the lookup holds

def kit_length_edges(kind):
    """The edges (um) of the length bins of a device's binned models in the kit's tt section."""
    model = tables.DEVICES[kind]
    for path in tables.model_files(tables.kit_root().joinpath(*tables.LIBRARY), CORNER):
        text = path.read_text(errors="replace")
        found = re.search(rf"^\.subckt\s+{model}\s", text, re.M)
        if not found:
            continue
        body = "\n".join(tempco.logical_lines(text[found.start():text.find(".ends", found.start())]))
        name = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", body, re.M | re.I)[1]
        edges = set()
        for line in body.splitlines():
            if re.match(rf"^\.model\s+{re.escape(name)}\.\d+\s", line, re.I):
                values = {key.lower(): value for key, value in kit.PARAM.findall(line)}
                edges |= {round(float(values["lmin"]) * 1e6, 6), round(float(values["lmax"]) * 1e6, 6)}
        return tuple(sorted(edges))
    pytest.fail(f"the kit's {CORNER} section has no subckt {model}")


@pytest.mark.parametrize("kind", KINDS)
def test_length_bins_are_the_kits(kind):
    edges = kit_length_edges(kind)
    print(f"{kind}: the kit's length bins meet at {', '.join(f'{edge:g}' for edge in edges)} um")
    assert edges == LENGTH_BINS


# What the test refuses

def test_a_missing_points_file_fails(tmp_path):
    with pytest.raises(PointsError, match="is missing"):
        read_points(tmp_path / "lookup_points.csv")


@pytest.mark.parametrize("edit, named", [
    pytest.param(lambda line: line.replace(",1.2,0,", ",1.2,0", 1), "fields, not 11", id="field"),
    pytest.param(lambda line: line.replace("nfet", "nfett", 1), "names device 'nfett'", id="device"),
    pytest.param(lambda line: line.replace(",1.2,", ",x,", 1), "not a number", id="text"),
    pytest.param(lambda line: line.replace(",1.2,", ",nan,", 1), "not finite", id="nan"),
    pytest.param(lambda line: line.rsplit(",", 1)[0] + ",99", "its gm and ID give", id="ratio"),
])
def test_a_garbled_line_fails(tmp_path, edit, named):
    lines = POINTS.read_text().splitlines()
    lines[10] = edit(lines[10])
    path = tmp_path / "lookup_points.csv"
    path.write_text("\n".join(lines) + "\n")
    print(f"line 11 reads {lines[10]}")
    with pytest.raises(PointsError, match=f"line 11 .*{named}"):
        read_points(path)


def test_a_file_without_its_generated_line_fails(tmp_path):
    path = tmp_path / "lookup_points.csv"
    path.write_text("\n".join(POINTS.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(PointsError, match="does not begin"):
        read_points(path)


@pytest.mark.parametrize("contents, named", [(None, "no table"), (b"not a table", "not a readable table")])
def test_a_missing_or_garbled_table_fails(tmp_path, contents, named):
    # garble both tables that could serve, the one with noise and the one without
    for name in ("nfet_tt_27_w2.npz", "nfet_tt_27_w2_dc.npz"):
        if contents is not None:
            (tmp_path / name).write_bytes(contents)
    library = Library(str(tmp_path), 1, full_widths={"nfet": (2.0,)})
    with pytest.raises(TableError, match=named):
        library.table("nfet", CORNER, TEMPERATURE, 2.0, SWEPT)
