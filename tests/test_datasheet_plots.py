# Datasheet plot tests

import importlib.util
import json
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "datasheet" / "plots.py"
CASES = ROOT / "tests" / "cases" / "datasheet.toml"
PLOTS = ("bode.png", "noise.png", "thd.png", "tail.png")

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def runs(tmp_path):
    """The good case written out as the datasheet runs leave it, and an empty folder for the plots."""
    for relative, text in tomllib.loads(CASES.read_text())["good"].items():
        path = tmp_path / "build" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    (tmp_path / "png").mkdir()
    print(f"wrote the datasheet case into {tmp_path}")
    return tmp_path


def draw(folder, capsys):
    status = plots.main(["--build", str(folder / "build"), "--out", str(folder / "png")])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, output.err


def test_good_case_draws_every_plot(runs):
    command = [sys.executable, str(SCRIPT), "--build", str(runs / "build"), "--out", str(runs / "png")]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "fp at tt_27c (kHz): 550 here, 550 from signoff" in result.stdout
    assert "output noise at tt_27c (nA rms): 8.9442 here" in result.stdout
    for name in PLOTS:
        assert (runs / "png" / name).stat().st_size > 10000, name


def test_missing_file_fails(runs, capsys):
    (runs / "build" / "noise" / "spec" / "noise_density" / "tt_27c" / "noise_density.txt").unlink()
    status, error = draw(runs, capsys)
    assert status == 2
    assert "noise_density.txt is missing" in error


def test_missing_folder_fails(runs, capsys):
    shutil.rmtree(runs / "build" / "tail")
    status, error = draw(runs, capsys)
    assert status == 2
    assert "tail is missing" in error


def test_garbled_bode_line_fails(runs, capsys):
    path = runs / "build" / "bode" / "spec" / "bode" / "tt_27c" / "bode.txt"
    path.write_text(path.read_text().replace("-6.12 1.0e+05 150.0", "-6.12 1.0e+05 1S0.0"))
    status, error = draw(runs, capsys)
    assert status == 2
    assert "line 3: '1S0.0' is not a number" in error


def test_short_values_line_fails(runs, capsys):
    path = runs / "build" / "thd" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("thd,fs_m40c,10.0,%,layout", "thd,fs_m40c,10.0"))
    status, error = draw(runs, capsys)
    assert status == 2
    assert "line 3: 3 fields, not 5" in error


def test_schematic_figures_fail(runs, capsys):
    path = runs / "build" / "tail" / "r1_25" / "sim" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("thd,tt_27c,6.3,%,layout", "thd,tt_27c,6.3,%,schematic"))
    status, error = draw(runs, capsys)
    assert status == 2
    assert "simulated on the schematic" in error


def test_noise_that_disagrees_with_signoff_fails(runs, capsys):
    path = runs / "build" / "noise" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("8.9442", "9.4"))
    status, error = draw(runs, capsys)
    assert status == 2
    assert "output noise at tt_27c (nA rms) differs from signoff by -4.85%" in error


def test_worst_picks_either_order():
    for found in ({"tt_125c": 86.8, "ff_125c": 86.9}, {"ff_125c": 86.9, "tt_125c": 86.8}):
        print("worst of", found)
        assert plots.worst(found) == ("ff_125c", 86.9)
        assert plots.worst(found, min) == ("tt_125c", 86.8)


def test_prediction_takes_the_worst_hot_corner(tmp_path):
    for supply in ({"tt_27c": 52.8, "ff_125c": 86.9, "ss_125c": 86.8},
                   {"ss_125c": 86.8, "tt_27c": 52.8, "ff_125c": 86.9}):
        path = tmp_path / "apf_predicted.json"
        path.write_text(json.dumps({"tail_ua": 9.98, "thd_pct": 5.5, "supply_ua": supply}))
        found = plots.prediction(path)
        print("picked", found)
        assert (found["hot_corner"], found["hot"], found["supply"]) == ("ff_125c", 86.9, 52.8)


def test_crossing_and_rms_by_hand():
    # 150 to 30 degrees from 100 kHz to 1 MHz crosses 90 halfway, at 550 kHz
    assert plots.falling_crossing([1e4, 1e5, 1e6], [170, 150, 30]) == pytest.approx(550e3)

    # 4 pA/rtHz over 100 Hz to 5 MHz is 4e-12 * sqrt(4999900) A rms
    assert plots.band_rms([100, 1e4, 5e6], [4e-12] * 3) == pytest.approx(4e-12 * math.sqrt(4999900))


def test_tail_sweep_patches_only_r1():
    spec = importlib.util.spec_from_file_location("datasheet_tail", ROOT / "doc" / "datasheet" / "tail.py")
    tail = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tail)
    sizes = "set r1_w 0.69\nset r1_l 23.43\nset r1_count 2\n"
    assert tail.patched(sizes, 29.3) == "set r1_w 0.69\nset r1_l 29.3\nset r1_count 2\n"
    assert tail.lengths("29.3,20.4,23.43") == [20.4, 23.43, 29.3]
    for bad in ("set r1_w 0.69\n", sizes + "set r1_l 20\n"):
        print("patching", bad.splitlines())
        with pytest.raises(tail.SweepError, match="exactly one 'set r1_l' line"):
            tail.patched(bad, 20)
    with pytest.raises(tail.SweepError, match="not a list of lengths"):
        tail.lengths("20,x")
