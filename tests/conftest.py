"""Shared fixtures"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "apf.toml"
LIMITS = ROOT / "signoff" / "apf.limits.toml"


SIZES = ROOT / "sizes" / "apf.tcl"


@pytest.fixture
def block_copy(tmp_path):
    """Write a copy of the apf block, and of its limits, with an edit of either text; returns its path.

    The copy renders into its own copy of the sizes file, so that no test can write the committed one.
    """

    def write(edit=None, limits_edit=None):
        limits = LIMITS.read_text()
        if limits_edit:
            limits = limits_edit(limits)
        (tmp_path / "limits.toml").write_text(limits)
        (tmp_path / "apf.tcl").write_text(SIZES.read_text())
        text = BLOCK.read_text().replace('limits = "signoff/apf.limits.toml"', f'limits = "{tmp_path / "limits.toml"}"')
        text = text.replace('sizes = "sizes/apf.tcl"', f'sizes = "{tmp_path / "apf.tcl"}"')
        if edit:
            text = edit(text)
        path = tmp_path / "apf.toml"
        path.write_text(text)
        return path

    return write
