#!/usr/bin/env python3
"""Verilog-A model against the transistor bench"""

import argparse
import dataclasses
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whichwidth.ngspice import (SimulationError, figure_value, judged_rows, parse_figures, read_bode,  # noqa: E402
                                read_response, run)

CORNERS = ("tt_27c", "ss_m40c", "ff_125c")
CARDS = "models/apf_corners.spice"
OSDI = "build/models/apf.osdi"
OUT = "build/verilog_a"
CONFIG = "signoff/predictions.toml"
MODULE = "apf_va"
FP_LIMIT = 0.05
GAIN_LIMIT_DB = 0.2
BAND_HZ = (100.0, 5e6)
NGSPICE_TIMEOUT = 300
SIGNOFF_TIMEOUT = 1800

# ngspice -b exits 0 after most errors, so its log is read as well
FAILURE = re.compile(r"^\s*(error|fatal)\b|^\s*error:|simulation\(s\) aborted|unable to open|"
                     r"could not find a valid modelname|unknown model|^\s*undefined", re.I | re.M)
FIGURE = re.compile(r"^\s*(fp_khz|supply_ua|out_rms_na|bode_points)\s*=\s*(\S+)", re.M)

DECK = """apf Verilog-A model at {corner}

.include {cards}

* power the model, drive IN and hold OUT at 1.65 V as the ac bench does
vdd vdd 0 3.3
ndut in out vdd 0 {module}_{corner}
iin 0 in dc 0 ac 1
vsense out load 0
vload load 0 1.65

* copy the output current to a voltage, 1 V per A, without noise
hsense sense 0 vsense 1

.control
pre_osdi {osdi}
op
let supply_ua = -i(vdd)*1e6
print supply_ua

* write gain and phase of iout/iin over the sweep of the ac bench
ac dec 20 10 50meg
let gain_db = db(i(vsense))
let phase = 180/pi*ph(i(vsense))
let phase = phase - 360*floor(phase/360)
wrdata bode.txt gain_db phase
let bode_points = length(gain_db)
print bode_points
meas ac fp_hz when phase=90 fall=1
let fp_khz = fp_hz/1e3
print fp_khz

* integrate the output noise over the band
noise v(sense) iin dec 20 100 5meg
set band = $curplot
setplot previous
let points = length(frequency)
let top = frequency[points-1]
set top = $&top
noise v(sense) iin lin 2 $top 5meg
let out_rms_na = sqrt({{$band}}.onoise_total^2 + onoise_total^2)*1e9
print out_rms_na
.endc

.end
"""


@dataclasses.dataclass
class Response:
    fp_khz: float
    frequency: np.ndarray
    gain_db: np.ndarray


@dataclasses.dataclass
class Verdict:
    corner: str
    fp_model: float
    fp_bench: float
    gain_difference_db: float
    at_hz: float

    @property
    def fp_difference(self):
        return self.fp_model / self.fp_bench - 1

    @property
    def passed(self):
        return abs(self.fp_difference) <= FP_LIMIT and abs(self.gain_difference_db) <= GAIN_LIMIT_DB

    def line(self):
        verdict = "within" if self.passed else "PAST"
        return (f"{self.corner}: fp {self.fp_model:.2f} kHz against {self.fp_bench:.2f} kHz "
                f"({100 * self.fp_difference:+.2f}%), gain {self.gain_difference_db:+.3f} dB at "
                f"{self.at_hz / 1e3:.4g} kHz at most, {verdict} {100 * FP_LIMIT:g}% and {GAIN_LIMIT_DB:g} dB")


def in_band(response):
    """Gain in dB over the band, both edges read by interpolation in log frequency."""
    frequency, gain = np.asarray(response.frequency, dtype=float), np.asarray(response.gain_db, dtype=float)
    low, high = BAND_HZ
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] > low or frequency[-1] < high:
        raise SimulationError(f"the response does not rise over {low:g} Hz to {high:g} Hz")
    inner = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inner], [high]])
    return points, np.interp(np.log(points), np.log(frequency), gain)


def compare(corner, model, bench):
    """The model's fp and its largest gain difference from the bench over the band."""
    if not bench.fp_khz > 0 or not model.fp_khz > 0:
        raise SimulationError(f"{corner}: fp is {model.fp_khz} kHz in the model and {bench.fp_khz} kHz in the bench")
    points, bench_gain = in_band(bench)
    model_gain = np.interp(np.log(points), np.log(model.frequency), model.gain_db)
    difference = model_gain - bench_gain
    worst = int(np.argmax(np.abs(difference)))
    return Verdict(corner, model.fp_khz, bench.fp_khz, float(difference[worst]), float(points[worst]))


def read_cards(path, corners):
    """Check that the cards file holds a card of every corner."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    text = path.read_text()
    missing = [corner for corner in corners
               if not re.search(rf"^\.model\s+{MODULE}_{corner}\s+{MODULE}\s*$", text, re.M | re.I)]
    if missing:
        raise SimulationError(f"{path} has no card of {', '.join(missing)}")


def model_figures(log, source):
    """fp, supply and noise that the model's deck printed, each exactly once."""
    if FAILURE.search(log):
        raise SimulationError(f"{source}: ngspice reported: {FAILURE.search(log)[0].strip()}")
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name, []).append(figure_value(value, f"{source}: {name}"))
    for name in ("fp_khz", "supply_ua", "out_rms_na", "bode_points"):
        if len(found.get(name, [])) != 1:
            raise SimulationError(f"{source}: the model's deck printed {name} {len(found.get(name, []))} times")
    return {name: values[0] for name, values in found.items()}


def run_model(corner, cards, osdi, folder, say):
    """Run the model's deck at one corner with ngspice."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "model.sp"
    deck.write_text(DECK.format(corner=corner, cards=pathlib.Path(cards).resolve(), module=MODULE,
                                osdi=pathlib.Path(osdi).resolve()))
    say(f"ngspice on the model at {corner} in {folder}")
    log, status = run(["ngspice", "-b", "model.sp"], folder, dict(os.environ, OMP_NUM_THREADS="1"),
                      NGSPICE_TIMEOUT, "ngspice")
    (folder / "ngspice.log").write_text(log)
    figures = model_figures(log, str(folder / "ngspice.log"))
    frequency, gain, _ = read_response(folder / "bode.txt")
    return figures, Response(figures["fp_khz"], np.array(frequency), np.array(gain))


def run_bench(corners, out, say):
    """The transistor bench after extraction at the corners, with the resistor coefficient."""
    command = ["signoff", "sim", CONFIG, "ac", "bode", "--corner", ",".join(corners), "--samples", "0",
               "--out", str(out)]
    say(" ".join(command))
    log, status = run(command, ROOT, dict(os.environ, OMP_NUM_THREADS="1"), SIGNOFF_TIMEOUT, "signoff sim",
                      allowed=(0, 1))
    judged_rows(log, status)
    found = {}
    for corner in corners:
        command_log = pathlib.Path(out) / "spec" / "ac" / corner / "command.log"
        if not command_log.is_file():
            raise SimulationError(f"{command_log} is missing, so the ac bench left no log at {corner}")
        figures = parse_figures("ac", command_log.read_text(), source=str(command_log))
        frequency, gain, _ = read_bode(out, corner)
        found[corner] = Response(figures["ac.fp_khz"], np.array(frequency), np.array(gain))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the Verilog-A model against the transistor bench.")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the cards file")
    parser.add_argument("--cards", default=CARDS, help=f"the model's cards (default {CARDS})")
    parser.add_argument("--osdi", default=OSDI, help=f"the compiled model (default {OSDI})")
    parser.add_argument("--out", default=OUT, help=f"run folder (default {OUT})")
    args = parser.parse_args(argv)

    def say(line):
        print(f"verilog_a: {line}", flush=True)

    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not corners:
            raise SimulationError("no corner was given")
        if not pathlib.Path(args.osdi).is_file():
            raise SimulationError(f"{args.osdi} is missing; make models compiles it")
        read_cards(args.cards, corners)
        out = pathlib.Path(args.out).resolve()
        models = {corner: run_model(corner, args.cards, args.osdi, out / "model" / corner, say) for corner in corners}
        benches = run_bench(corners, out / "bench", say)
        verdicts = [compare(corner, models[corner][1], benches[corner]) for corner in corners]
    except (SimulationError, OSError) as error:
        print(f"verilog_a: {error}", file=sys.stderr)
        return 2

    for corner in corners:
        figures = models[corner][0]
        say(f"{corner}: the model draws {figures['supply_ua']:.2f} uA and gives {figures['out_rms_na']:.2f} nA rms "
            f"of output noise over the band")
    for verdict in verdicts:
        say(verdict.line())
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
