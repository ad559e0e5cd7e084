#!/usr/bin/env python3
"""Bench schematic against the ac bench"""

import argparse
import dataclasses
import os
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whichwidth.ngspice import SimulationError, judged_rows, parse_figures, read_figures, run  # noqa: E402
from whichwidth.tables import KitError, kit_root, write_spiceinit  # noqa: E402

NETLIST = "build/netlist/apf_tb.spice"
OUT = "build/symbol_bench"
CONFIG = "signoff/apf.toml"
CORNER = "tt_27c"
FP_LIMIT = 0.005
GAIN_LIMIT_DB = 0.02
NGSPICE_TIMEOUT = 300
SIGNOFF_TIMEOUT = 600

# ngspice -b exits 0 after most errors, so its log is read as well
FAILURE = re.compile(r"^\s*(error|fatal)\b|^\s*error:|timestep too small|simulation\(s\) aborted|"
                     r"unable to open input file|^\s*undefined parameter|could not find a valid modelname", re.I | re.M)


@dataclasses.dataclass
class Check:
    name: str
    bench: float
    reference: float
    difference: float
    limit: float
    unit: str

    @property
    def passed(self):
        return abs(self.difference) <= self.limit

    def line(self):
        verdict = "within" if self.passed else "PAST"
        return (f"{self.name}: bench {self.bench:.6g}, ac.sp {self.reference:.6g}, "
                f"difference {self.difference:+.4g} {self.unit} ({verdict} ±{self.limit:g} {self.unit})")


def compare(bench, reference):
    """fp as a relative difference and the gain error in dB, bench minus reference."""
    fp_bench, fp_reference = bench["ac.fp_khz"], reference["ac.fp_khz"]
    if fp_reference <= 0:
        raise SimulationError(f"the reference fp is {fp_reference} kHz")
    return [
        Check("fp_khz", fp_bench, fp_reference, 100 * (fp_bench / fp_reference - 1), 100 * FP_LIMIT, "%"),
        Check("gain_err_db", bench["ac.gain_err_db"], reference["ac.gain_err_db"],
              bench["ac.gain_err_db"] - reference["ac.gain_err_db"], GAIN_LIMIT_DB, "dB"),
    ]


def bench_figures(text, source):
    """The ac figures of the bench's ngspice log, refused on any ngspice error."""
    errors = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if errors:
        raise SimulationError(f"{source}: ngspice reported {'; '.join(errors[:3])}")
    return parse_figures("ac", text, source=source)


def run_bench(netlist, folder, say):
    """Run the netlisted bench on one ngspice thread with the kit's start-up file."""
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    try:
        root = kit_root()
    except KitError as error:
        raise SimulationError(str(error)) from None

    # Set up the run folder
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(root, folder)
    deck = folder / netlist.name
    shutil.copyfile(netlist, deck)

    # Run ngspice
    say(f"symbol_bench: ngspice -b {deck.name} in {folder}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log, _ = run(["ngspice", "-b", deck.name], folder, environment, NGSPICE_TIMEOUT, "ngspice on the bench")
    (folder / "run.log").write_text(log)
    return bench_figures(log, str(folder / "run.log"))


def run_reference(folder, say):
    """Run benches/ac.sp through signoff sim on the schematic at tt and 27 C."""
    if not shutil.which("signoff"):
        raise SimulationError("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, "ac", "--corner", CORNER, "--schematic", "--samples", "0", "--out", str(folder)]
    say(f"symbol_bench: {' '.join(command)}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log, status = run(command, ROOT, environment, SIGNOFF_TIMEOUT, "signoff sim", allowed=(0, 1))
    for line in judged_rows(log, status):
        say(f"symbol_bench: {line}")
    figures = read_figures(folder, benches=("ac",), corner=CORNER)

    # Show the resistor scale, which the bench schematic goes without
    scale = re.search(r"^res_body_scale = (\S+)", (folder / "spec" / "ac" / CORNER / "command.log").read_text(), re.M)
    if scale:
        say(f"symbol_bench: ac.sp ran with res_xhigh_po bodies scaled by {scale[1]}, the bench schematic at 1")
    return figures


def main(argv=None, say=print):
    parser = argparse.ArgumentParser(description="Hold the ngspice run of the bench schematic against benches/ac.sp "
                                                 "at tt and 27 C.")
    parser.add_argument("--netlist", default=NETLIST, help=f"netlisted bench schematic (default {NETLIST})")
    parser.add_argument("--out", default=OUT, help=f"run folder, emptied first (default {OUT})")
    args = parser.parse_args(argv)

    # Check the netlist
    netlist = pathlib.Path(args.netlist).resolve()
    if not netlist.is_file():
        say(f"symbol_bench: {args.netlist} is missing; run make netlist")
        return 2
    out = pathlib.Path(args.out).resolve()
    shutil.rmtree(out, ignore_errors=True)

    # Run both benches
    try:
        bench = run_bench(netlist, out / "bench", say)
        say(f"symbol_bench: bench fp_khz = {bench['ac.fp_khz']:.6g}, gain_err_db = {bench['ac.gain_err_db']:.6g}")
        reference = run_reference(out / "reference", say)
        say(f"symbol_bench: ac.sp fp_khz = {reference['ac.fp_khz']:.6g}, "
            f"gain_err_db = {reference['ac.gain_err_db']:.6g}")
        checks = compare(bench, reference)
    except SimulationError as error:
        say(f"symbol_bench: {error}")
        return 2

    # Judge
    for check in checks:
        say(f"symbol_bench: {check.line()}")
    failed = [check.name for check in checks if not check.passed]
    say(f"symbol_bench: {'FAIL, past the limit: ' + ', '.join(failed) if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
