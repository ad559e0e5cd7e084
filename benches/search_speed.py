#!/usr/bin/env python3
"""Speed of a design's judgement and of the bias sizing"""

import argparse
import dataclasses
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whichwidth import apf, block as block_file, search, sizes as sizes_file  # noqa: E402
from whichwidth.library import Library  # noqa: E402
from whichwidth.lookup import OutOfTable  # noqa: E402


def perturbations(sizes):
    """The committed sizes with each core device's fingers one fewer and one more."""
    found = []
    for name in apf.CORE:
        for step in (-1, 1):
            fingers = int(sizes[f"{name}_nf"]) + step
            if fingers >= 1:
                found.append((f"{name} {fingers} fingers", {**sizes, f"{name}_nf": fingers}))
    return found


def main():
    parser = argparse.ArgumentParser(description="Time Evaluator.shortfalls on perturbed sizes and the bias sizing.")
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"), help="folder of the gm/ID tables")
    parser.add_argument("--sizes", default=str(ROOT / "sizes" / "apf.tcl"), help="the sizes to perturb")
    parser.add_argument("--core", default=str(ROOT / "tests" / "cases" / "hand_core.tcl"),
                        help="the core that the bias is sized around")
    parser.add_argument("--search", action="store_true", help="also time the whole search of the core and bias")
    args = parser.parse_args()

    block = block_file.load(ROOT / "blocks" / "apf.toml", ROOT)
    full = {"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")}
    library = Library(args.tables, 1, report=print, full_widths=full)
    sizes = sizes_file.read(args.sizes)
    designs = perturbations(sizes)

    # build every table that the run reads, outside the times
    for _, design in [("committed", sizes), *designs]:
        apf.need_all(block, library, design)
    sizer = apf.Sizer(block, library, report=lambda line: None)
    sizer.tables_needed(dict(block.sizes))
    library.build()

    # judge the committed sizes once, which loads the tables and solves the bias
    evaluator = apf.Evaluator(block, library)
    start = time.perf_counter()
    first = search.worst(evaluator.shortfalls(sizes, every=True))
    print(f"first design: {time.perf_counter() - start:.2f} s, worst {first}", flush=True)

    # judge the perturbed designs, which share the bias
    # Judging every constraint can raise where the mismatch response has no fp, so such a design
    # is counted as judged and its error printed.
    start = time.perf_counter()
    for label, design in designs:
        try:
            worst = search.worst(evaluator.shortfalls(design, every=True))
            verdict = "met" if worst.met else str(worst)
        except (apf.DesignError, OutOfTable) as error:
            verdict = f"refused ({error})"
        print(f"  {label}: {verdict}", flush=True)
    seconds = time.perf_counter() - start
    print(f"shortfalls: {len(designs)} designs in {seconds:.2f} s, {len(designs) / seconds:.1f} designs per second")

    # size the bias around the kept core with a fresh sizer
    core = sizes_file.read(args.core)
    kept = dataclasses.replace(block, core={key: core[key] for key in block_file.CORE_SIZES})
    apf.need_all(kept, library, {**sizes, **kept.core})
    library.build()
    sizer = apf.Sizer(kept, library, report=lambda line: None)
    start = time.perf_counter()
    chosen = sizer.size_bias_only()
    seconds = time.perf_counter() - start
    print(f"bias sizing: {seconds:.2f} s, {sizer.checks} designs checked, M14 of {int(chosen['m14_count'])} units, "
          f"R1 {int(chosen['r1_count'])} x {chosen['r1_l']:g} um, copies of {int(chosen['m16_nf'])} fingers")
    if not args.search:
        return

    # search the core and the bias from every start of the block, with a fresh library
    library = Library(args.tables, 1, report=print, full_widths=full)
    sizer = apf.Sizer(block, library, report=print)
    sizer.tables_needed(dict(block.sizes))
    library.build()
    start = time.perf_counter()
    sizer.size()
    seconds = time.perf_counter() - start
    print(f"search: {seconds:.1f} s, {sizer.checks} designs checked, {sizer.checks / seconds:.1f} designs per second")


if __name__ == "__main__":
    main()
