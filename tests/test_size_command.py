"""Inputs and outputs of size and predict"""

import json
import os
import pathlib

import pytest

from whichwidth import apf, block as block_file, cli
from whichwidth.cli import main
from whichwidth.library import Library

from conftest import with_core

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "apf.tcl"
TABLES = str(ROOT / "build" / "tables")
JOBS = max(1, min(2, len(os.sched_getaffinity(0))))


@pytest.fixture
def builds(monkeypatch):
    """Record every table build that a run starts, and build nothing."""
    started = []
    monkeypatch.setattr(Library, "build", lambda self, command="whichwidth": started.append(list(self.requests)))
    return started


def run(capsys, argv):
    status = main(argv)
    out, error = capsys.readouterr()
    print(out[-3000:], error)
    return status, out, error


def arguments(command, tables, *options):
    head = ["size", "apf"] if command == "size" else ["predict", "apf", str(SIZES)]
    return [*head, "--root", str(ROOT), "--tables", str(tables), *options]


# Folders that cannot be written. The tests run as root, which writes through chmod 0o500, so they
# use places that refuse root too: a path below a regular file, and /proc, which takes no new file.

def below_a_file(tmp_path):
    (tmp_path / "file").write_text("a regular file\n")
    return tmp_path / "file" / "out"


@pytest.mark.parametrize("command", ["size", "predict"])
@pytest.mark.parametrize("place", ["below a file", "proc"])
def test_an_out_folder_that_cannot_be_written_is_refused_before_any_table(capsys, tmp_path, builds, command, place):
    tables = tmp_path / "tables"
    tables.mkdir()
    out = below_a_file(tmp_path) if place == "below a file" else pathlib.Path("/proc")
    status, _, error = run(capsys, arguments(command, tables, "--out", str(out)))
    assert status == 2
    assert f"cannot write the report into {out}" in error
    assert builds == []
    assert list(tables.iterdir()) == []


@pytest.mark.parametrize("command", ["size", "predict"])
def test_a_plots_folder_that_cannot_be_written_is_refused(capsys, tmp_path, builds, command):
    tables = tmp_path / "tables"
    plots = below_a_file(tmp_path)
    status, _, error = run(capsys, arguments(command, tables, "--out", str(tmp_path / "out"), "--plots", str(plots)))
    assert status == 2
    assert f"cannot write the plots into {plots}" in error
    assert builds == []


def test_a_sizes_folder_that_cannot_be_written_is_refused(capsys, tmp_path, builds, block_copy):
    folder = below_a_file(tmp_path)
    path = block_copy(lambda text: text.replace(f'sizes = "{tmp_path / "apf.tcl"}"', f'sizes = "{folder / "apf.tcl"}"'))
    status, _, error = run(capsys, arguments("size", tmp_path / "tables", "--block-file", str(path), "--out",
                                             str(tmp_path / "out"), "--write"))
    assert status == 2
    assert f"cannot write the sizes file into {folder}" in error
    assert builds == []


def test_a_missing_folder_is_created_and_left_empty(tmp_path):
    folder = tmp_path / "a" / "b"
    cli.writable(folder, "the report")
    assert folder.is_dir() and list(folder.iterdir()) == []


# The fp target against the window of the specification's fp row

def kept(text):
    return with_core(text)


def searched(text):
    return text


def target(value, core):
    return lambda text: core(text).replace("fp_khz = 500\n", f"fp_khz = {value}\n")


@pytest.mark.parametrize("core", [kept, searched])
@pytest.mark.parametrize("value, side", [(399.9, "below"), (650.1, "above"), (5000, "above")])
def test_a_target_outside_the_window_is_refused_at_once(capsys, tmp_path, builds, block_copy, core, value, side):
    path = block_copy(target(value, core))
    assert (block_file.load(path, ROOT).core is None) == (core is searched)
    status, out, error = run(capsys, arguments("size", tmp_path / "tables", "--block-file", str(path), "--out",
                                               str(tmp_path / "out")))
    assert status == 2
    assert f"the fp target of {value:g} kHz lies {side} the window of the specification's fp row, 400 to 650 kHz" \
        in error
    assert builds == []
    assert "bias:" not in out


@pytest.mark.parametrize("core", [kept, searched])
@pytest.mark.parametrize("value", [400.1, 649.9])
def test_a_target_just_inside_the_window_is_not_refused_by_it(tmp_path, block_copy, core, value):
    block = block_file.load(block_copy(target(value, core)), ROOT)
    apf.Sizer(block, Library(tmp_path), report=print).check_target()


@pytest.mark.parametrize("value", [400.1, 649.9])
def test_a_kept_core_outside_the_target_is_refused_before_the_bias_choice(capsys, tmp_path, block_copy, value):
    # the hand core gives about 498 kHz after extraction, outside 3% of either target
    path = block_copy(target(value, kept))
    status, out, error = run(capsys, ["size", "apf", "--block-file", str(path), "--root", str(ROOT), "--tables",
                                      TABLES, "--jobs", str(JOBS), "--out", str(tmp_path / "out")])
    assert status == 2
    assert "the window of the specification" not in error
    assert "the kept core misses as fp after extraction" in error and "the bias cannot move fp" in error
    assert "copies of 1 fingers miss" not in out


# The pending list that carries a missed row

def predict(capsys, tmp_path, path):
    out = tmp_path / "out" / "new"
    status, printed, error = run(capsys, ["predict", "apf", str(SIZES), "--block-file", str(path), "--root", str(ROOT),
                                          "--tables", TABLES, "--jobs", str(JOBS), "--out", str(out)])
    return status, printed, error, out


def test_a_missed_row_carried_by_the_pending_list_is_marked(capsys, tmp_path, block_copy):
    status, printed, _, out = predict(capsys, tmp_path, block_copy())
    assert status == 0
    lines = printed.splitlines()
    assert [line for line in lines if "MISSED" in line and "THD" in line][0].startswith("  THD estimate at fp: ")
    assert lines[-2] == "predict: 1 row of the specification missed by the predictions:"
    assert lines[-1].startswith("  MISSED thd: THD estimate at fp is ")
    assert lines[-1].endswith(f"(carried by apf:spec:thd in {tmp_path / 'pending'})")
    report = json.loads((out / "apf_predicted.json").read_text())
    assert [(row["row"], row["pending"]) for row in report["missed_rows"]] == [("thd", "apf:spec:thd")]
    assert any(row["row"] == "thd" and not row["met"] for row in report["spec_rows"])


def test_a_missed_row_without_a_pending_row_is_marked(capsys, tmp_path, block_copy):
    path = block_copy(pending_edit=lambda text: "\n".join(line for line in text.splitlines()
                                                          if not line.startswith("apf:spec:thd")) + "\n")
    assert "apf:spec:thd" not in (tmp_path / "pending").read_text()
    status, printed, _, out = predict(capsys, tmp_path, path)
    assert status == 0
    assert printed.splitlines()[-1].endswith(f"(not in {tmp_path / 'pending'})")
    report = json.loads((out / "apf_predicted.json").read_text())
    assert report["missed_rows"] == [{"row": "thd", "key": "apf:spec:thd", "pending": None, "reason": None}]


@pytest.mark.parametrize("command", ["size", "predict"])
@pytest.mark.parametrize("state, message", [("missing", "pending list"), ("garbled", "line 2")])
def test_a_missing_or_garbled_pending_list_is_refused(capsys, tmp_path, builds, block_copy, command, state, message):
    path = block_copy(pending_edit=lambda text: "# open items\napf:spec:thd\n")
    if state == "missing":
        (tmp_path / "pending").unlink()
    status, _, error = run(capsys, arguments(command, tmp_path / "tables", "--block-file", str(path), "--out",
                                             str(tmp_path / "out")))
    assert status == 2
    assert str(tmp_path / "pending") in error and message in error
    assert builds == []
