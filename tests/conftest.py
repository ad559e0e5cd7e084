"""Shared fixtures"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "apf.toml"
LIMITS = ROOT / "signoff" / "apf.limits.toml"


SIZES = ROOT / "sizes" / "apf.tcl"
PENDING = ROOT / "signoff" / "pending"
HAND_CORE = ROOT / "tests" / "cases" / "hand_core.tcl"


def refused(capsys, tmp_path, path, message, write=True):
    """Run the size command on a block file that it must refuse with exit 2, before building any table.

    A copy of the sizes file beside the block, where there is one, must come out untouched.
    """
    from whichwidth.cli import main

    sizes = tmp_path / "apf.tcl"
    before = sizes.read_bytes() if sizes.exists() else None
    status = main(["size", "apf", "--block-file", str(path), "--root", str(ROOT), "--tables", str(tmp_path / "tables"),
                   "--out", str(tmp_path / "out"), *(["--write"] if write else [])])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert message in error
    if before is not None:
        assert sizes.read_bytes() == before
    assert not (tmp_path / "tables").exists() or not any((tmp_path / "tables").glob("*.npz"))


def with_core(text):
    """A block that keeps the hand core and sizes only the bias around it."""
    line = 'template = "templates/apf.tcl.j2"\n'
    assert line in text
    return text.replace(line, line + f'core = "{HAND_CORE}"\n')


@pytest.fixture
def block_copy(tmp_path):
    """Write a copy of the apf block, and of its limits and pending list, with an edit of any; returns its path.

    The copy renders into its own copy of the sizes file, so that no test can write the committed one.
    """

    def write(edit=None, limits_edit=None, pending_edit=None):
        limits = LIMITS.read_text()
        if limits_edit:
            limits = limits_edit(limits)
        (tmp_path / "limits.toml").write_text(limits)
        pending = PENDING.read_text()
        if pending_edit:
            pending = pending_edit(pending)
        (tmp_path / "pending").write_text(pending)
        (tmp_path / "apf.tcl").write_text(SIZES.read_text())
        text = BLOCK.read_text().replace('limits = "signoff/apf.limits.toml"', f'limits = "{tmp_path / "limits.toml"}"')
        text = text.replace('pending = "signoff/pending"', f'pending = "{tmp_path / "pending"}"')
        text = text.replace('sizes = "sizes/apf.tcl"', f'sizes = "{tmp_path / "apf.tcl"}"')
        if edit:
            text = edit(text)
        path = tmp_path / "apf.toml"
        path.write_text(text)
        return path

    return write
