#!/usr/bin/env python3
"""apf schematic generator"""

import argparse
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
SIZES = HERE.parent / "sizes" / "apf.tcl"
COMMAND = "python3 xschem/draw.py"
PER_ROW = 8
PITCH_X = 300
PITCH_Y = 240
STUB = 20

# Pin places of the symbols, with the way a wire leaves each pin
SYMBOLS = {
    "nfet": "sky130_fd_pr/nfet_g5v0d10v5.sym",
    "pfet": "sky130_fd_pr/pfet_g5v0d10v5.sym",
    "res": "sky130_fd_pr/res_xhigh_po.sym",
    "ndres": "sky130_fd_pr/res_generic_nd.sym",
    "cap": "sky130_fd_pr/cap_mim_m3_1.sym",
}
PINS = {
    "nfet": {"D": (20, -30, "up"), "G": (-20, 0, "left"), "S": (20, 30, "down"), "B": (20, 0, "right")},
    "pfet": {"S": (20, -30, "up"), "G": (-20, 0, "left"), "D": (20, 30, "down"), "B": (20, 0, "right")},
    "res": {"P": (0, -30, "up"), "M": (0, 30, "down"), "B": (-20, 0, "left")},
    "ndres": {"P": (0, -30, "up"), "M": (0, 30, "down"), "B": (-20, 0, "left")},
    "cap": {"c0": (0, -30, "up"), "c1": (0, 30, "down")},
    "apf_core": {"IN": (-100, -20, "left"), "OUT": (100, -20, "right"), "VB": (-100, 20, "left"),
                 "VCG": (-100, 40, "left"), "VDD": (0, -80, "up"), "VSS": (0, 80, "down")},
    "ptat_bias": {"VB": (100, -20, "right"), "VCG": (100, 20, "right"), "VDD": (0, -60, "up"),
                  "VSS": (0, 60, "down")},
}
STEP = {"up": (0, -STUB), "down": (0, STUB), "left": (-STUB, 0), "right": (STUB, 0)}

PORTS = {
    "apf_core": ["IN", "OUT", "VB", "VCG", "VDD", "VSS"],
    "ptat_bias": ["VB", "VCG", "VDD", "VSS"],
    "apf": ["IN", "OUT", "VDD", "VSS"],
}

# Devices of each cell by group: name, kind, drain, gate, source, size prefix
# Repeated instances take a letter after the name, or their number in place of a #. A list in
# place of a device is a series chain whose parts may have no segments (see series).
CORE = {
    "Input pair and tail": [
        ("M0", "nfet", "d0", "VCG", "IN", "m0"),
        ("M1", "nfet", "d1", "VCG", "IN", "m1"),
        ("M4", "nfet", "IN", "VB", "VSS", "m4"),
        ("M5", "nfet", "OUT", "VB", "VSS", "m5"),
    ],
    "Wideband mirrors": [
        ("M2", "pfet", "d0", "d0", "VDD", "m2"),
        ("M3", "pfet", "d3", "d0", "VDD", "m3"),
        ("M6", "nfet", "d3", "d3", "VSS", "m6"),
        ("M7", "nfet", "OUT", "d3", "VSS", "m7"),
    ],
    "Capacitor node": [
        ("M8", "pfet", "d1", "d1", "VDD", "m8"),
        ("M9", "pfet", "OUT", "d1", "VDD", "m9"),
    ],
    "Pole capacitor, top plate d1": [
        ("C#", "cap", "d1", "", "VDD", "c"),
    ],
}

BIAS = {
    "PTAT core": [
        ("M13", "nfet", "ng", "ng", "VSS", "m13"),
        ("M14", "nfet", "pg", "ng", "nr", "m14"),
        ("M15", "pfet", "ng", "pg", "VDD", "m15"),
        ("M16", "pfet", "pg", "pg", "VDD", "m16"),
        [
            ("R1", "res", "nr", "", "rm", "r1"),
            ("R1N", "ndres", "rm", "", "VSS", "r1n"),
        ],
    ],
    "VB copy, diode and low-pass": [
        ("M12", "pfet", "vbr", "pg", "VDD", "m12"),
        ("M11", "nfet", "vbr", "vbr", "VSS", "m11"),
        ("R2", "res", "vbr", "", "VB", "r2"),
        ("C2", "cap", "VB", "", "VSS", "c2"),
    ],
    "VCG copy and diode stack": [
        ("M17", "pfet", "VCG", "pg", "VDD", "m17"),
        ("M18", "nfet", "VCG", "VCG", "vs", "m18"),
        ("M19", "nfet", "vs", "vs", "VSS", "m19"),
        ("C3", "cap", "VCG", "", "VSS", "c3"),
    ],
    "Start-up": [
        ("M20", "nfet", "pg", "su", "VSS", "m20"),
        ("M21", "nfet", "su", "VB", "VSS", "m21"),
        ("M22", "pfet", "su", "VCG", "VDD", "m22"),
    ],
}

MODELS = {"res": "res_xhigh_po", "ndres": "res_generic_nd__hv"}

MOS_TEMPLATE = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


def read_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        if match := re.match(r"\s*set\s+(\w+)\s+(\S+)\s*$", line):
            sizes[match[1]] = match[2]
    return sizes


def count(sizes, prefix, default="1", least=1):
    """How many repeated instances a device has, default where the sizes give no count."""
    text = sizes.get(f"{prefix}_count", default)
    if not re.fullmatch(r"\d+", text) or int(text) < least:
        sys.exit(f"draw: {prefix}_count in {SIZES.name} is {text}, not a whole number of at least {least}")
    return int(text)


def series(parts, sizes):
    """The parts of a chain that have segments, rewired end to end.

    The first part is always in the sizes. A later part that the sizes do not count has no
    segments, so that sizes files written before the part existed still draw.
    """
    counts = [count(sizes, part[5], "1" if index == 0 else "0", 0) for index, part in enumerate(parts)]
    kept = [part for part, total in zip(parts, counts) if total]
    if not kept:
        names = " and ".join(f"{part[5]}_count" for part in parts)
        sys.exit(f"draw: {names} in {SIZES.name} are all 0, so {parts[0][0]} has no segments")
    ends = [parts[0][2], *(part[4] for part in kept[:-1]), parts[-1][4]]
    return [(name, kind, ends[index], gate, ends[index + 1], prefix)
            for index, (name, kind, _, gate, _, prefix) in enumerate(kept)]


def letters(index):
    """A, B, ..., Z, AA, AB, ... for the repeated instances of a device."""
    name = ""
    index += 1
    while index:
        index, rest = divmod(index - 1, 26)
        name = chr(ord("A") + rest) + name
    return name


def size(*names):
    return f'"tcleval([apf_size {" ".join(names)}])"'


def instances(entry, sizes):
    """One row per instance: name, kind, {pin: net}, properties."""
    name, kind, drain, gate, source, prefix = entry
    total = count(sizes, prefix)
    rows = []
    for index in range(total):
        if "#" in name:
            label = name.replace("#", str(index + 1))
        else:
            label = name + letters(index) if total > 1 else name
        if kind in ("nfet", "pfet"):
            bulk = "VSS" if kind == "nfet" else "VDD"
            nets = {"D": drain, "G": gate, "S": source, "B": bulk}
            properties = "\n".join([
                f"name={label}",
                f"L={size(prefix + '_l')}",
                f"W={size(prefix + '_w', prefix + '_nf')}",
                f"nf={size(prefix + '_nf')}",
                "mult=1",
                MOS_TEMPLATE,
                f"model={kind}_g5v0d10v5",
                "spiceprefix=X",
            ])
        elif kind in ("res", "ndres"):
            # Chain the segments from the drain column's net to the source column's net.
            ends = [drain, *(f"{drain}{step}" for step in range(1, total)), source]
            nets = {"M": ends[index], "P": ends[index + 1], "B": "VSS"}
            properties = "\n".join([
                f"name={label}",
                f"W={size(prefix + '_w')}",
                f"L={size(prefix + '_l')}",
                f"model={MODELS[kind]}",
                "spiceprefix=X",
                "mult=1",
            ])
        else:
            nets = {"c0": drain, "c1": source}
            properties = (f"name={label} model=cap_mim_m3_1 W={size(prefix + '_w')} "
                          f"L={size(prefix + '_l')} MF=1 spiceprefix=X")
        rows.append((label, kind, nets, properties))
    return rows


class Sheet:
    """Text of one .sch file: wires, labels and instances."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, scale=0.4):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {scale} {scale} {{}}")

    def pin_label(self, kind, x, y, pin, net):
        dx, dy, way = PINS[kind][pin]
        sx, sy = STEP[way]
        x0, y0 = x + dx, y + dy
        x1, y1 = x0 + sx, y0 + sy
        self.lines.append(f"N {x0} {y0} {x1} {y1} {{lab={net}}}")
        self.labels += 1
        flip = 0 if way == "left" else 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x1} {y1} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def instance(self, symbol, kind, x, y, nets, properties):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{properties}}}")
        for pin, net in nets.items():
            self.pin_label(kind, x, y, pin, net)

    def ports(self, x, y):
        for index, port in enumerate(PORTS[self.cell]):
            self.lines.append(f"C {{devices/iopin.sym}} {x} {y + 40 * index} 0 1 {{name=p{index + 1} lab={port}}}")

    def write(self, title):
        head = [
            "v {xschem version=3.4.7 file_version=1.2",
            f"* Generated by {COMMAND} from its device table and the counts in sizes/apf.tcl.",
            "* Edit the script and run it again. The sizes are read at netlist time through apf_size (xschemrc).",
            "}",
            "G {}",
            "K {}",
            "V {}",
            "S {}",
            "E {}",
        ]
        notes = [
            f"T {{{title}}} -400 -560 0 0 0.6 0.6 {{}}",
            f"T {{Generated by {COMMAND}; sizes from sizes/apf.tcl}} -400 -500 0 0 0.3 0.3 {{}}",
        ]
        return "\n".join(head + notes + self.lines) + "\n"


def draw_cell(cell, groups, sizes, title):
    sheet = Sheet(cell)
    sheet.ports(-360, -400)
    y = -320
    for group, entries in groups.items():
        sheet.text(group, -60, y - 120)
        devices = [part for entry in entries
                   for part in (series(entry, sizes) if isinstance(entry, list) else [entry])]
        rows = [row for entry in devices for row in instances(entry, sizes)]
        for index, (label, kind, nets, properties) in enumerate(rows):
            if index and index % PER_ROW == 0:
                y += PITCH_Y
            x = (index % PER_ROW) * PITCH_X
            sheet.instance(SYMBOLS[kind], kind, x, y, nets, properties)
        y += PITCH_Y + 80
    return sheet.write(title)


def draw_top():
    sheet = Sheet("apf")
    sheet.ports(-360, -400)
    sheet.instance("ptat_bias.sym", "ptat_bias", -80, 0, {port: port for port in PORTS["ptat_bias"]}, "name=xbias")
    sheet.instance("apf_core.sym", "apf_core", 320, 0, {port: port for port in PORTS["apf_core"]}, "name=xcore")
    return sheet.write("apf: all-pass filter core with its PTAT bias")


def main():
    parser = argparse.ArgumentParser(description="Write the apf schematics from the device tables and the counts in sizes/apf.tcl.")
    parser.add_argument("--check", action="store_true", help="fail if a committed schematic differs from what would be written")
    args = parser.parse_args()

    # Read the counts
    if not SIZES.is_file():
        sys.exit(f"draw: {SIZES} is missing")
    sizes = read_sizes(SIZES)

    # Draw the three cells
    sheets = {
        "apf_core": draw_cell("apf_core", CORE, sizes, "apf_core: current-mode first-order all-pass core"),
        "ptat_bias": draw_cell("ptat_bias", BIAS, sizes, "ptat_bias: PTAT bias with VB and VCG outputs"),
        "apf": draw_top(),
    }

    # Write or compare
    stale = []
    for cell, text in sheets.items():
        path = HERE / f"{cell}.sch"
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(path.name)
            continue
        path.write_text(text)
        print(f"draw: wrote xschem/{path.name}")
    if stale:
        sys.exit(f"draw: out of date with the counts in sizes/apf.tcl: {', '.join(stale)}; run {COMMAND}")
    if args.check:
        print("draw: schematics match the counts in sizes/apf.tcl")


if __name__ == "__main__":
    main()
