#!/usr/bin/env python3
"""Gain-flatness yield of a Monte Carlo run"""

import argparse
import math
import pathlib
import re
import statistics
import sys

SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
FIGURES = ("gain_err_db", "fp_khz")


class YieldError(Exception):
    pass


def read_figures(log):
    """The single value of each figure that a sample printed."""
    if not log.is_file():
        raise YieldError(f"{log} is missing")
    found = {name: [] for name in FIGURES}
    for line in log.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in found:
            continue
        try:
            number = float(value.strip())
        except ValueError:
            raise YieldError(f"{log}: {name} is '{value.strip()}', not a number") from None
        if not math.isfinite(number):
            raise YieldError(f"{log}: {name} is {value.strip()}")
        found[name].append(number)
    for name, values in found.items():
        if len(values) != 1:
            raise YieldError(f"{log} has {len(values)} {name} lines, not one")
    return {name: values[0] for name, values in found.items()}


def read_run(folder, corners=None):
    """Figures of every sample by corner, from a signoff sim output folder."""
    if not folder.is_dir():
        raise YieldError(f"{folder} is not a folder")
    bench = folder / "spec" / "ac"
    if not bench.is_dir():
        bench = folder

    # Collect the sample folders of each corner
    found = {}
    for path in sorted(bench.iterdir()):
        match = SAMPLE.match(path.name)
        if path.is_dir() and match:
            found.setdefault(match["corner"], []).append((int(match["index"]), path))
    if not found:
        raise YieldError(f"{bench} holds no CORNER_sample_N folders")
    for corner in corners or []:
        if corner not in found:
            raise YieldError(f"{bench} holds no samples of {corner}")

    # Read each sample log
    runs = {}
    for corner in corners or sorted(found):
        samples = sorted(found[corner])
        print(f"gain_yield: {corner}, {len(samples)} samples in {bench}", file=sys.stderr)
        runs[corner] = [read_figures(path / "command.log") for _, path in samples]
    return runs


def summary(samples, limit):
    gains = [sample["gain_err_db"] for sample in samples]
    poles = [sample["fp_khz"] for sample in samples]
    mean = statistics.fmean(poles)
    spread = statistics.stdev(poles) / mean if len(poles) > 1 and mean else 0.0
    above = sum(gain > limit for gain in gains)
    return {
        "samples": len(samples), "fp_mean": mean, "fp_spread": spread,
        "fp_low": min(poles), "fp_high": max(poles),
        "gain_low": min(gains), "gain_high": max(gains),
        "above": above, "share": above / len(samples),
    }


def table(results, limit):
    lines = [
        f"| Corner | Samples | σ(fp)/fp | fp (kHz) | gain_err_db | Above {limit:g} dB |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for corner, row in results.items():
        lines.append(
            f"| {corner} | {row['samples']} | {100 * row['fp_spread']:.2f}% "
            f"| {row['fp_low']:.1f} to {row['fp_high']:.1f} "
            f"| {row['gain_low']:.3f} to {row['gain_high']:.3f} "
            f"| {row['above']} ({100 * row['share']:.1f}%) |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="gain_yield.py",
        description="Share of Monte Carlo samples of the ac bench whose gain error exceeds a limit.")
    parser.add_argument("folder", type=pathlib.Path, help="output folder of signoff sim ac --samples N")
    parser.add_argument("--limit", type=float, default=0.5, help="gain error limit in dB (default 0.5)")
    parser.add_argument("--samples", type=int, default=1, help="samples each corner must have")
    parser.add_argument("--corner", help="comma-separated corners that must be present, in print order")
    args = parser.parse_args(argv)
    corners = [name for name in (args.corner or "").split(",") if name]

    # Read and check the run
    try:
        runs = read_run(args.folder, corners)
        for corner, samples in runs.items():
            if len(samples) < args.samples:
                raise YieldError(f"{corner} has {len(samples)} samples, fewer than {args.samples}")
    except YieldError as error:
        print(f"gain_yield: {error}", file=sys.stderr)
        return 2

    # Print one row per corner
    results = {corner: summary(samples, args.limit) for corner, samples in runs.items()}
    print(table(results, args.limit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
