"""Command line of the package"""

import pathlib
import subprocess
import sys

import pytest

import whichwidth
from whichwidth import lookup, tables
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
    out = capsys.readouterr().out
    print(out)
    printed = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        printed[name] = value.split(" ", 1) + [""] * (" " not in value)
    assert printed["device"] == ["nfet", ""]
    assert printed["finger_width"] == ["5", "um"]
    assert printed["saturated"] == ["True", ""]
    units = {"gm_id": "1/V", "length": "um", "vds": "V", "vsb": "V", "vgs": "V", "id_per_um": "A/um",
             "gm_gds": "V/V", "ft": "Hz", "vdsat": "V", "white_per_ua": "A^2/Hz/uA", "flicker_per_ua": "A^2/Hz/uA",
             "flicker_frequency": "Hz", "gmbs_gm": "", "flicker_slope": "", "gamma": ""}
    assert {name: printed[name][1] for name in units} == units

    # every figure to six digits of the table's own
    point = lookup.load(TABLE).at(8, 2, 1.2)
    for name in units:
        assert float(printed[name][0]) == pytest.approx(getattr(point, name), rel=1e-5), name
    assert 1e8 < float(printed["ft"][0]) < 1e9


def test_lookup_of_a_missing_table_names_the_command(tmp_path, capsys):
    path = tmp_path / "nfet_tt_27.npz"
    assert main(["lookup", str(path), "--gm-id", "8", "--length", "2", "--vds", "1.2"]) == 2
    err = capsys.readouterr().err
    print(err)
    assert f"no table file {path}; `whichwidth tables --corners tt --temps 27 --devices nfet --out {tmp_path}` " \
           "builds it" in err


def test_the_named_command_builds_the_missing_table(tmp_path, capsys):
    path = tmp_path / "nfet_ss_m40_w0p42_l0p5_dc.npz"
    assert main(["lookup", str(path), "--gm-id", "8", "--length", "0.5", "--vds", "1.2"]) == 2
    err = capsys.readouterr().err
    print(err)
    command = err.split("`")[1]
    assert command == (f"whichwidth tables --corners ss --temps -40 --devices nfet --width 0.42 --lengths 0.5 "
                       f"--dc-only --out {tmp_path}")

    # run it, which sweeps the kit's narrowest and shortest device
    print(f"running {command}")
    assert main(command.split()[1:]) == 0
    print(capsys.readouterr().out)
    assert path.is_file()
    assert main(["lookup", str(path), "--gm-id", "8", "--length", "0.5", "--vds", "1.2"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "finger_width = 0.42 um" in out and "saturated = False" in out


def test_lookup_of_an_unknown_file_name_names_no_command(tmp_path, capsys):
    path = tmp_path / "nfet_tt_27_w0p3.npz"
    assert main(["lookup", str(path), "--gm-id", "8", "--length", "2", "--vds", "1.2"]) == 2
    err = capsys.readouterr().err
    print(err)
    assert f"no table file {path}\n" in err and "`" not in err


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
