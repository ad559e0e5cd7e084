"""Threshold shifts, passive corners and crossings"""

import json
import math
import pathlib
import subprocess

import pytest

from whichwidth import apf, block as block_file, kit, ngspice, sizes as sizes_file, tables
from whichwidth.library import Device, Library
from test_lookup import run_ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = str(ROOT / "build" / "tables")
NFET = tables.DEVICES["nfet"]
SCRIPT = ROOT / "benches" / "crossings_table.py"


# The kit's threshold shift of a corner, which follows the instance's whole width

def test_threshold_shift_by_hand():
    # fs sets sw_vth0 of nfet_g5v0d10v5 to +0.045 V, which delvto scales by (0.10*8/l + 0.90),
    # (0.045*7/w + 0.955) and (-0.0007*56/(l*w) + 1.0007)
    by_hand = {width: 0.045 * (0.10 * 8 / 14 + 0.90) * (0.045 * 7 / width + 0.955)
               * (-0.0007 * 56 / (14 * width) + 1.0007) for width in (1.0, 16.0)}
    for width, expected in by_hand.items():
        found = kit.vth_shift("fs", NFET, 14.0, width)
        print(f"fs, L 14 um, W {width:g} um: {1e3 * found:.3f} mV, by hand {1e3 * expected:.3f} mV")
        assert found == pytest.approx(expected, rel=1e-9)
    assert kit.vth_shift("tt", NFET, 14.0, 16.0) == 0.0
    assert kit.vth_shift("sf", NFET, 14.0, 1.0) == pytest.approx(-by_hand[1.0], rel=1e-9)


def test_threshold_shift_of_an_unknown_model_fails():
    with pytest.raises(tables.KitError, match="no subckt sky130_fd_pr__nfet_nokit"):
        kit.vth_shift("fs", "sky130_fd_pr__nfet_nokit", 14.0, 1.0)


def test_copy_of_sixteen_fingers_against_ngspice(tmp_path):
    # A 16-finger copy of a one-finger diode runs about 6% above 16 at fs and -40 C in ngspice,
    # while 16 single fingers give 16. The tables hold one finger, so the tool must add the shift.
    printed = run_ngspice(tmp_path, (CASES / "copy_fingers.spice").read_text())
    fingers, singles = printed["fingers"], printed["singles"]
    block = block_file.load(ROOT / "blocks" / "apf.toml", ROOT)
    library = Library(TABLES, 2, full_widths={"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")})
    diode, copy = Device("nfet", 1.0, 14.0, 1), Device("nfet", 1.0, 14.0, 16)
    library.need("nfet", "fs", -40.0, 1.0, 14.0)
    library.build("pytest")
    vgs = library.point(diode, "fs", -40.0, 0.625e-6, 1.2).vgs
    for _ in range(3):
        vgs = library.point(diode, "fs", -40.0, 0.625e-6, vgs).vgs
    current, _ = library.copy(copy, "fs", -40.0, vgs, 1.65)
    ratio = current / 0.625e-6
    print(f"ngspice: 16 fingers {fingers:.3f}, 16 single fingers {singles:.3f}; tool {ratio:.3f}")
    assert fingers / singles - 1 > 0.04
    assert ratio == pytest.approx(fingers, rel=0.02)


# Passive corners

def test_passive_corners_by_hand():
    # The kit's files set the res_xhigh_po sheet to 2000 +- 300 ohm/sq and the MIM to 2 +- 0.22 or 0.23 fF/um2
    for res, cap, sheet, area in (("low", "low", 1700.0, 1.78e-15), ("nom", "nom", 2000.0, 2e-15),
                                  ("high", "high", 2300.0, 2.23e-15)):
        found = kit.passives(res, cap)
        print(f"res {res}, cap {cap}: {found['sw_sky130_fd_pr__res_xhigh_po_rs']:g} ohm/sq, "
              f"{found['sw_cap_mim_ca']:g} F/um2")
        assert found["sw_sky130_fd_pr__res_xhigh_po_rs"] == pytest.approx(sheet, rel=1e-12)
        assert found["sw_cap_mim_ca"] == pytest.approx(area, rel=1e-9)


def test_unknown_passive_corner_fails():
    with pytest.raises(tables.KitError, match="unknown res corner 'nokit'"):
        kit.passives("nokit", "nom")


# The crossings file

def test_the_committed_crossings_are_read():
    found = block_file.crossings(ROOT / "signoff" / "crossings.toml")
    print(found)
    assert found["cx_ss_lowrc_125c_3v0"] == ("ss", 125.0, 3.0, "low", "low")
    assert found["cx_ff_125c_3v0"] == ("ff", 125.0, 3.0, "nom", "nom")


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\ntemp = 27\n", "without a name, process, temp and vdd"),
    ("[[corner]]\nname = 'x'\nprocess = 'nokit'\ntemp = 27\nvdd = 3.3\n", "process 'nokit'"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\ntemp = 27\nvdd = 3.3\nres = 'lowest'\n", "res 'lowest'"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\ntemp = 27\nvdd = 3.3\nsupply = 3\n", "a key other than"),
    ("[[corner]\nname = 'x'\n", "not valid TOML"),
    ("include = 'signoff/apf.toml'\n", "has no corners"),
])
def test_garbled_crossings_fail(tmp_path, text, message):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(block_file.BlockError, match=message):
        block_file.crossings(path)


def test_a_crossing_against_the_schematic(tmp_path):
    # Low R and C at ss and 125 C is the fastest crossing, and high R and C at ff and -40 C the slowest
    block = block_file.load(ROOT / "blocks" / "apf.toml", ROOT)
    library = Library(TABLES, 2, full_widths={"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")})
    sizes = sizes_file.read(ROOT / "sizes" / "apf.tcl")
    apf.need_predictions(block, library, sizes)
    library.build("pytest")
    evaluator = apf.Evaluator(block, library)
    evaluator.crossings = block_file.crossings(ROOT / "signoff" / "crossings.toml")
    corners = ("cx_ss_lowrc_125c", "cx_ff_highrc_m40c")
    run = ngspice.simulate((ROOT / "sizes" / "apf.tcl").read_text(), tmp_path / "work", benches=("ac", "dc"),
                           corner=",".join(corners), config="signoff/crossings.toml")
    for corner in corners:
        predicted, figures = evaluator.corner_figures(sizes, corner), run.by_corner[corner]
        print(f"{corner}: fp {predicted['fp_khz']:.1f} against {figures['ac.fp_khz']:.1f} kHz, supply "
              f"{predicted['supply_ua']:.2f} against {figures['dc.idd_ua']:.2f} uA")
        assert predicted["fp_khz"] == pytest.approx(figures["ac.fp_khz"], rel=0.05)
        assert predicted["supply_ua"] == pytest.approx(figures["dc.idd_ua"], rel=0.05)


# The table of make crossings

def write_run(folder, corner, fp=500.0, error=0.2, supply=80.0):
    for bench, text in (("ac", f"fp_khz = {fp}\ngain_err_db = {error}\nerr_100hz_db = 0.1\nerr_5mhz_db = {error}\n"),
                        ("dc", f"idd_ua = {supply}\n")):
        log = folder / "spec" / bench / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)


def write_prediction(path, crossings):
    path.write_text(json.dumps({"crossings": crossings}))
    return path


def table(run, predicted):
    done = subprocess.run(["python3", str(SCRIPT), str(run), str(predicted)], capture_output=True, text=True,
                          timeout=60)
    print(done.stdout + done.stderr)
    return done


@pytest.mark.parametrize("low, high", [(0.3, 0.1), (0.1, 0.3)])
def test_the_table_takes_the_larger_edge(tmp_path, low, high):
    write_run(tmp_path / "run", "cx_a")
    predicted = write_prediction(tmp_path / "p.json", {"cx_a": {"fp_khz": 510.0, "error_100hz_db": low,
                                                                "error_5mhz_db": high, "supply_ua": 81.0}})
    done = table(tmp_path / "run", predicted)
    assert done.returncode == 0
    assert "500.000, 510.000" in done.stdout and "0.200, 0.300" in done.stdout and "80.000, 81.000" in done.stdout


@pytest.mark.parametrize("case, message", [
    ("missing", "is missing"),
    ("garbled", "is not JSON"),
    ("empty", "holds no crossings"),
    ("nan", "not a number"),
    ("unrun", "left no log at cx_b"),
])
def test_the_table_refuses_bad_input(tmp_path, case, message):
    write_run(tmp_path / "run", "cx_a")
    good = {"fp_khz": 510.0, "error_100hz_db": 0.1, "error_5mhz_db": 0.2, "supply_ua": 81.0}
    path = tmp_path / "p.json"
    if case == "garbled":
        path.write_text("{not json")
    elif case == "empty":
        write_prediction(path, {})
    elif case == "nan":
        write_prediction(path, {"cx_a": {**good, "supply_ua": "81"}})
    elif case == "unrun":
        write_prediction(path, {"cx_a": good, "cx_b": good})
    done = table(tmp_path / "run", path)
    assert done.returncode == 2
    assert message in done.stderr


# predict --crossings

def test_predict_refuses_a_garbled_crossings_file(tmp_path, capsys):
    from whichwidth.cli import main

    path = tmp_path / "crossings.toml"
    path.write_text("[[corner]]\nname = 'x'\nprocess = 'nokit'\ntemp = 27\nvdd = 3.3\n")
    status = main(["predict", "apf", str(ROOT / "sizes" / "apf.tcl"), "--root", str(ROOT), "--tables",
                   str(tmp_path / "tables"), "--out", str(tmp_path / "out"), "--crossings", str(path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "process 'nokit'" in error
    assert not (tmp_path / "tables").exists()


# A table that does not hold the corner a prediction needs

def test_a_table_of_another_corner_is_refused(tmp_path):
    from whichwidth import lookup

    # the committed trimmed table of tt at 27 C, copied under the name of ss at -40 C
    source = CASES / "tables" / "nfet_tt_27.npz"
    (tmp_path / tables.table_name("nfet", "ss", -40.0, tables.TRIMMED)).write_bytes(source.read_bytes())
    with pytest.raises(tables.TableError, match="holds nfet at tt 27 C, not nfet at ss -40 C"):
        lookup.find("nfet", "ss", -40.0, tmp_path, tables.TRIMMED)
    assert lookup.find("nfet", "tt", 27.0, CASES / "tables", tables.TRIMMED).corner == "tt"
