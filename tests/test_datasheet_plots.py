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
    path.write_text(path.read_text().replace("thd,ff_m40c,10.0,%,layout", "thd,ff_m40c,10.0"))
    status, error = draw(runs, capsys)
    assert status == 2
    assert "line 3: 3 fields, not 5" in error


def test_schematic_figures_fail(runs, capsys):
    path = runs / "build" / "tail" / "r1_x1" / "sim" / "spec" / "values.csv"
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
        path.write_text(json.dumps({"tail_ua": 9.98, "thd_pct": 5.5, "supply_ua": supply,
                                    "bias": {"r1": {"coefficient_ppm": 0.0}}}))
        found = plots.prediction(path)
        print("picked", found)
        assert (found["hot_corner"], found["hot"], found["supply"]) == ("ff_125c", 86.9, 52.8)


@pytest.mark.parametrize("coefficient, passes", [(10.0, True), (-10.0, True), (10.01, False), (-10.01, False)])
def test_prediction_holds_r1_coefficient_near_zero(tmp_path, coefficient, passes):
    path = tmp_path / "apf_predicted.json"
    path.write_text(json.dumps({"tail_ua": 9.98, "thd_pct": 5.5, "supply_ua": {"tt_27c": 52.8, "ss_125c": 70.3},
                                "bias": {"r1": {"coefficient_ppm": coefficient}}}))
    print("R1 coefficient", coefficient)
    if passes:
        assert plots.prediction(path)["coefficient"] == coefficient
    else:
        with pytest.raises(plots.DatasheetError, match="composition was not kept"):
            plots.prediction(path)


def test_prediction_without_r1_coefficient_fails(tmp_path):
    path = tmp_path / "apf_predicted.json"
    path.write_text(json.dumps({"tail_ua": 9.98, "thd_pct": 5.5, "supply_ua": {"tt_27c": 52.8, "ss_125c": 70.3}}))
    with pytest.raises(plots.DatasheetError, match="or R1 coefficient"):
        plots.prediction(path)


@pytest.mark.parametrize("name", ["r1_20", "r1_xabc", "r1_x0", "r1_x-1", "r1_xnan"])
def test_tail_folder_not_named_by_its_scale_fails(runs, capsys, name):
    (runs / "build" / "tail" / "r1_x1").rename(runs / "build" / "tail" / name)
    status, error = draw(runs, capsys)
    assert status == 2
    assert f"{name}: not a folder name of the form r1_xFACTOR" in error


def test_crossing_and_rms_by_hand():
    # 150 to 30 degrees from 100 kHz to 1 MHz crosses 90 halfway, at 550 kHz
    assert plots.falling_crossing([1e4, 1e5, 1e6], [170, 150, 30]) == pytest.approx(550e3)

    # 4 pA/rtHz over 100 Hz to 5 MHz is 4e-12 * sqrt(4999900) A rms
    assert plots.band_rms([100, 1e4, 5e6], [4e-12] * 3) == pytest.approx(4e-12 * math.sqrt(4999900))


def load_tail():
    spec = importlib.util.spec_from_file_location("datasheet_tail", ROOT / "doc" / "datasheet" / "tail.py")
    tail = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tail)
    return tail


SIZES = "set r1_w 0.69\nset r1_l 7.09\nset r1_count 1\nset r1n_w 0.69\nset r1n_l 34.64\nset r1n_count 7\n"


def test_tail_sweep_scales_both_materials_of_r1():
    tail = load_tail()

    # 6.381 and 31.176 um land on the 5 nm grid
    assert tail.patched(SIZES, 0.9) == SIZES.replace("r1_l 7.09", "r1_l 6.38").replace("r1n_l 34.64", "r1n_l 31.175")
    assert tail.patched(SIZES, 1) == SIZES
    assert tail.lengths(tail.patched(SIZES, 1.2)) == {"r1_l": 8.51, "r1n_l": 41.57}
    print("patched R1 x0.9 and x1.2")


@pytest.mark.parametrize("sizes", [
    "set r1_w 0.69\nset r1_l 7.09\n",
    "set r1n_l 34.64\n",
    SIZES + "set r1_l 7\n",
    SIZES + "set r1n_l 30\n",
    "",
], ids=["no r1n_l", "no r1_l", "two r1_l", "two r1n_l", "empty"])
def test_tail_sweep_needs_exactly_one_line_of_each_length(sizes):
    tail = load_tail()
    print("patching", sizes.splitlines())
    with pytest.raises(tail.SweepError, match="exactly one 'set r1n?_l' line"):
        tail.patched(sizes, 0.9)


@pytest.mark.parametrize("sizes", [SIZES.replace("r1n_l 34.64", "r1n_l 34,64"), SIZES.replace("r1_l 7.09", "r1_l 0"),
                                   SIZES.replace("r1_l 7.09", "r1_l nan")])
def test_tail_sweep_refuses_a_garbled_length(sizes):
    tail = load_tail()
    print("patching", sizes.splitlines())
    with pytest.raises(tail.SweepError, match="is not a (positive )?length in um"):
        tail.patched(sizes, 0.9)


def test_tail_sweep_scales_at_their_limits():
    tail = load_tail()
    assert tail.scales("1.2,0.9,1,0.9") == [0.9, 1, 1.2]
    assert tail.scales("0.25,4") == [0.25, 4]
    for bad in ("0.2499", "4.001", "0", "-1", "1,nan", "inf"):
        print("scales", bad)
        with pytest.raises(tail.SweepError, match="outside 0.25 to 4"):
            tail.scales(bad)
    for bad in ("0.9,x", "", "0.9,,1", "0.9;1", "20 um"):
        print("scales", repr(bad))
        with pytest.raises(tail.SweepError, match="not a list of scale factors"):
            tail.scales(bad)


@pytest.mark.parametrize("case", ["garbled predict", "garbled simulate", "past a limit", "missing sizes",
                                  "sizes without r1n_l"])
def test_tail_sweep_exits_2_before_it_runs(tmp_path, capsys, case):
    tail = load_tail()
    sizes = tmp_path / "apf.tcl"
    sizes.write_text("set r1_l 7.09\n" if case == "sizes without r1n_l" else SIZES)
    arguments = {"--predict": "0.9,1", "--simulate": "1", "--sizes": str(sizes)}
    if case == "garbled predict":
        arguments["--predict"] = "0.9,1.x"
    elif case == "garbled simulate":
        arguments["--simulate"] = "one"
    elif case == "past a limit":
        arguments["--predict"] = "0.9,4.01"
    elif case == "missing sizes":
        sizes.unlink()
    out = tmp_path / "out"
    argv = ["--tables", str(tmp_path / "tables"), "--out", str(out)]
    for option, value in arguments.items():
        argv += [option, value]
    status = tail.main(argv)
    error = capsys.readouterr().err
    print(case, "exits", status, error)
    assert status == 2
    assert error.startswith("tail: ")
    assert not out.exists()
