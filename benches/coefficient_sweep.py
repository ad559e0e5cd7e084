#!/usr/bin/env python3
"""R1 coefficient sweep"""

import argparse
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whichwidth import apf, bias, block as block_file  # noqa: E402
from whichwidth.library import Library  # noqa: E402
from whichwidth.tables import TableError  # noqa: E402

VARIANT = """base = "blocks/apf.toml"
core = "{core}"

[bias]
r1_materials = ["sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_generic_nd__hv"]
r1_widths = [0.69, 0.69]
r1_coefficient_ppm = {coefficient}
"""


def spread(evaluator, sizes, names):
    """fp after extraction at each named corner, and the lowest and highest of them."""
    found = {name: evaluator.corner_figures(sizes, name, extracted=True)["fp_khz"] for name in names}
    low = min(found, key=found.get)
    high = max(found, key=found.get)
    return found, low, high


def main(argv):
    parser = argparse.ArgumentParser(description="Predict fp over the crossings for R1 of each coefficient.")
    parser.add_argument("coefficients", type=float, nargs="+", help="first-order coefficients of R1, ppm/K")
    parser.add_argument("--core", default="sizes/apf.tcl", help="the core that the bias is sized around")
    parser.add_argument("--crossings", default="signoff/crossings.toml")
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args(argv)

    try:
        crossings = block_file.crossings(ROOT / args.crossings)
    except block_file.BlockError as error:
        print(f"coefficient_sweep: {error}", file=sys.stderr)
        return 2
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for coefficient in args.coefficients:
            # Size the bias for this coefficient around the kept core
            path = pathlib.Path(folder) / f"sweep_{len(rows)}.toml"
            path.write_text(VARIANT.format(core=args.core, coefficient=coefficient))
            try:
                block = block_file.load(path, ROOT)
                library = Library(args.tables, 1, report=lambda line: None,
                                  full_widths={kind: apf.widths(block, kind) for kind in ("nfet", "pfet")})
                sizer = apf.Sizer(block, library, report=lambda line: None)
                sizes = sizer.size()
            except (bias.BiasError, apf.search.Infeasible) as error:
                print(f"coefficient_sweep: {coefficient:g} ppm/K gives no bias: {error}", flush=True)
                rows.append((coefficient, None, "", None, "", None, None))
                continue
            except (block_file.BlockError, TableError) as error:
                print(f"coefficient_sweep: {error}", file=sys.stderr)
                return 2

            # Predict fp at every crossing
            sizer.evaluator.crossings = crossings
            for process, temperature, *_ in crossings.values():
                apf.need(library, sizes, process, temperature)
            library.build("coefficient_sweep")
            found, low, high = spread(sizer.evaluator, sizes, crossings)
            supply = max(sizer.evaluator.supply_hot(sizes, sizer.evaluator.operating(sizes, "tt_27c")).values())
            rows.append((coefficient, found[low], low, found[high], high, found[high] / found[low], supply * 1e6))
            print(f"coefficient_sweep: {coefficient:g} ppm/K: fp {found[low]:.1f} kHz ({low}) to {found[high]:.1f} kHz "
                  f"({high}), {found[high] / found[low]:.3f} to 1, supply {supply * 1e6:.1f} uA", flush=True)

    # Report the table
    print("| coefficient (ppm/K) | lowest fp (kHz) | at | highest fp (kHz) | at | span | supply at 125 C, low R (uA) |")
    print("| ---: | ---: | --- | ---: | --- | ---: | ---: |")
    for coefficient, low, low_at, high, high_at, ratio, supply in rows:
        if low is None:
            print(f"| {coefficient:g} | no bias can be drawn | | | | | |")
            continue
        print(f"| {coefficient:g} | {low:.1f} | {low_at} | {high:.1f} | {high_at} | {ratio:.3f} | {supply:.1f} |")
    drawn = [row for row in rows if row[1] is not None]
    if not drawn:
        print("coefficient_sweep: no coefficient gives a bias", file=sys.stderr)
        return 1
    best = min(drawn, key=lambda row: row[5])
    print(f"coefficient_sweep: least span {best[5]:.3f} to 1 at {best[0]:g} ppm/K")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
