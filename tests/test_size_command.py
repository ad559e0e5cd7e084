"""Inputs and outputs of size and predict"""

import pathlib

import pytest

from whichwidth import cli
from whichwidth.cli import main
from whichwidth.library import Library

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "apf.tcl"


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
