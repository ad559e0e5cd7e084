"""Schematic simulation for the predictions"""

import math
import pathlib
import tomllib

import pytest

from schematic_sim import CORNER, REQUIRED, ROOT, SimulationError, read_figures, simulate

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "schematic_sim.toml"

# Schematic figures at tt_27c from doc/sizing.md
FP_KHZ = 529
IDD_UA = 54.9
POLE_FARAD = 20.0e-12


def write_logs(folder, logs):
    for bench, text in logs.items():
        log = folder / "spec" / bench / CORNER / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)
    print(f"wrote the logs of {', '.join(logs)} into {folder}")
    return folder


@pytest.fixture
def logs():
    return tomllib.loads(CASES.read_text())


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """The committed hand sizes, netlisted and simulated once."""
    work = tmp_path_factory.mktemp("hand")
    return simulate((ROOT / "sizes" / "apf.tcl").read_text(), work)


# reader


def test_reader_takes_every_figure(tmp_path, logs):
    figures = read_figures(write_logs(tmp_path, logs))
    print(f"read {len(figures)} figures")
    assert len(figures) == sum(len(names) for names in REQUIRED.values())
    assert figures["ac.fp_khz"] == pytest.approx(531.6515)
    assert figures["op.gm_m8_us"] == pytest.approx(72.304738482)
    assert figures["op.cgg_m9b_ff"] == pytest.approx(417.91215827)


@pytest.mark.parametrize("bench, name", [("op", "gm_m8_us"), ("op", "d3_v"), ("ac", "fp_khz"), ("noise", "out_rms_na")])
def test_reader_refuses_a_missing_figure(tmp_path, logs, bench, name):
    logs[bench] = "\n".join(line for line in logs[bench].splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(SimulationError, match=f"printed no {name}"):
        read_figures(write_logs(tmp_path, logs))


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "garbled", "1.2.3"])
def test_reader_refuses_an_unparsed_value(tmp_path, logs, value):
    logs["dc"] = logs["dc"].replace("idd_ua = 5.4846420805e+01", f"idd_ua = {value}")
    with pytest.raises(SimulationError, match="dc.idd_ua is"):
        read_figures(write_logs(tmp_path, logs))


def test_reader_refuses_a_repeated_figure(tmp_path, logs):
    logs["ac"] += "\nfp_khz = 400\n"
    with pytest.raises(SimulationError, match="more than once"):
        read_figures(write_logs(tmp_path, logs))


def test_reader_refuses_a_missing_log(tmp_path, logs):
    del logs["noise"]
    with pytest.raises(SimulationError, match="noise left no log"):
        read_figures(write_logs(tmp_path, logs))


# simulation


def test_garbled_sizes_fail(tmp_path):
    sizes = (ROOT / "sizes" / "apf.tcl").read_text().replace("set m0_w 8.0\n", "set m0_w eight\n")
    assert "m0_w eight" in sizes
    with pytest.raises(SimulationError, match="netlist of apf_core"):
        simulate(sizes, tmp_path)


def test_hand_sizes_match_the_committed_runs(hand):
    figures = hand.figures
    print(f"fp {figures['ac.fp_khz']:.2f} kHz, idd {figures['dc.idd_ua']:.2f} uA, "
          f"netlist {hand.netlist_seconds:.1f} s, sim {hand.sim_seconds:.1f} s")
    assert figures["ac.fp_khz"] == pytest.approx(FP_KHZ, rel=0.02)
    assert figures["dc.idd_ua"] == pytest.approx(IDD_UA, rel=0.02)


def test_m8_sets_the_pole(hand):
    # take the pole capacitance as the MIM array and the gates of M8 and both M9
    figures = hand.figures
    gates = sum(figures[f"op.cgg_{device}_ff"] for device in ("m8", "m9a", "m9b")) * 1e-15
    expected = 2 * math.pi * figures["ac.fp_khz"] * 1e3 * (POLE_FARAD + gates) * 1e6
    print(f"gm of M8 {figures['op.gm_m8_us']:.2f} uS, 2 pi fp C_total {expected:.2f} uS "
          f"with {gates * 1e12:.3f} pF of gates")
    assert figures["op.gm_m8_us"] == pytest.approx(expected, rel=0.05)
