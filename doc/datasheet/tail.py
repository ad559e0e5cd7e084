#!/usr/bin/env python3
"""Tail current sweep of apf"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from whichwidth.ngspice import SimulationError, copy_tracked  # noqa: E402

R1_LINE = re.compile(r"^set r1_l \S+$", re.M)
CORNERS = "tt_27c,fs_m40c,ff_125c"


class SweepError(RuntimeError):
    pass


def patched(text, length):
    """The sizes file with each R1 segment of this length in um."""
    if len(R1_LINE.findall(text)) != 1:
        raise SweepError("the sizes file must hold exactly one 'set r1_l' line")
    return R1_LINE.sub(f"set r1_l {length:g}", text)


def lengths(text):
    try:
        found = sorted({float(word) for word in text.split(",")})
    except ValueError:
        raise SweepError(f"'{text}' is not a list of lengths in um") from None
    if not all(0 < length < 1000 for length in found):
        raise SweepError(f"'{text}' holds a length outside 0 to 1000 um")
    return found


def run(command, folder, environment, log, allowed=(0,)):
    print(f"tail: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode not in allowed:
        raise SweepError(f"'{' '.join(command)}' exited with {done.returncode}, see {log}")


def main(argv):
    parser = argparse.ArgumentParser(description="Predict and simulate apf over R1 lengths.")
    parser.add_argument("--tables", required=True, help="folder of the gm/ID tables")
    parser.add_argument("--predict", required=True, help="R1 segment lengths in um for whichwidth predict")
    parser.add_argument("--simulate", required=True, help="R1 segment lengths in um to lay out and simulate")
    parser.add_argument("--out", default="build/datasheet/tail", help="folder emptied and written")
    args = parser.parse_args(argv)

    try:
        predict = lengths(args.predict)
        simulate = lengths(args.simulate)
        sizes = (ROOT / "sizes" / "apf.tcl").read_text()
        out = pathlib.Path(args.out).resolve()
        shutil.rmtree(out, ignore_errors=True)
        environment = dict(os.environ, PYTHONPATH=str(ROOT))

        # predict every length, simulated ones too
        for length in sorted(set(predict) | set(simulate)):
            folder = out / f"r1_{length:g}" / "predict"
            folder.mkdir(parents=True)
            (folder / "apf.tcl").write_text(patched(sizes, length))
            run([sys.executable, "-m", "whichwidth", "predict", "apf", str(folder / "apf.tcl"),
                 "--tables", args.tables, "--out", str(folder)], ROOT, environment, folder / "predict.log")

        # lay out and simulate a copy of the project for each simulated length
        for length in simulate:
            folder = out / f"r1_{length:g}"
            project = folder / "project"
            total = copy_tracked(project, ROOT)
            print(f"tail: copied {total} tracked files into {project}", flush=True)
            (project / "sizes" / "apf.tcl").write_text(patched(sizes, length))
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
    print(f"tail: predicted {len(set(predict) | set(simulate))} lengths and simulated {len(simulate)} into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
