#!/usr/bin/env python3
"""Tail current sweep of apf"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from whichwidth.ngspice import SimulationError, copy_tracked  # noqa: E402

# R1 segment lengths of each material, scaled together so that R1 keeps its composition and coefficient
R1_KEYS = ("r1_l", "r1n_l")
SCALES = (0.25, 4.0)
GRID_UM = 0.005
CORNERS = "tt_27c,ff_m40c,ss_125c"


class SweepError(RuntimeError):
    pass


def line_of(key):
    return re.compile(rf"^set {key} (\S+)$", re.M)


def lengths(text):
    """The R1 segment length of each material in the sizes file, by key."""
    found = {}
    for key in R1_KEYS:
        values = line_of(key).findall(text)
        if len(values) != 1:
            raise SweepError(f"the sizes file must hold exactly one 'set {key}' line, not {len(values)}")
        try:
            found[key] = float(values[0])
        except ValueError:
            raise SweepError(f"'set {key} {values[0]}' is not a length in um") from None
        if not (math.isfinite(found[key]) and found[key] > 0):
            raise SweepError(f"'set {key} {values[0]}' is not a positive length in um")
    return found


def patched(text, scale):
    """The sizes file with every R1 segment of both materials `scale` times as long, on the 5 nm grid."""
    for key, length in lengths(text).items():
        scaled = round(length * scale / GRID_UM) * GRID_UM
        text = line_of(key).sub(f"set {key} {round(scaled, 3):g}", text)
    return text


def scales(text):
    try:
        found = sorted({float(word) for word in text.split(",")})
    except ValueError:
        raise SweepError(f"'{text}' is not a list of scale factors of R1") from None
    least, most = SCALES
    if not all(least <= scale <= most for scale in found):
        raise SweepError(f"'{text}' holds a scale factor of R1 outside {least:g} to {most:g}")
    return found


def run(command, folder, environment, log, allowed=(0,)):
    print(f"tail: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode not in allowed:
        raise SweepError(f"'{' '.join(command)}' exited with {done.returncode}, see {log}")


def main(argv):
    parser = argparse.ArgumentParser(description="Predict and simulate apf with R1 scaled by a factor.")
    parser.add_argument("--tables", required=True, help="folder of the gm/ID tables")
    parser.add_argument("--predict", required=True, help="scale factors of R1 for whichwidth predict")
    parser.add_argument("--simulate", required=True, help="scale factors of R1 to lay out and simulate")
    parser.add_argument("--sizes", default=str(ROOT / "sizes" / "apf.tcl"), help="sizes file of the design")
    parser.add_argument("--out", default="build/datasheet/tail", help="folder emptied and written")
    args = parser.parse_args(argv)

    try:
        predict = scales(args.predict)
        simulate = scales(args.simulate)
        sizes = pathlib.Path(args.sizes).read_text()
        design = lengths(sizes)
        print("tail: R1 of the design, " + ", ".join(f"{key} {value:g} um" for key, value in design.items()),
              flush=True)
        out = pathlib.Path(args.out).resolve()
        shutil.rmtree(out, ignore_errors=True)
        environment = dict(os.environ, PYTHONPATH=str(ROOT))

        # Predict every scale, simulated ones too
        for scale in sorted(set(predict) | set(simulate)):
            folder = out / f"r1_x{scale:g}" / "predict"
            folder.mkdir(parents=True)
            text = patched(sizes, scale)
            (folder / "apf.tcl").write_text(text)
            print(f"tail: R1 x{scale:g}, " + ", ".join(f"{key} {value:g} um" for key, value in lengths(text).items()),
                  flush=True)
            run([sys.executable, "-m", "whichwidth", "predict", "apf", str(folder / "apf.tcl"),
                 "--tables", args.tables, "--out", str(folder)], ROOT, environment, folder / "predict.log")

        # Lay out and simulate a copy of the project for each simulated scale
        for scale in simulate:
            folder = out / f"r1_x{scale:g}"
            project = folder / "project"
            total = copy_tracked(project, ROOT)
            print(f"tail: copied {total} tracked files into {project}", flush=True)
            (project / "sizes" / "apf.tcl").write_text(patched(sizes, scale))
            home = project / "build" / "home"
            (home / ".xschem").mkdir(parents=True)
            local = dict(environment, HOME=str(home), PYTHONPATH=str(project))
            run(["make", "netlist", "layout"], project, local, folder / "make.log")

            # A missed THD row makes signoff sim exit with 1, which is expected here
            run(["signoff", "sim", "signoff/apf.toml", "thd", "dc", "--corner", CORNERS, "--samples", "0",
                 "--out", str(folder / "sim")], project, local, folder / "sim.log", allowed=(0, 1))
            if not (folder / "sim" / "spec" / "values.csv").is_file():
                raise SweepError(f"signoff sim wrote no values.csv, see {folder / 'sim.log'}")
    except (SweepError, SimulationError, OSError) as error:
        print(f"tail: {error}", file=sys.stderr)
        return 2
    print(f"tail: predicted {len(set(predict) | set(simulate))} scales of R1 and simulated {len(simulate)} into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
