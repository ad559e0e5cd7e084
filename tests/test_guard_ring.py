# Guard-ring check tests

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "guard_ring.py"
REAL_GDS = ROOT / "build" / "gds" / "ptat_bias.gds"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layouts = load("guard_ring_layout", ROOT / "tests" / "cases" / "guard_ring_layout.py")
Ring = layouts.Ring


def run_check(gds, cell="ptat_bias", python=(sys.executable,)):
    print(f"checking {Path(gds).name} cell {cell}")
    result = subprocess.run([*python, str(CHECK), str(gds), cell],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


# Verdicts on built layouts
VERDICTS = {
    "present": ({}, 0, "guard ring present"),
    "removed": ({"rings": ()}, 1, "no closed p+ substrate tap loop"),
    "tap_gap_one_grid_step": ({"rings": (Ring(tap_gap=True),)}, 1, "no closed p+ substrate tap loop"),
    "licon_pitch_2005nm": ({"rings": (Ring(licon_gap=2.005),)}, 1, "licon1 row has a gap"),
    "licon_pitch_2000nm": ({"rings": (Ring(licon_gap=2.0),)}, 0, "guard ring present"),
    "mcon_pitch_2005nm": ({"rings": (Ring(mcon_gap=2.005),)}, 1, "mcon stitching has a gap"),
    "mcon_pitch_2000nm": ({"rings": (Ring(mcon_gap=2.0),)}, 0, "guard ring present"),
    "li1_cut": ({"rings": (Ring(li1_gap=True),)}, 1, "li1 over its contacts is not one closed loop"),
    "met1_cut": ({"rings": (Ring(met1_gap=True),)}, 1, "no closed met1 loop"),
    "part_of_core": ({"rings": (Ring(partial=True),)}, 1, "(the best encloses 4)"),
    "not_tied_to_vss": ({"rings": (Ring(tie=False),)}, 1, "not connected to VSS"),
    "ring_in_core_rotated": ({"rings": (Ring(inside_core=True),),
                              "placement": layouts.db.Trans(1, False, 40000, 5000)}, 0, "guard ring present"),
    "inner_ring_broken": ({"rings": (Ring(licon_gap=3.0), Ring(grow=3.0))}, 0, "guard ring present"),
    "outer_ring_broken": ({"rings": (Ring(), Ring(grow=3.0, licon_gap=3.0))}, 0, "guard ring present"),
    "both_rings_broken": ({"rings": (Ring(mcon_gap=3.0), Ring(grow=3.0, licon_gap=3.0))}, 1,
                          "mcon stitching has a gap"),
    "diffusion_resistor_inside": ({"diffusion_x": 14.0}, 0, "and 3 resistor bodies"),
    "diffusion_resistor_outside": ({"diffusion_x": 17.5}, 1, "(the best encloses 6)"),
}


@pytest.mark.parametrize("case", VERDICTS)
def test_verdict(tmp_path, case):
    options, status, phrase = VERDICTS[case]
    gds = layouts.build(tmp_path / f"{case}.gds", **options)
    result = run_check(gds)
    assert result.returncode == status
    assert phrase in result.stdout
    verdict = "guard ring present" if status == 0 else "guard ring missing"
    assert result.stdout.strip().splitlines()[-1].startswith(verdict)


# Inputs the check must refuse
def garble(path):
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def scribble(path):
    path.write_text("not a layout\n")


BAD_INPUTS = {
    "missing_file": (None, "ptat_bias", "no such file"),
    "truncated_gds": (garble, "ptat_bias", "cannot read"),
    "text_file": (scribble, "ptat_bias", "not a GDS file"),
    "unknown_cell": (None, "nokit_cell", "no cell nokit_cell"),
    "no_core": ("bias_core", "ptat_bias", "no instance of ptat_core"),
    "no_vss_label": ("VDD", "ptat_bias", "no VSS label"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input(tmp_path, case):
    spoil, cell, phrase = BAD_INPUTS[case]
    gds = tmp_path / f"{case}.gds"
    if case == "no_core":
        layouts.build(gds, core_name=spoil)
    elif case == "no_vss_label":
        layouts.build(gds, net=spoil)
    elif case != "missing_file":
        layouts.build(gds)
        if spoil:
            spoil(gds)
    result = run_check(gds, cell)
    assert result.returncode == 2
    assert phrase in result.stdout
    assert "guard ring missing" not in result.stdout
    assert "guard ring present" not in result.stdout


def test_without_klayout(tmp_path):
    # Start Python without site-packages, so that the klayout package cannot be imported
    gds = layouts.build(tmp_path / "present.gds")
    result = run_check(gds, python=(sys.executable, "-S", "-E", "-s"))
    assert result.returncode == 3
    assert "guard ring" not in result.stdout


# Real layout, built by make layout before the tests run
def real_layout():
    if not REAL_GDS.is_file():
        pytest.fail(f"{REAL_GDS.relative_to(ROOT)} is missing: run make layout before the tests")
    return REAL_GDS


def test_real_layout():
    result = run_check(real_layout())
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == "guard ring present"


# Second method: Magic's node extraction along the ring
MAGIC_PROBE = """\
drc off
gds read {gds}
load {cell}
flatten -nolabels -dotoplabels {cell}_flat
load {cell}_flat
units internal
select top cell
# Erase the pwell that Magic adds under taps when it reads GDS, so that only drawn layers join nets
erase pwell
foreach point {{{points}}} {{
    lassign $point x y
    box values $x $y [expr {{$x + 1}}] [expr {{$y + 1}}]
    select clear
    select area psd,mvpsd,psc,mvpsc
    if {{[lindex [what -list] 0] eq {{}}}} {{
        puts "probe: $x $y no tap"
    }} else {{
        puts "probe: $x $y [getnode]"
    }}
}}
quit -noprompt
"""


def ring_points(gds, cell, step=5.0):
    """Points every step um along each side of the tap loops that enclose a whole ptat_core."""
    db = layouts.db
    guard = load("guard_ring", CHECK)
    layout = guard.read_layout(db, str(gds))
    top = layout.cell(cell)
    placements, core = guard.core_devices(db, layout, top)
    _, loops = guard.tap_loops(db, layout, top)
    around = [loop for loop in loops
              if any((core.transformed(trans) - loop.holes()).is_empty() for trans in placements)]

    # Magic's internal unit is 5 nm after reading the GDS
    grid = int(round(0.005 / layout.dbu))
    points = []
    for loop in around:
        for piece in loop.decompose_convex_to_region(db.Polygon.PO_horizontal).each():
            box = piece.bbox()
            count = max(1, int(max(box.width(), box.height()) * layout.dbu / step))
            for number in range(count):
                share = (number + 0.5) / count
                if box.width() >= box.height():
                    x, y = box.left + share * box.width(), box.center().y
                else:
                    x, y = box.center().x, box.bottom + share * box.height()
                points.append((int(x) // grid, int(y) // grid))
    return points


def magic_nodes(tmp_path, gds, cell="ptat_bias"):
    magic = shutil.which("magic")
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert magic, "magic is not on PATH"
    assert rcfile.is_file(), f"no sky130A magicrc under PDK_ROOT ({rcfile})"
    points = ring_points(gds, cell)
    assert points, "found no tap loop around ptat_core to probe"
    script = Path(tmp_path).resolve() / "probe.tcl"
    script.write_text(MAGIC_PROBE.format(gds=gds, cell=cell,
                                         points=" ".join(f"{{{x} {y}}}" for x, y in points)))
    print(f"probing {len(points)} points of the ring tap with Magic")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=tmp_path, timeout=300)
    lines = [line.split(maxsplit=3)[1:] for line in result.stdout.splitlines() if line.startswith("probe: ")]
    assert result.returncode == 0 and len(lines) == len(points), result.stdout[-2000:] + result.stderr[-2000:]
    names = [fields[2] if len(fields) == 3 else "" for fields in lines]
    print("nets seen by Magic:", sorted(set(names)))
    return names


@pytest.mark.parametrize("case, tied", [("present", True), ("not_tied_to_vss", False)])
def test_magic_tells_tied_ring(tmp_path, case, tied):
    gds = layouts.build(tmp_path / f"{case}.gds", **VERDICTS[case][0])
    names = magic_nodes(tmp_path, gds)
    assert all(name == "VSS" for name in names) == tied
    assert any(name == "VSS" for name in names) == tied


def test_real_ring_is_vss_in_magic(tmp_path):
    names = magic_nodes(tmp_path, real_layout())
    assert set(names) == {"VSS"}
