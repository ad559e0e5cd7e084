#!/usr/bin/env python3
"""Crossings beside the tool's predictions"""

import argparse
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whichwidth.ngspice import SimulationError, read_figures  # noqa: E402

# Figures of each crossing: simulated key, predicted key or keys (the larger edge), unit
FIGURES = (("fp", "ac.fp_khz", ("fp_khz",), "kHz"),
           ("gain error", "ac.gain_err_db", ("error_100hz_db", "error_5mhz_db"), "dB"),
           ("supply", "dc.idd_ua", ("supply_ua",), "uA"))


class CrossingsError(Exception):
    pass


def predicted_crossings(path):
    """The tool's figures of every crossing, from the JSON of whichwidth predict --crossings."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise CrossingsError(f"{path} is not JSON ({error})") from None
    found = data.get("crossings") if isinstance(data, dict) else None
    if not isinstance(found, dict) or not found:
        raise CrossingsError(f"{path} holds no crossings; run whichwidth predict with --crossings")
    return found


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingsError(f"{where} is {value!r}, not a number")
    return float(value)


def rows(run, predicted):
    """One row per crossing: each figure simulated and predicted."""
    table = []
    for corner, figures in predicted.items():
        try:
            simulated = read_figures(run, ("ac", "dc"), corner)
        except SimulationError as error:
            raise CrossingsError(str(error)) from None
        row = {"corner": corner}
        for name, key, keys, _ in FIGURES:
            values = [number(figures.get(item), f"the prediction's {item} at {corner}") for item in keys]
            row[name] = (simulated[key], max(values))
        table.append(row)
    return table


def lines(table):
    header = ["corner"] + [f"{name} ({unit}): ngspice, tool" for name, _, _, unit in FIGURES]
    cells = [header]
    for row in table:
        cells.append([row["corner"]] + [f"{row[name][0]:.3f}, {row[name][1]:.3f}" for name, _, _, _ in FIGURES])
    widths = [max(len(line[index]) for line in cells) for index in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the crossings of make crossings beside the tool's "
                                                 "predictions of them.")
    parser.add_argument("run", help="the output folder of signoff sim, such as build/crossings")
    parser.add_argument("predicted", help="the JSON of whichwidth predict --crossings")
    args = parser.parse_args(argv)
    try:
        table = rows(pathlib.Path(args.run), predicted_crossings(args.predicted))
    except CrossingsError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 2
    for line in lines(table):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
