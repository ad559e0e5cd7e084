"""Command line of the stub package"""

import subprocess
import sys

import whichwidth
from whichwidth.cli import main


def test_version_is_printed(capsys):
    try:
        main(["--version"])
    except SystemExit as stop:
        assert stop.code == 0
    assert whichwidth.__version__ in capsys.readouterr().out


def test_unbuilt_stage_is_refused(capsys):
    assert main(["tables"]) == 2
    assert "not built yet" in capsys.readouterr().err


def test_unknown_stage_is_refused(capsys):
    assert main(["nokit"]) == 2
    assert "unknown stage" in capsys.readouterr().err


def test_module_runs():
    result = subprocess.run([sys.executable, "-m", "whichwidth", "apf"], capture_output=True, text=True)
    assert result.returncode == 2
