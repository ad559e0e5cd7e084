"""Schematic simulation for the predictions"""

import math
import pathlib
import re
import tomllib

import pytest

from whichwidth.ngspice import (BENCHES, BODE, CORNER, REQUIRED, ROOT, SimulationError, judged_rows, read_bode,
                               read_figures, simulate)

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
    """The hand sizes, netlisted and simulated once."""
    work = tmp_path_factory.mktemp("hand")
    return simulate((ROOT / "tests" / "cases" / "hand_sizes.tcl").read_text(), work)


# reader


def test_reader_takes_every_figure(tmp_path, logs):
    figures = read_figures(write_logs(tmp_path, logs))
    print(f"read {len(figures)} figures")
    assert len(figures) == sum(len(REQUIRED[bench]) for bench in BENCHES)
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
    sizes = re.sub(r"^set m0_w \S+$", "set m0_w eight", (ROOT / "sizes" / "apf.tcl").read_text(), count=1,
                   flags=re.M)
    assert "set m0_w eight\n" in sizes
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


# the bode bench's response file

def write_bode(folder, text):
    path = folder / "spec" / "bode" / CORNER / BODE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return folder


def test_bode_file_is_read(tmp_path):
    text = " 1.0e+01 -6.02e+00  1.0e+01  3.59e+02\n 1.0e+02 -6.03e+00  1.0e+02  3.50e+02\n"
    frequency, gain, phase = read_bode(write_bode(tmp_path, text))
    assert frequency == [10.0, 100.0] and gain == [-6.02, -6.03] and phase == [359.0, 350.0]


@pytest.mark.parametrize("text", [None, "", " 1.0e+01 -6.02e+00\n 1.0e+02 -6.03e+00\n",
                                  " 1.0e+01 -6.02e+00 1.0e+01 nan\n 1.0e+02 -6.03e+00 1.0e+02 3.5e+02\n",
                                  " 1.0e+01 gain 1.0e+01 3.5e+02\n"])
def test_missing_or_garbled_bode_file_fails(tmp_path, text):
    if text is not None:
        write_bode(tmp_path, text)
    with pytest.raises(SimulationError):
        read_bode(tmp_path)


# what signoff sim prints

FIGURES = "ac tt_27c: fp_hz=5.3165e+05, fp_khz=531.65, gain_err_db=0.11544, res_body_scale=0.99507"
MET = "row fp, met on the schematic: 531.6515 kHz (at least 400, at most 650) at tt_27c"
MISSED = "row gain_flatness, missed on the schematic: 0.8656003 dB (at most 0.5) at tt_27c"
LAST = "Not a sign-off. Schematic of apf; runs in build/predictions/spec"
FAILED = ("bode tt_27c: the command of bench bode exited with 1: Error: RHS \"nosuchvector\" invalid; "
          "see build/predictions/spec/bode/tt_27c/command.log")


def test_a_missed_row_is_reported_and_not_a_failure():
    assert judged_rows("\n".join([FIGURES, MET, LAST]), 0) == []
    assert judged_rows("\n".join([FIGURES, MET, MISSED, LAST]), 1) == [MISSED]


@pytest.mark.parametrize("lines, status", [([FIGURES, FAILED, MET, LAST], 1), ([FIGURES, FAILED, MISSED, LAST], 1),
                                           ([FIGURES, MET, LAST], 1), ([FIGURES, "ac tt_27c: garbled", LAST], 0)])
def test_a_failed_bench_or_an_unread_line_fails(lines, status):
    with pytest.raises(SimulationError):
        judged_rows("\n".join(lines), status)
