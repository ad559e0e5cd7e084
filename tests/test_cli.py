"""Command line of the package"""

import pathlib
import subprocess
import sys

import pytest

import whichwidth
from whichwidth import tables
from whichwidth.cli import main

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_version_is_printed(capsys):
    try:
        main(["--version"])
    except SystemExit as stop:
        assert stop.code == 0
    assert whichwidth.__version__ in capsys.readouterr().out


def test_every_stage_is_dispatched(capsys):
    for stage in whichwidth.STAGES:
        print(f"whichwidth {stage} --help")
        try:
            status = main([stage, "--help"])
        except SystemExit as stop:
            status = stop.code
        assert status in (0, 2)
        assert "not built yet" not in capsys.readouterr().err


@pytest.mark.parametrize("stage, command", [("apf", "whichwidth size apf"), ("bias", "whichwidth size apf"),
                                            ("render", "whichwidth size apf --write")])
def test_sizing_stages_point_at_size(capsys, stage, command):
    assert main([stage]) == 2
    assert command in capsys.readouterr().err


@pytest.mark.parametrize("command", ["size", "predict"])
def test_size_and_predict_have_their_own_help(capsys, command):
    try:
        main([command, "--help"])
    except SystemExit as stop:
        assert stop.code == 0
    assert "--tables" in capsys.readouterr().out


def test_tables_has_its_own_help(capsys):
    try:
        main(["tables", "--help"])
    except SystemExit as stop:
        assert stop.code == 0
    assert "--corners" in capsys.readouterr().out


def test_unknown_stage_is_refused(capsys):
    assert main(["nokit"]) == 2
    assert "unknown stage" in capsys.readouterr().err


def test_module_runs():
    result = subprocess.run([sys.executable, "-m", "whichwidth", "apf"], capture_output=True, text=True)
    assert result.returncode == 2


@pytest.mark.parametrize("command", [["size", "apf"], ["predict", "apf", str(ROOT / "sizes" / "apf.tcl")],
                                     ["model", "apf", str(ROOT / "sizes" / "apf.tcl")]])
def test_jobs_reach_the_table_builds(tmp_path, capsys, monkeypatch, command):
    asked = []

    def ensure(requests, out, jobs, *rest):
        asked.append(jobs)
        raise tables.TableError("stopped before any ngspice run")

    monkeypatch.setattr(tables, "ensure", ensure)
    status = main([*command, "--root", str(ROOT), "--tables", str(tmp_path), "--jobs", "2"])
    print(f"{' '.join(command)} --jobs 2: exit {status}, builds asked with jobs {asked}")
    assert status == 2 and asked == [2]
    assert "stopped before any ngspice run" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, message", [("0", "--jobs must be at least 1"), ("two", "invalid int value")])
def test_bad_jobs_are_refused(tmp_path, capsys, jobs, message):
    try:
        status = main(["size", "apf", "--root", str(ROOT), "--tables", str(tmp_path), "--jobs", jobs])
    except SystemExit as stop:
        status = stop.code
    err = capsys.readouterr().err
    print(f"--jobs {jobs}: exit {status}, {err.strip()}")
    assert status == 2 and message in err


TABLE = pathlib.Path(__file__).resolve().parent / "cases" / "tables" / "nfet_tt_27.npz"


def test_lookup_prints_the_point(capsys):
    assert main(["lookup", str(TABLE), "--gm-id", "8", "--length", "2", "--vds", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["gm_id"]) == 8.0
    assert printed["saturated"] == "True"
    assert float(printed["id_per_um"]) > 0


@pytest.mark.parametrize("options", [["--gm-id", "40", "--length", "2", "--vds", "1.2"],
                                     ["--gm-id", "8", "--length", "9", "--vds", "1.2"],
                                     ["--gm-id", "8", "--length", "2", "--vds", "3.4"]])
def test_lookup_outside_the_table_is_refused(capsys, options):
    assert main(["lookup", str(TABLE)] + options) == 2
    assert "outside" in capsys.readouterr().err


@pytest.mark.parametrize("content", [None, b"garbled"])
def test_lookup_of_a_bad_table_is_refused(tmp_path, capsys, content):
    path = tmp_path / "nfet_tt_27.npz"
    if content is not None:
        path.write_bytes(content)
    assert main(["lookup", str(path), "--gm-id", "8", "--length", "2", "--vds", "1.2"]) == 2
    assert "whichwidth lookup:" in capsys.readouterr().err
