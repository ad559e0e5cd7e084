#!/usr/bin/env python3
"""Bench with the res_xhigh_po body coefficient"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whichwidth.tempco import TempcoError, scaled_diffusion, scaled_netlist  # noqa: E402

FAILURE = re.compile(r"^\s*(error|fatal)\b|^\s*error:|timestep too small|simulation\(s\) aborted|"
                     r"unable to open input file|^\s*undefined parameter", re.I | re.M)


def fail(message, status=2):
    print(f"res_tempco: {message}", file=sys.stderr)
    sys.exit(status)


def deck_text(bench, header, netlist):
    """The bench's deck on the scaled netlist, with the corner's parameters last."""
    lines = bench.read_text().splitlines()
    if not lines or not lines[0].strip():
        fail(f"{bench} has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]

    # Set the corner's parameters after the deck's own, so that they win
    params = [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, *params, ".end"]) + "\n"


def main(argv):
    if len(argv) != 1:
        fail("usage: res_tempco.py BENCH.sp")
    bench = pathlib.Path(argv[0])
    if not bench.is_file():
        fail(f"{bench} is missing")

    # Read what signoff hands the command
    settings = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            fail(f"{name} is not set; signoff runs this command")
        settings[name] = os.environ[name]
    header = pathlib.Path(settings["SIGNOFF_HEADER"])
    netlist = pathlib.Path(settings["SIGNOFF_NETLIST"])
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            fail(f"{path} is missing")
    try:
        temp = float(settings["SIGNOFF_TEMP"])
    except ValueError:
        fail(f"SIGNOFF_TEMP is '{settings['SIGNOFF_TEMP']}', not a temperature")

    # Scale every res_xhigh_po body to its resistance at the corner's temperature
    # Move every n-diffusion length to its card's own reference temperature
    try:
        text, scale, total, rs = scaled_netlist(header.read_text(), netlist.read_text(), temp)
        text, moved, shifts = scaled_diffusion(header.read_text(), text, temp)
    except TempcoError as error:
        fail(str(error))
    scaled = folder / "scaled.spice"
    scaled.write_text(f"* {netlist.name} with {total} res_xhigh_po bodies scaled by {scale:.6f} and {moved} "
                      f"n-diffusion lengths moved to their card's tref for {temp:g} C\n" + text)
    print(f"res_tempco: {total} res_xhigh_po bodies at rs = {rs:g} ohm/sq scaled by {scale:.6f} for {temp:g} C")
    for device, shift in shifts.items():
        print(f"res_tempco: {device} lengths scaled by {shift:.6f} for its tref at {temp:g} C")

    # Run the bench on one ngspice
    deck = folder / "run.sp"
    deck.write_text(deck_text(bench, header, scaled))
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    sys.stdout.write(done.stdout)
    print(f"res_body_scale = {scale:.6f}")

    # Fail on any ngspice error, as a deck bench would
    found = FAILURE.findall(done.stdout)
    if done.returncode != 0 or found:
        fail(f"ngspice failed (exit {done.returncode}), see {folder / 'run.log'}", status=1)


if __name__ == "__main__":
    main(sys.argv[1:])
