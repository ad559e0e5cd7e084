#!/usr/bin/env python3
"""Device points between the table nodes"""

import argparse
import csv
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whichwidth import apf, block as block_file, tables  # noqa: E402

OUT = ROOT / "tests" / "cases" / "lookup_points.csv"
COMMAND = "python3 benches/lookup_points.py"
CORNER = "tt"
TEMPERATURE = 27.0
VDS = 1.2
VSB = 0.0
STEP = 0.01

# Lengths between the swept ones. Those up to 0.95 um lie in the kit's short length bins, which hold one
# swept length or none.
LENGTHS = (0.55, 0.6, 0.7, 0.8, 0.825, 0.85, 0.9, 0.95, 1.25, 1.75, 2.5, 3.5, 5.0, 7.0, 10.0, 14.0)
GM_ID = (4.5, 8.0, 11.5, 15.0)

# A device of several fingers, whose whole width lies in another width bin than its fingers
FINGERS = {"nfet": (2.0, 4, 2.5), "pfet": (2.0, 4, 2.5)}

COLUMNS = ("kind", "width_um", "fingers", "length_um", "vds_v", "vsb_v", "vgs_v", "id_per_um_a", "gm_s", "gds_s",
           "gm_id")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


class PointsError(Exception):
    pass


def run(folder, name, deck):
    """Run a deck beside the kit's start-up file and return what it printed."""
    (folder / name).write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PointsError(f"ngspice {name} did not run: {error}") from None
    (folder / name).with_suffix(".log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() if tables.ERROR.search(line)]
    if done.returncode or errors:
        raise PointsError(f"ngspice {name} failed (exit {done.returncode}): {errors[:3]}")
    return done.stdout


def header(library, sign):
    return [f"* {'nfet' if sign > 0 else 'pfet'} points between the table nodes", f'.lib "{library}" {CORNER}',
            f".temp {TEMPERATURE:g}", f"vd d 0 dc {sign * VDS:g}", f"vb b 0 dc {-sign * VSB:g}"]


def gate_voltages(folder, library, kind, width, fingers, lengths):
    """The gate voltage halfway between the two 10 mV steps that bracket each gm/ID, by length."""
    sign = 1 if kind == "nfet" else -1
    model = tables.DEVICES[kind]
    lines = header(library, sign) + ["vg g 0 dc 0", f"eg gs 0 g 0 {sign}"]
    for index, length in enumerate(lengths):
        lines.append(f"x{index} d gs 0 b {model} w={width * fingers:g} l={length:g} nf={fingers}")
    columns = " ".join(f"@m.x{index}.m{model}[{name}]" for index in range(len(lengths)) for name in ("id", "gm"))
    lines += [".control", "set wr_singlescale", f"save all {columns}", f"dc vg 0 {3.3:g} {STEP:g}",
              f"wrdata sweep.txt {columns}", ".endc", ".end"]
    run(folder, "sweep.sp", "\n".join(lines) + "\n")

    # read gm/ID on the branch above its peak
    values = np.loadtxt(folder / "sweep.txt", ndmin=2)
    vgs = values[:, 0]
    found = {}
    for index, length in enumerate(lengths):
        current, gm = np.abs(values[:, 1 + 2 * index]), np.abs(values[:, 2 + 2 * index])
        ratio = np.where(current > 1e-10 * width * fingers, gm / np.maximum(current, 1e-30), 0.0)
        peak = int(np.argmax(ratio))
        for target in GM_ID:
            above = np.nonzero(ratio[peak:] < target)[0]
            if ratio[peak] <= target or not len(above):
                raise PointsError(f"{kind} {width:g} um L {length:g} um never reaches gm/ID {target:g} /V")
            step = peak + int(above[0]) - 1
            found[(length, target)] = round(abs(vgs[step]) + STEP / 2, 6)
    return found


def operating_points(folder, library, kind, width, fingers, gates):
    """One instance per point, each with its own gate, solved in a single op."""
    sign = 1 if kind == "nfet" else -1
    model = tables.DEVICES[kind]
    lines = header(library, sign)
    control = [".control", "set numdgt=12", "op"]
    for index, ((length, _), vgs) in enumerate(gates.items()):
        lines += [f"vg{index} g{index} 0 dc {sign * vgs:.6f}",
                  f"x{index} d g{index} 0 b {model} w={width * fingers:g} l={length:g} nf={fingers}"]
        for name in ("id", "gm", "gds"):
            control += [f"let p{index}_{name} = abs(@m.x{index}.m{model}[{name}])", f"print p{index}_{name}"]
    text = run(folder, "points.sp", "\n".join(lines + control + [".endc", ".end"]) + "\n")
    printed = {match[1].lower(): float(match[2]) for match in map(PRINTED.match, text.splitlines()) if match}

    rows = []
    for index, ((length, _), vgs) in enumerate(gates.items()):
        try:
            current, gm, gds = (printed[f"p{index}_{name}"] for name in ("id", "gm", "gds"))
        except KeyError:
            raise PointsError(f"ngspice printed no figures of {kind} point {index}") from None
        rows.append(dict(kind=kind, width_um=f"{width:g}", fingers=fingers, length_um=f"{length:g}",
                         vds_v=f"{VDS:g}", vsb_v=f"{VSB:g}", vgs_v=f"{vgs:.3f}",
                         id_per_um_a=f"{current / (width * fingers):.6e}", gm_s=f"{gm:.6e}", gds_s=f"{gds:.6e}",
                         gm_id=f"{gm / current:.5f}"))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    arguments = parser.parse_args()
    if not shutil.which("ngspice"):
        raise PointsError("ngspice is not on PATH")
    root = tables.kit_root()
    library = root.joinpath(*tables.LIBRARY)
    block = block_file.load(ROOT / "blocks" / "apf.toml", ROOT)

    # list the devices: every search width at one finger, then the two-finger case
    devices = [(kind, float(width), 1, LENGTHS) for kind in ("nfet", "pfet") for width in apf.widths(block, kind)]
    devices += [(kind, width, fingers, (length,)) for kind, (width, fingers, length) in FINGERS.items()]

    rows = []
    with tempfile.TemporaryDirectory(prefix="lookup_points.") as work:
        folder = pathlib.Path(work)
        tables.write_spiceinit(root, folder)
        for kind, width, fingers, lengths in devices:
            print(f"{kind} {width:g} um x {fingers}: {len(lengths) * len(GM_ID)} points", flush=True)
            gates = gate_voltages(folder, library, kind, width, fingers, lengths)
            rows += operating_points(folder, library, kind, width, fingers, gates)

    # write the points under a line that names this command
    with open(arguments.out, "w", newline="") as handle:
        handle.write(f"# Generated by `{COMMAND}` with {tables.ngspice_version()} and sky130A at {CORNER} "
                     f"{TEMPERATURE:g} C. Do not edit.\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {len(rows)} points to {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except PointsError as error:
        print(f"lookup_points: {error}", file=sys.stderr)
        sys.exit(1)
