"""Shared fixtures"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "apf.toml"
LIMITS = ROOT / "signoff" / "apf.limits.toml"


@pytest.fixture
def block_copy(tmp_path):
    """Write a copy of the apf block, and of its limits, with an edit of either text; returns its path."""

    def write(edit=None, limits_edit=None):
        limits = LIMITS.read_text()
        if limits_edit:
            limits = limits_edit(limits)
        (tmp_path / "limits.toml").write_text(limits)
        text = BLOCK.read_text().replace('limits = "signoff/apf.limits.toml"', f'limits = "{tmp_path / "limits.toml"}"')
        if edit:
            text = edit(text)
        path = tmp_path / "apf.toml"
        path.write_text(text)
        return path

    return write
