"""Schematic simulation in ngspice"""

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("apf_core", "ptat_bias", "apf")
CONFIG = "signoff/predictions.toml"
BENCHES = ("op", "ac", "dc", "noise")
CORNER = "tt_27c"
OUT = "build/predictions"
NETLIST_TIMEOUT = 120
SIM_TIMEOUT = 900
TAIL = 3000

DEVICES = ("m0", "m1", "m4a", "m4b", "m5", "m2", "m3", "m6", "m7", "m8", "m9a", "m9b")
QUANTITIES = ("id_{}_ua", "gm_{}_us", "gds_{}_us", "gmbs_{}_us", "vdsat_{}_v", "vds_{}_v", "vgs_{}_v", "cgg_{}_ff")
NODES = ("vb_v", "vcg_v", "in_v", "d0_v", "d1_v", "d3_v")
REQUIRED = {
    "op": [quantity.format(device) for device in DEVICES for quantity in QUANTITIES]
    + ["id_m11_ua", "id_m14a_na", "ir1_ua", "vds_m12_v", "vdsat_m12_v", "vds_m17_v", "vdsat_m17_v", *NODES],
    "ac": ["fp_khz", "gain_err_db", "err_100hz_db", "err_5mhz_db"],
    "dc": ["idd_ua"],
    "noise": ["out_rms_na", "dr_db"],
    "bode": ["bode_points"],
}
BODE = "bode.txt"

FIGURE_LINE = re.compile(r"^\w+ \w+( \w+=\S+)?: \w+=\S+(, \w+=\S+)*( and \d+ more)?$")
ROW_LINE = re.compile(r"^row \w+, (met|missed)( on the schematic)?: ")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Simulation:
    figures: dict
    netlist_seconds: float
    sim_seconds: float
    missed: list = dataclasses.field(default_factory=list)
    by_corner: dict = dataclasses.field(default_factory=dict)


def tail(text, size=TAIL):
    return text[-size:].rstrip()


def figure_value(value, where):
    """A printed figure as a finite number."""
    try:
        number = float(value)
    except ValueError:
        raise SimulationError(f"{where} is '{value}', not a number") from None
    if not math.isfinite(number):
        raise SimulationError(f"{where} is {value}")
    return number


def parse_figures(bench, text, source="log"):
    """The required figures of one bench log, by BENCH.NAME."""
    found = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line)
        if not match or match[1].lower() not in REQUIRED[bench]:
            continue
        name, value = match[1].lower(), match[2]
        found.setdefault(name, []).append(figure_value(value, f"{source}: {bench}.{name}"))

    # demand each figure once
    missing = [name for name in REQUIRED[bench] if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise SimulationError(f"{source}: {bench} printed no {shown}\n{tail(text)}")
    repeated = [name for name, values in found.items() if len(values) > 1]
    if repeated:
        raise SimulationError(f"{source}: {bench} printed {', '.join(repeated)} more than once")
    return {f"{bench}.{name}": values[0] for name, values in found.items()}


def read_figures(out, benches=BENCHES, corner=CORNER):
    """The figures of every bench from the logs that signoff sim leaves under out."""
    figures = {}
    for bench in benches:
        log = pathlib.Path(out) / "spec" / bench / corner / "command.log"
        if not log.is_file():
            raise SimulationError(f"{log} is missing, so bench {bench} left no log at {corner}")
        figures.update(parse_figures(bench, log.read_text(), source=str(log)))
    return figures


def copy_tracked(work, root=ROOT):
    try:
        listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("git is not on PATH, so the project cannot be copied") from None
    if listed.returncode != 0:
        raise SimulationError(f"git ls-files failed in {root}:\n{tail(listed.stderr)}")
    names = [name for name in listed.stdout.split("\0") if name]
    if not names:
        raise SimulationError(f"{root} tracks no file")
    for name in names:
        source = root / name
        if not source.exists():
            raise SimulationError(f"{name} is tracked but missing from {root}")
        target = work / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    return len(names)


def run(command, work, environment, timeout, what, allowed=(0,)):
    try:
        done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        output = error.stdout.decode() if isinstance(error.stdout, bytes) else error.stdout or ""
        raise SimulationError(f"{what} timed out after {timeout} s:\n{tail(output)}") from None
    except FileNotFoundError as error:
        raise SimulationError(f"{what} could not start: {error}") from None
    log = done.stdout + done.stderr
    if done.returncode not in allowed:
        raise SimulationError(f"{what} exited with {done.returncode}:\n{tail(log)}")
    return log, done.returncode


def judged_rows(log, status):
    """The rows that signoff sim found missed; any line it printed that is not a figure or a row fails.

    signoff sim exits 1 both for a missed row and for a bench that failed, so every line is read.
    """
    missed = []
    for line in log.splitlines():
        if not line.strip() or line.startswith("Not a sign-off."):
            continue
        row = ROW_LINE.match(line)
        if row:
            if row[1] == "missed":
                missed.append(line)
            continue
        if not FIGURE_LINE.match(line):
            raise SimulationError(f"signoff sim said: {line}")
    if status != 0 and not missed:
        raise SimulationError(f"signoff sim exited with {status} without a missed row:\n{tail(log)}")
    return missed


def read_bode(out, corner=CORNER):
    """Frequency (Hz), gain (dB) and phase (degrees) of iout/iin from the bode bench."""
    path = pathlib.Path(out) / "spec" / "bode" / corner / BODE
    if not path.is_file():
        raise SimulationError(f"{path} is missing, so the bode bench wrote no response")
    return read_response(path)


def read_response(path):
    """Frequency, gain and phase from wrdata's columns of frequency, gain, frequency and phase."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path}, line {number}: '{line.strip()}' is not numbers") from None
        # wrdata writes the frequency before each vector
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path}, line {number}: '{line.strip()}' is not frequency, gain, frequency, phase")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 2:
        raise SimulationError(f"{path} holds {len(rows)} points")
    return [list(column) for column in zip(*rows)]


def run_folder(corner, at=None):
    """The folder that signoff sim gives a corner, with a parameter such as vdd=3.0."""
    return corner if at is None else f"{corner}_{at.replace('=', '_')}"


def simulate(sizes_text, work, cores=None, root=ROOT, benches=BENCHES, say=print, corner=CORNER, at=None,
             config=CONFIG):
    """Netlist a copy of the project with these sizes and run the schematic benches at one corner, or at
    several given as a comma-separated list, whose figures are then in `by_corner`."""
    work = pathlib.Path(work)
    root = pathlib.Path(root)
    pin = ["taskset", "-c", ",".join(map(str, cores))] if cores else []

    # copy the project and write the sizes
    work.mkdir(parents=True, exist_ok=True)
    total = copy_tracked(work, root)
    (work / "sizes").mkdir(exist_ok=True)
    (work / "sizes" / "apf.tcl").write_text(sizes_text)
    shutil.rmtree(work / "build", ignore_errors=True)
    home = work / "build" / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), OMP_NUM_THREADS="1")
    say(f"schematic: copied {total} tracked files into {work}")

    # Draw the schematics for these counts, because the committed ones carry the counts of
    # sizes/apf.tcl and would otherwise be netlisted without a word.
    start = time.monotonic()
    run(["python3", "xschem/draw.py"], work, environment, NETLIST_TIMEOUT, "xschem/draw.py")
    run(["python3", "xschem/draw.py", "--check"], work, environment, NETLIST_TIMEOUT, "xschem/draw.py --check")
    for cell in CELLS:
        say(f"schematic: netlisting {cell}")
        run([*pin, "sh", "xschem/netlist.sh", cell, f"build/netlist/{cell}.spice"], work, environment,
            NETLIST_TIMEOUT, f"netlist of {cell}")
    netlist_seconds = time.monotonic() - start

    # run the benches on the schematic
    command = [*pin, "signoff", "sim", config, *benches, "--corner", corner, "--schematic", "--samples", "0",
               "--out", OUT, *(["--at", at] if at else [])]
    if cores:
        command += ["-j", str(len(cores))]
    say(f"schematic: {' '.join(command)}")
    start = time.monotonic()
    log, status = run(command, work, environment, SIM_TIMEOUT, "signoff sim", allowed=(0, 1))
    sim_seconds = time.monotonic() - start
    missed = judged_rows(log, status)

    # read the figures of every corner
    by_corner = {}
    try:
        for name in corner.split(","):
            by_corner[name] = read_figures(work / OUT, benches, run_folder(name, at))
    except SimulationError as error:
        raise SimulationError(f"{error}\nsignoff sim said:\n{tail(log)}") from None
    figures = next(iter(by_corner.values()))
    say(f"schematic: {len(figures)} figures at each of {len(by_corner)} corners, netlist {netlist_seconds:.1f} s, "
        f"sim {sim_seconds:.1f} s")
    for line in missed:
        say(f"schematic: {line}")
    return Simulation(figures, netlist_seconds, sim_seconds, missed, by_corner)
