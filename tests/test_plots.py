"""Noise and Bode plots of a sized block"""

import os
import pathlib
import types

import numpy as np
import pytest

from whichwidth import apf, block as block_file, lookup, noise, plots, sizes as sizes_file, tables
from whichwidth.cli import main
from whichwidth.library import Library

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "cases" / "tables"
TABLES = str(ROOT / "build" / "tables")
BLOCK = ROOT / "blocks" / "apf.toml"
SIZES = ROOT / "sizes" / "apf.tcl"
JOBS = max(1, min(2, len(os.sched_getaffinity(0))))
PNG = b"\x89PNG\r\n\x1a\n"


def drawn(path):
    """Whether a file is a PNG image with more than its header."""
    return path.is_file() and path.stat().st_size > 1000 and path.read_bytes()[:8] == PNG


# Noise plot from the committed tables

@pytest.fixture
def trimmed():
    """The block, a library of the committed trimmed tables, and a design whose noisy devices they cover.

    The trimmed tables hold 5 um fingers at L 0.5, 2 and 8 um and VDS 1.2 V only, so every noisy device
    is drawn at 5 um, biased at gm/ID 10 /V and VDS 1.2 V, and sees a noise gain of one to OUT.
    """
    block = block_file.load(BLOCK, ROOT)
    library = Library(FIXTURES, full_widths={"nfet": (5.0,), "pfet": (5.0,)})
    sizes = sizes_file.read(SIZES)
    lengths = {"m0": 8.0, "m1": 8.0, "m4": 2.0, "m5": 2.0, "m11": 2.0, "m2": 2.0, "m3": 2.0, "m6": 0.5, "m7": 0.5,
               "m8": 8.0, "m9": 8.0, "m12": 8.0}
    for name, length in lengths.items():
        sizes[f"{name}_w"], sizes[f"{name}_l"] = 5.0, length
    parts = apf.devices(sizes)
    points = {name: lookup.find(parts[name].kind, "tt", 27.0, FIXTURES).at(10.0, length, 1.2)
              for name, length in lengths.items()}
    currents = {name: point.id_per_um * parts[name].total_width for name, point in points.items()}
    currents.update({name: 1e-6 for name in ("m15", "m16", "m17")})
    nominal = apf.Operating("tt", 27.0, 3.3, types.SimpleNamespace(current=1e-6), currents, points, {}, {}, parts)
    frequencies = noise.band(block["filter.low_hz"], block["filter.high_hz"])
    gains = {name: np.ones_like(frequencies) for name in (*plots.NOISY, "r2")}
    return block, library, sizes, nominal, gains, frequencies


def test_noise_plot_from_the_committed_tables(trimmed, tmp_path):
    block, library, sizes, nominal, gains, frequencies = trimmed
    path = plots.draw_noise(block, library, sizes, nominal, gains, frequencies, tmp_path / "plots")
    print(f"wrote {path}, {path.stat().st_size} bytes")
    assert path == tmp_path / "plots" / "apf_noise_per_ua.png"
    assert drawn(path)


def test_noise_curves_cover_the_lengths_of_the_tables(trimmed):
    block, library, sizes, nominal, gains, frequencies = trimmed
    grid, curves = plots.group_curves(block, library, sizes, ["m4", "m5", "m11"], nominal, gains, frequencies)
    for length, values in curves.items():
        print(f"L {length:g} um: {np.isfinite(values).sum()} of {len(grid)} points")
    assert list(curves) == block["search.lengths"]

    # the tables reach from 0.5 to 8 um, so the longer lengths are left blank
    assert all(np.isfinite(curves[length]).any() for length in (0.5, 0.75, 2.0, 8.0))
    assert all(np.isnan(curves[length]).all() for length in (12.0, 16.0, 20.0))


def test_a_group_without_noise_at_out_gets_no_panel(trimmed, tmp_path):
    block, library, sizes, nominal, gains, frequencies = trimmed
    assert not any(name in gains for name in apf.GROUPS["VCG stack"])
    only = {name: gains[name] for name in ("m0", "m1")}
    path = plots.draw_noise(block, library, sizes, nominal, only, frequencies, tmp_path)
    assert drawn(path)


def test_the_plots_ask_for_the_tables_of_their_curves(tmp_path):
    block = block_file.load(BLOCK, ROOT)
    library = Library(tmp_path, full_widths={"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")})
    plots.need(block, library, sizes_file.read(SIZES))
    names = sorted({tables.table_name(*request) for request in library.requests})
    print("asked for " + ", ".join(names))
    # the tail's finger width is one of the search's, so its curves span every length
    tail = apf.devices(sizes_file.read(SIZES))["m4"]
    assert tables.table_name("nfet", "tt", 27.0, tables.sized(tail.width)) in names
    assert all(request[1:3] == ("tt", 27.0) and request[3].noise for request in library.requests)


# Both plots of a prediction, with the schematic in ngspice

def test_predict_draws_both_plots_into_the_out_folder(tmp_path, capsys):
    out = tmp_path / "out"
    status = main(["predict", "apf", str(SIZES), "--root", str(ROOT), "--tables", TABLES, "--jobs", str(JOBS),
                   "--out", str(out), "--plots"])
    printed = capsys.readouterr()
    print(printed.out[-3000:], printed.err)
    assert status == 0
    for name in ("apf_noise_per_ua.png", "apf_bode.png"):
        assert drawn(out / "plots" / name), name
        assert f"wrote {out / 'plots' / name}" in printed.out


def test_plots_into_a_file_are_refused(tmp_path, capsys):
    blocker = tmp_path / "plots"
    blocker.write_text("not a folder\n")
    status = main(["predict", "apf", str(SIZES), "--root", str(ROOT), "--tables", TABLES, "--jobs", str(JOBS),
                   "--out", str(tmp_path / "out"), "--plots", str(blocker)])
    err = capsys.readouterr().err
    print(f"exit {status}, {err.strip()}")
    assert status == 2
    assert f"cannot write the plots into {blocker}" in err
    assert blocker.read_text() == "not a folder\n"
