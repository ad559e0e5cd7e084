"""Bench schematic of the apf symbol"""

import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from whichwidth.ngspice import copy_tracked

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "stand_in_ngspice"
SCRIPT = ROOT / "benches" / "symbol_bench.py"

spec = importlib.util.spec_from_file_location("symbol_bench", SCRIPT)
symbol_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(symbol_bench)

FP_KHZ = 523.29
GAIN_ERR_DB = 0.1119


def figures(fp_khz=FP_KHZ, gain_err_db=GAIN_ERR_DB):
    return {"ac.fp_khz": fp_khz, "ac.gain_err_db": gain_err_db, "ac.err_100hz_db": 0.1, "ac.err_5mhz_db": 0.11}


def judge(monkeypatch, tmp_path, bench):
    """Exit status of the script with these bench figures against the reference figures."""
    netlist = tmp_path / "apf_tb.spice"
    netlist.write_text("* stand-in\n.end\n")
    monkeypatch.setattr(symbol_bench, "run_bench", lambda netlist, folder, say: bench)
    monkeypatch.setattr(symbol_bench, "run_reference", lambda folder, say: figures())
    return symbol_bench.main(["--netlist", str(netlist), "--out", str(tmp_path / "out")])


def control(text):
    """The .control block of a deck, from .control to .endc."""
    lines = [line.rstrip() for line in text.splitlines()]
    start = [index for index, line in enumerate(lines) if line.lower() == ".control"]
    end = [index for index, line in enumerate(lines) if line.lower() == ".endc"]
    assert len(start) == 1 and len(end) == 1, "not one .control block"
    return lines[start[0]:end[0] + 1]


def netlist_bench(project, mode, cell, output):
    environment = dict(os.environ, HOME=str(project / "build" / "home"))
    (project / "build" / "home" / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["sh", "xschem/netlist.sh", *([mode] if mode else []), cell, str(output)]
    print(" ".join(command))
    done = subprocess.run(command, cwd=project, env=environment, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    """Put the stand-in ngspice first on PATH; returns a writer of the output that it prints."""
    monkeypatch.setenv("PATH", f"{STAND_IN}{os.pathsep}{os.environ['PATH']}")
    bench = tomllib.loads((CASES / "symbol_bench.toml").read_text())["bench"]
    netlist = tmp_path / "apf_tb.spice"
    netlist.write_text("* stand-in\n.end\n")

    def write(edit=lambda text: text):
        output = tmp_path / "output.txt"
        output.write_text(edit(bench))
        monkeypatch.setenv("STAND_IN_OUTPUT", str(output))
        return ["--netlist", str(netlist), "--out", str(tmp_path / "out")]

    return write


def never_run(folder, say):
    raise AssertionError("signoff sim ran after the bench failed")


# comparison


@pytest.mark.parametrize("ratio", [1.0051, 0.9949])
def test_fp_past_the_limit_fails(monkeypatch, tmp_path, ratio):
    assert judge(monkeypatch, tmp_path, figures(fp_khz=FP_KHZ * ratio)) == 1


@pytest.mark.parametrize("ratio", [1.0049, 0.9951])
def test_fp_inside_the_limit_passes(monkeypatch, tmp_path, ratio):
    assert judge(monkeypatch, tmp_path, figures(fp_khz=FP_KHZ * ratio)) == 0


@pytest.mark.parametrize("step_db", [0.0201, -0.0201])
def test_gain_error_past_the_limit_fails(monkeypatch, tmp_path, step_db):
    assert judge(monkeypatch, tmp_path, figures(gain_err_db=GAIN_ERR_DB + step_db)) == 1


@pytest.mark.parametrize("step_db", [0.0199, -0.0199])
def test_gain_error_inside_the_limit_passes(monkeypatch, tmp_path, step_db):
    assert judge(monkeypatch, tmp_path, figures(gain_err_db=GAIN_ERR_DB + step_db)) == 0


def test_comparison_names_the_figure_past_its_limit():
    checks = symbol_bench.compare(figures(fp_khz=FP_KHZ * 1.0051, gain_err_db=GAIN_ERR_DB + 0.0199), figures())
    for check in checks:
        print(check.line())
    assert [check.name for check in checks if not check.passed] == ["fp_khz"]
    assert checks[0].difference == pytest.approx(0.51)
    assert checks[1].difference == pytest.approx(0.0199)


# bench output


def test_stored_output_gives_the_figures(stand_in, monkeypatch):
    arguments = stand_in()
    monkeypatch.setattr(symbol_bench, "run_reference", lambda folder, say: figures())
    assert symbol_bench.main(arguments) == 0


@pytest.mark.parametrize("name", ["fp_khz", "gain_err_db"])
def test_missing_figure_exits_2(stand_in, monkeypatch, name):
    arguments = stand_in(lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} =")))
    monkeypatch.setattr(symbol_bench, "run_reference", never_run)
    assert symbol_bench.main(arguments) == 2


@pytest.mark.parametrize("name, value", [("fp_khz", "garbled"), ("gain_err_db", "1.2.3"), ("fp_khz", "nan")])
def test_garbled_figure_exits_2(stand_in, monkeypatch, name, value):
    arguments = stand_in(lambda text: re.sub(rf"^{name} = \S+", f"{name} = {value}", text, flags=re.M))
    monkeypatch.setattr(symbol_bench, "run_reference", never_run)
    assert symbol_bench.main(arguments) == 2


def test_bias_that_never_started_exits_2(stand_in, monkeypatch):
    arguments = stand_in(lambda text: text.replace("No. of Data Rows : 134",
                                                   "Error: VB is below 0.3 V, so the bias never started"))
    monkeypatch.setattr(symbol_bench, "run_reference", never_run)
    assert symbol_bench.main(arguments) == 2


def test_missing_ngspice_exits_2(stand_in, monkeypatch, tmp_path):
    arguments = stand_in()
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert symbol_bench.main(arguments) == 2


def test_missing_netlist_exits_2(tmp_path):
    assert symbol_bench.main(["--netlist", str(tmp_path / "apf_tb.spice"), "--out", str(tmp_path / "out")]) == 2


def test_script_exits_2_without_a_netlist(tmp_path):
    command = [sys.executable, str(SCRIPT), "--netlist", str(tmp_path / "apf_tb.spice"), "--out", str(tmp_path / "out")]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode == 2
    assert "apf_tb.spice is missing" in done.stdout


# netlist


def test_bench_netlists_as_a_top_level(tmp_path):
    output = tmp_path / "apf_tb.spice"
    done = netlist_bench(ROOT, "--bench", "apf_tb", output)
    assert done.returncode == 0
    text = output.read_text()
    lines = [line.lower() for line in text.splitlines()]

    # check the top level, the kit and the hierarchy
    assert not any(line.startswith(".subckt apf_tb") for line in lines)
    assert lines[-1] == ".end"
    assert f".lib {os.environ['PDK_ROOT']}/sky130a/libs.tech/combined/sky130.lib.spice tt".lower() in lines
    assert ".temp 27" in lines
    for cell in ("apf", "ptat_bias", "apf_core"):
        assert any(line.startswith(f".subckt {cell} ") for line in lines), cell

    # check the instance of the symbol, which carries no m=
    instance = [line for line in lines if line.startswith("xdut ")]
    assert instance == ["xdut in out vdd gnd apf"]

    # check the measurements against the ac bench
    assert control(text) == control((ROOT / "benches" / "ac.sp").read_text())


def test_bench_refused_as_a_cell(tmp_path):
    done = netlist_bench(ROOT, None, "apf_tb", tmp_path / "apf_tb.spice")
    assert done.returncode != 0
    assert "there is no .subckt apf_tb" in done.stderr
    assert not (tmp_path / "apf_tb.spice").exists()


def test_cell_refused_as_a_bench(tmp_path):
    done = netlist_bench(ROOT, "--bench", "apf", tmp_path / "apf.spice")
    assert done.returncode != 0
    assert "loads no sky130A models" in done.stderr


# simulation


def test_bench_schematic_matches_the_ac_bench(tmp_path):
    """Netlist a copy of the project with make netlist, and run the script there."""
    work = tmp_path / "project"
    total = copy_tracked(work, ROOT)
    shutil.rmtree(work / "build", ignore_errors=True)
    home = work / "build" / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), OMP_NUM_THREADS="1")
    print(f"copied {total} tracked files into {work}")

    # netlist the cells and the bench
    done = subprocess.run(["make", "-s", "netlist", f"PYTHON={sys.executable}"], cwd=work, env=environment,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, "make netlist failed"

    # run both benches
    done = subprocess.run([sys.executable, "benches/symbol_bench.py"], cwd=work, env=environment,
                          capture_output=True, text=True, timeout=1200)
    print(done.stdout + done.stderr)
    found = {}
    for match in re.finditer(r"^symbol_bench: (bench|ac\.sp) fp_khz = (\S+), gain_err_db = (\S+)$", done.stdout, re.M):
        found[match[1]] = (float(match[2]), float(match[3]))
    assert set(found) == {"bench", "ac.sp"}, "the script printed no figures of both runs"

    # hold fp and the gain error
    (fp_bench, gain_bench), (fp_reference, gain_reference) = found["bench"], found["ac.sp"]
    assert abs(fp_bench / fp_reference - 1) <= 0.005
    assert abs(gain_bench - gain_reference) <= 0.02
    assert done.returncode == 0
