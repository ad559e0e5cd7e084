"""Netlist and layout rules on good and broken sizes"""

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
NEEDS = ["Makefile", "sizes", "xschem", "layout", "pyproject.toml"]


def copy_project(tmp_path):
    for name in NEEDS:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            shutil.copy(source, tmp_path / name)
    (tmp_path / "build" / "home" / ".xschem").mkdir(parents=True)
    return tmp_path


def make(project, target, **overrides):
    environment = dict(os.environ, HOME=str(project / "build" / "home"))
    environment.update(overrides)
    print(f"make {target} in {project}")
    return subprocess.run(["make", "-s", target], cwd=project, env=environment, capture_output=True, text=True)


def set_size(project, name, value):
    path = project / "sizes" / "apf.tcl"
    lines = path.read_text().splitlines()
    changed = [f"set {name} {value}" if line.startswith(f"set {name} ") else line for line in lines]
    assert changed != lines, name
    path.write_text("\n".join(changed) + "\n")


def test_clean_sizes_give_netlists(tmp_path):
    project = copy_project(tmp_path)
    result = make(project, "netlist")
    assert result.returncode == 0, result.stderr
    for cell in ("apf_core", "ptat_bias", "apf"):
        text = (project / "build" / "netlist" / f"{cell}.spice").read_text()
        assert f".subckt {cell} " in text.lower()
        assert "tcleval" not in text


def test_garbled_size_fails_netlist(tmp_path):
    project = copy_project(tmp_path)
    set_size(project, "m0_l", "six")
    result = make(project, "netlist")
    assert result.returncode != 0
    assert not (project / "build" / "netlist" / "apf_core.spice").exists()


def test_missing_size_fails_netlist(tmp_path):
    project = copy_project(tmp_path)
    path = project / "sizes" / "apf.tcl"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("set m8_w ")))
    assert make(project, "netlist").returncode != 0


def test_stale_count_fails_netlist(tmp_path):
    project = copy_project(tmp_path)
    set_size(project, "c_count", "15")
    result = make(project, "netlist")
    assert result.returncode != 0
    assert "draw.py" in result.stdout + result.stderr


def test_missing_kit_fails_netlist(tmp_path):
    project = copy_project(tmp_path)
    assert make(project, "netlist", PDK_ROOT=str(tmp_path / "nokit")).returncode != 0


def test_clean_sizes_give_layout(tmp_path):
    project = copy_project(tmp_path)
    result = make(project, "layout")
    assert result.returncode == 0, result.stderr
    assert (project / "build" / "gds" / "apf_core.gds").stat().st_size > 0


@pytest.mark.parametrize("name, value", [("m2_w", "wide"), ("c_count", "")])
def test_garbled_size_fails_layout(tmp_path, name, value):
    project = copy_project(tmp_path)
    set_size(project, name, value)
    result = make(project, "layout")
    assert result.returncode != 0
    assert not (project / "build" / "gds" / "apf_core.gds").exists()


def test_missing_kit_fails_layout(tmp_path):
    project = copy_project(tmp_path)
    assert make(project, "layout", PDK_ROOT=str(tmp_path / "nokit")).returncode != 0


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda path: path.stem)
def test_fault_patch_applies_and_says_so(tmp_path, patch):
    project = copy_project(tmp_path)
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
