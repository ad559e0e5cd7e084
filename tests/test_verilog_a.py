"""Verilog-A model of apf"""

import importlib.util
import math
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from whichwidth import apf, block as block_file, model, sizes as sizes_file
from whichwidth.library import Library
from whichwidth.ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CARDS = ROOT / "models" / "apf_corners.spice"
OSDI = ROOT / "build" / "models" / "apf.osdi"
HELD = ("tt_27c", "ss_m40c", "ff_125c")

spec = importlib.util.spec_from_file_location("verilog_a", ROOT / "benches" / "verilog_a.py")
verilog_a = importlib.util.module_from_spec(spec)
spec.loader.exec_module(verilog_a)


def response(fp_khz, gains):
    """A response on the ac bench's grid, flat but for the given gains in dB at the given frequencies."""
    frequency = np.logspace(1, math.log10(50e6), 135)
    gain = np.full_like(frequency, -6.0)
    for at_hz, value in gains.items():
        gain[np.argmin(np.abs(frequency - at_hz))] = value
    return verilog_a.Response(fp_khz, frequency, gain)


# fp just inside and just past 5%, in both senses
@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_fp_is_held_to_5_percent(share, passed):
    verdict = verilog_a.compare("tt_27c", response(500 * (1 + share), {}), response(500, {}))
    print(verdict.line())
    assert verdict.passed is passed


# gain just inside and just past 0.2 dB, in both senses
@pytest.mark.parametrize("step, passed", [(0.1999, True), (0.2001, False), (-0.1999, True), (-0.2001, False)])
def test_gain_is_held_to_0_2_db(step, passed):
    verdict = verilog_a.compare("tt_27c", response(500, {1e5: -6.0 + step}), response(500, {}))
    print(verdict.line())
    assert verdict.passed is passed
    assert verdict.gain_difference_db == pytest.approx(step)


@pytest.mark.parametrize("first, second", [(0.1, -0.15), (-0.15, 0.1)])
def test_the_largest_gain_difference_is_taken_in_either_order(first, second):
    verdict = verilog_a.compare("tt_27c", response(500, {1e3: -6.0 + first, 1e6: -6.0 + second}),
                                response(500, {}))
    largest, at_hz = (first, 1e3) if abs(first) > abs(second) else (second, 1e6)
    assert verdict.gain_difference_db == pytest.approx(largest)
    assert verdict.at_hz == pytest.approx(at_hz, rel=0.07)


def test_the_band_edges_are_read_between_points():
    bench = response(500, {})
    bench.gain_db = bench.gain_db.copy()
    bench.gain_db[-1] = 10.0
    verdict = verilog_a.compare("tt_27c", response(500, {}), bench)
    assert verdict.at_hz <= 5e6
    assert abs(verdict.gain_difference_db) < 0.2


def test_a_response_short_of_the_band_fails():
    short = response(500, {})
    short.frequency, short.gain_db = short.frequency[:100], short.gain_db[:100]
    with pytest.raises(SimulationError, match="does not rise over"):
        verilog_a.compare("tt_27c", response(500, {}), short)


@pytest.mark.parametrize("log, says", [
    ("supply_ua = 52.8\nbode_points = 134\nfp_khz = 498.5\n", "out_rms_na 0 times"),
    ("supply_ua = 52.8\nbode_points = 134\nfp_khz = 498.5\nfp_khz = 498.5\nout_rms_na = 8.06\n", "fp_khz 2 times"),
    ("supply_ua = 52.8\nbode_points = 134\nfp_khz = nan\nout_rms_na = 8.06\n", "fp_khz is nan"),
    ("supply_ua = 52.8\nbode_points = 134\nfp_khz = 4x8\nout_rms_na = 8.06\n", "not a number"),
    ("Error: unknown model apf_va_nokit\nsupply_ua = 52.8\n", "ngspice reported"),
])
def test_a_garbled_model_log_fails(log, says):
    with pytest.raises(SimulationError, match=says):
        verilog_a.model_figures(log, "model.log")


def test_a_garbled_response_line_fails(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text(" 1.0e1 -6.02 1.0e1 180.0\n 1.2e1 -6.02 1.2e1\n")
    with pytest.raises(SimulationError, match="line 2"):
        verilog_a.read_response(path)


def test_a_missing_card_or_model_exits_2(tmp_path, capsys):
    cards = tmp_path / "cards.spice"
    cards.write_text(".model apf_va_tt_27c apf_va\n+ g_in=1e-4\n")
    osdi = tmp_path / "apf.osdi"
    osdi.write_bytes(b"apf_va")
    assert verilog_a.main(["--cards", str(cards), "--osdi", str(osdi), "--out", str(tmp_path / "out")]) == 2
    assert "has no card of ss_m40c, ff_125c" in capsys.readouterr().err
    assert verilog_a.main(["--cards", str(cards), "--osdi", str(tmp_path / "none.osdi")]) == 2
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("+ g_in=", "+ g_in=x", 1), "not a number"),
    (lambda text: text.replace("+ c_in=", "+ c_inn=", 1), "exactly the model's parameters"),
    (lambda text: text.replace("+ v_in=", "v_in=", 1), "not a card line"),
    (lambda text: "", "holds no card"),
])
def test_a_garbled_cards_file_is_refused(tmp_path, edit, says):
    path = tmp_path / "cards.spice"
    path.write_text(edit(CARDS.read_text()))
    with pytest.raises(model.ModelError, match=says):
        model.read_cards(path)


# Build

def build_model(tmp_path, text):
    """Run make models in a copy of the Makefile with the given source; returns the exit status."""
    (tmp_path / "models").mkdir()
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    if text is not None:
        (tmp_path / "models" / "apf.va").write_text(text)
    done = subprocess.run(["make", "models"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("name, text, says", [
    ("garbled", (ROOT / "models" / "apf.va").read_text().replace("analog begin", "analog begn"), "OpenVAF failed"),
    ("empty", "", "declares no module apf_va"),
    ("missing", None, "No rule to make target"),
])
def test_a_bad_source_fails_the_build(tmp_path, name, text, says):
    status, log = build_model(tmp_path, text)
    assert status != 0
    assert says in log
    assert not (tmp_path / "build" / "models" / "apf.osdi").exists()


def test_the_model_builds(tmp_path):
    status, _ = build_model(tmp_path, (ROOT / "models" / "apf.va").read_text())
    assert status == 0
    assert (tmp_path / "build" / "models" / "apf.osdi").stat().st_size > 0


# The model against the tool and the transistor bench

def test_the_model_equations_are_the_tools_response(tmp_path):
    """The transfer that models/apf.va writes equals the tool's response of the extracted block."""
    block = block_file.load(ROOT / "blocks" / "apf.toml", ROOT)
    full = {"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")}
    library = Library(ROOT / "build" / "tables", 2, report=print, full_widths=full)
    sizes = sizes_file.read(ROOT / "sizes" / "apf.tcl")
    apf.need_all(block, library, sizes)
    library.build("pytest")
    evaluator = apf.Evaluator(block, library)
    found = model.parameters(evaluator, sizes, "tt_27c")

    operating = evaluator.operating(sizes, "tt_27c")
    apf.vb_filter(block, library, sizes, operating)
    tool = apf.response(block, operating, extracted=True)
    frequency = np.geomspace(10, 50e6, 200)
    difference = np.abs(model.transfer(found, frequency) / tool.transfer(frequency) - 1)
    print(f"largest difference of the model's transfer from the tool's: {difference.max():.2e}")
    assert difference.max() < 1e-9
    assert model.check(found, evaluator.frequencies)["fp_khz"] == pytest.approx(tool.fp() / 1e3, rel=1e-4)


def test_the_committed_cards_are_the_tools_own(tmp_path):
    """A fresh write of the held corners equals their committed cards."""
    out = tmp_path / "cards.spice"
    done = subprocess.run(["python3", "-m", "whichwidth", "model", "apf", "sizes/apf.tcl", "--corners",
                           ",".join(HELD), "--jobs", "2", "--out", str(out)], cwd=ROOT, capture_output=True,
                          text=True, timeout=1800)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    fresh, committed = model.read_cards(out), model.read_cards(CARDS)
    for corner in HELD:
        assert fresh[corner] == committed[corner], f"the card of {corner} differs from a fresh write"


def test_the_compiled_model_follows_its_equations(tmp_path):
    """ngspice's run of the compiled model against the Python form of its equations, at tt and 27 C."""
    assert OSDI.is_file(), f"{OSDI} is missing; make models compiles it"
    figures, reply = verilog_a.run_model("tt_27c", CARDS, OSDI, tmp_path, print)
    found = model.read_cards(CARDS)["tt_27c"]
    gain = 20 * np.log10(np.abs(model.transfer(found, reply.frequency)))
    print(f"largest gain difference {np.abs(gain - reply.gain_db).max():.2e} dB")
    assert np.abs(gain - reply.gain_db).max() < 1e-3

    # fp by hand from the card: the first-order pole, moved by the unequal paths
    checked = model.check(found, np.geomspace(100, 5e6, 400))
    assert figures["fp_khz"] == pytest.approx(checked["fp_khz"], rel=0.005)
    by_hand = found["g_d1"] / (2 * math.pi * found["c_d1"]) / 1e3
    print(f"fp {figures['fp_khz']:.2f} kHz in ngspice, {checked['fp_khz']:.2f} kHz from the equations, "
          f"pole {by_hand:.2f} kHz by hand")
    assert figures["fp_khz"] == pytest.approx(by_hand, rel=0.1)

    # supply and noise against the card
    assert figures["supply_ua"] == pytest.approx(found["i_supply"] * 1e6, rel=1e-4)
    assert figures["out_rms_na"] == pytest.approx(checked["noise_na"], rel=0.02)


def test_the_model_holds_the_transistor_bench(tmp_path):
    """fp within 5% and gain within 0.2 dB over 100 Hz to 5 MHz, after extraction, at three corners."""
    assert OSDI.is_file(), f"{OSDI} is missing; make models compiles it"
    status = verilog_a.main(["--out", str(tmp_path / "run")])
    assert status == 0


# Noise fit and the model command

def test_the_noise_fit_recovers_its_own_shapes():
    frequencies = np.geomspace(100, 5e6, 400)
    levels = [8e-24, 7e-19, 1.7e-23]
    density = model.shapes(frequencies, 500e3) @ np.array(levels)
    found = model.fit_noise(frequencies, density, 500e3)
    print(f"levels {levels}, fitted {found}")
    assert found == pytest.approx(levels, rel=1e-6)


def test_a_shape_of_negative_level_is_left_out():
    frequencies = np.geomspace(100, 5e6, 400)
    density = 1e-23 + 1e-18 / frequencies - 2e-24 / (1 + (frequencies / 500e3) ** 2)
    found = model.fit_noise(frequencies, density, 500e3)
    print(f"fitted {found}")
    assert found[2] == 0 and found[0] > 0 and found[1] > 0
    assert model.fitted_rms(frequencies, found, 500e3) == pytest.approx(
        math.sqrt(float(np.trapezoid(density, frequencies))), rel=1e-9)


@pytest.mark.parametrize("density", [np.zeros(400), np.full(400, np.nan), np.ones(3)])
def test_a_garbled_noise_density_is_refused(density):
    with pytest.raises(model.ModelError):
        model.fit_noise(np.geomspace(100, 5e6, 400), density, 500e3)


@pytest.mark.parametrize("options, says", [
    (["nokit", "sizes/apf.tcl"], "no block 'nokit'"),
    (["apf", "sizes/apf.tcl", "--corners", "tt_27c,nokit_27c"], "no corner nokit_27c"),
    (["apf", "sizes/none.tcl"], "none.tcl"),
])
def test_the_model_command_refuses_bad_input(tmp_path, capsys, options, says):
    from whichwidth.cli import main

    previous = os.getcwd()
    os.chdir(ROOT)
    try:
        status = main(["model", *options, "--out", str(tmp_path / "cards.spice")])
    finally:
        os.chdir(previous)
    assert status == 2
    assert says in capsys.readouterr().err
    assert not (tmp_path / "cards.spice").exists()
