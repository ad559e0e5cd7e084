# Gain-flatness yield tests

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "gain_yield.py"
CASES = ROOT / "tests" / "cases" / "gain_yield.toml"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The sample folders of every case, written out as signoff sim leaves them."""
    folder = tmp_path_factory.mktemp("gain_yield")
    for case, files in tomllib.loads(CASES.read_text()).items():
        for relative, text in files.items():
            path = folder / case / relative
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    print(f"wrote the gain-yield cases into {folder}")
    return folder


def run(*args):
    command = [sys.executable, str(SCRIPT), *map(str, args)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result


def rows(stdout):
    """Table rows by corner, as lists of cells."""
    found = {}
    for line in stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = cells
    return found


# Limit edges
def test_just_past_limit_counts_and_just_under_does_not(runs):
    result = run(runs / "edges", "--samples", 3)
    assert result.returncode == 0
    row = rows(result.stdout)["tt_27c"]
    assert row[1] == "3"
    assert row[5] == "1 (33.3%)"


def test_nominal_run_is_not_a_sample(runs):
    result = run(runs / "edges")
    assert result.returncode == 0
    assert "9.900" not in result.stdout
    assert rows(result.stdout)["tt_27c"][4] == "0.500 to 0.500"


def test_limit_option_moves_the_edge(runs):
    result = run(runs / "edges", "--limit", 0.49999)
    assert result.returncode == 0
    assert rows(result.stdout)["tt_27c"][5] == "2 (66.7%)"


# Worst of unequal values, in both orders
@pytest.mark.parametrize("case", ["rising", "falling"])
def test_worst_sample_in_either_order(runs, case):
    result = run(runs / case, "--samples", 2, "--corner", "tt_m40c,tt_125c", "--limit", 0.2)
    assert result.returncode == 0
    table = rows(result.stdout)
    assert list(table) == ["tt_m40c", "tt_125c"]
    assert table["tt_m40c"][3] == "480.0 to 520.0"
    assert table["tt_m40c"][4] == "0.100 to 0.300"
    assert table["tt_m40c"][5] == "1 (50.0%)"
    assert table["tt_125c"][3] == "490.0 to 510.0"
    assert table["tt_125c"][4] == "0.200 to 0.250"
    assert table["tt_125c"][5] == "1 (50.0%)"


def test_spread_of_the_pole_frequency(runs):
    result = run(runs / "rising", "--corner", "tt_m40c")
    assert result.returncode == 0
    # sample deviation of 480 and 520 over their mean of 500
    assert rows(result.stdout)["tt_m40c"][2] == "5.66%"


def test_reads_the_bench_folder_itself(runs):
    result = run(runs / "rising" / "spec" / "ac")
    assert result.returncode == 0
    assert set(rows(result.stdout)) == {"tt_m40c", "tt_125c"}


# Bad input
BAD = {
    "missing_folder": (["no_such_run"], "is not a folder"),
    "no_samples": (["no_samples"], "no CORNER_sample_N folders"),
    "no_gain_line": (["no_gain"], "0 gain_err_db lines"),
    "two_gain_lines": (["two_gains"], "2 gain_err_db lines"),
    "no_fp_line": (["no_fp"], "0 fp_khz lines"),
    "garbled_number": (["garbled"], "'1.0e-0x', not a number"),
    "not_finite": (["not_finite"], "gain_err_db is nan"),
    "missing_log": (["no_log"], "command.log is missing"),
    "fewer_samples": (["edges", "--samples", 500], "tt_27c has 3 samples, fewer than 500"),
    "missing_corner": (["rising", "--corner", "tt_27c"], "no samples of tt_27c"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_fails(runs, case):
    folder, *options = BAD[case][0]
    result = run(runs / folder, *options)
    assert result.returncode == 2
    assert BAD[case][1] in result.stderr
    assert result.stdout == ""
