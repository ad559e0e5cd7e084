"""Recomputation of the reference paper's example"""

import math
import pathlib

import pytest

from whichwidth import paper
from whichwidth.cli import main

ROOT = pathlib.Path(__file__).resolve().parent.parent
PAPER = ROOT / "blocks" / "apf_paper.toml"
BLOCK = ROOT / "blocks" / "apf.toml"
TABLE_FP = "fp_khz = [570.62, 512.01, 473.03]"


def run(capsys, paper_file=PAPER, block_file=BLOCK):
    status = main(["paper", "--file", str(paper_file), "--block-file", str(block_file), "--root", str(ROOT)])
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


def changed(tmp_path, old, new, name="paper.toml"):
    text = PAPER.read_text()
    assert old in text, f"{old!r} is not in {PAPER}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def row(out, figure):
    lines = [line for line in out.splitlines() if line.startswith(figure)]
    assert len(lines) == 1, f"{figure!r} printed {len(lines)} times"
    return lines[0]


def test_the_example_is_recomputed_by_hand(capsys):
    status, out, _ = run(capsys)
    assert status == 0

    # gmp over 2 pi C, by hand
    for temperature, gmp, quoted in ((-40, 349.71, "570.62"), (27, 314.12, "512.01"), (125, 287.91, "473.03")):
        by_hand = gmp * 1e-6 / (2 * math.pi * 100e-12) / 1e3
        line = row(out, f"fp at {temperature} C from gmp/(2 pi C)")
        assert f"{by_hand:.2f} kHz  {quoted} kHz" in line
        assert "compared only" in line
    assert "499.94 kHz  512.01 kHz" in row(out, "fp at 27 C")

    # the other rows, by hand
    assert f"{100 * 40.5 / 512.01:.2f} %" in row(out, "1 sigma of fp")
    assert "inconsistent" in row(out, "1 sigma of fp")
    assert f"{398.15 / 233.15:.3f}" in row(out, "PTAT current at 125 C over -40 C")
    assert "compared only" in row(out, "PTAT current")
    for temperature, current, verdict in ((-40, 311.90, "compared only"), (27, 337.12, "compared only"),
                                          (125, 392.80, "agrees")):
        line = row(out, f"power at {temperature} C")
        assert f"{2.5 * current / 1e3:.3f} mW" in line and verdict in line
    assert "agrees" in row(out, "M9 over M8 in W/L")


def test_the_inconsistency_is_printed_in_plain_words(capsys):
    _, out, _ = run(capsys)
    assert ("paper: inconsistent: Section 3, Monte-Carlo analysis at 27 C gives 1 sigma = 40.5 kHz as about 0.08%, "
            "but 40.5 kHz is 7.91% of 512.01 kHz, and 0.08% of 512.01 kHz is 0.41 kHz") in out
    assert "the quoted fp of 512.01 kHz at 27 C is compared only, since gmp over 2 pi C gives 499.94 kHz" in out
    assert "gives 375.7 nA at 125 C from 220 nA at -40 C, against the quoted 280 nA" in out


def test_the_block_ratios_are_held_against_the_paper(capsys):
    _, out, _ = run(capsys)
    assert "the block's m9_per_m8 of 2 agrees with 2.00" in out
    assert "the block's m4_per_m5 of 2 agrees with 2.00" in out


def test_a_block_ratio_that_differs_is_said(capsys, tmp_path):
    block = tmp_path / "apf.toml"
    block.write_text(BLOCK.read_text().replace("m4_per_m5 = 2", "m4_per_m5 = 3"))
    _, out, _ = run(capsys, block_file=block)
    assert "the block's m4_per_m5 of 3 differs from 2.00" in out


# the typical fp, moved to just inside and just past the tolerance on both sides
@pytest.mark.parametrize("share, verdict", [(0.0099, "agrees"), (0.0101, "compared only"),
                                            (-0.0099, "agrees"), (-0.0101, "compared only")])
def test_the_tolerance_separates_agrees_from_compared_only(capsys, tmp_path, share, verdict):
    by_hand = 314.12e-6 / (2 * math.pi * 100e-12) / 1e3
    quoted = by_hand / (1 + share)
    path = changed(tmp_path, TABLE_FP, f"fp_khz = [570.62, {quoted:.6f}, 473.03]")
    status, out, _ = run(capsys, path)
    assert status == 0
    assert verdict in row(out, "fp at 27 C")


@pytest.mark.parametrize("share, verdict", [(0.0099, "agrees"), (0.0101, "inconsistent"),
                                            (-0.0099, "agrees"), (-0.0101, "inconsistent")])
def test_the_tolerance_separates_agrees_from_inconsistent(capsys, tmp_path, share, verdict):
    quoted = 100 * 40.5 / 512.01 / (1 + share)
    path = changed(tmp_path, "sigma_fp_percent = { value = 0.08,", f"sigma_fp_percent = {{ value = {quoted:.6f},")
    status, out, _ = run(capsys, path)
    assert status == 0
    assert verdict in row(out, "1 sigma of fp")
    assert ("paper: inconsistent:" in out) == (verdict == "inconsistent")


@pytest.mark.parametrize("old, new, says", [
    ("value = 100.0, where", "value = \"100 pF\", where", "capacitance_pf is '100 pF', not a number"),
    ("capacitance_pf = { value = 100.0, where = \"Section 3\" }\n", "", "capacitance_pf must be"),
    ("value = 40.5,", "value = -40.5,", "sigma_fp_khz is -40.5, which must be positive"),
    ("value = 0.98, where = \"Section 1, Tab. 1\"", "value = 0.98", "power_mw must be"),
    ("value = 0.98, where = \"Section 1, Tab. 1\"", "value = 0.98, where = \"\"", "must say where"),
    (TABLE_FP, "fp_khz = [570.62, 512.01]", "differ in length"),
    (TABLE_FP, "fp_khz = [570.62, 512.01, \"n/a\"]", "'n/a', not a number"),
    ("temperature_c = [-40.0, 27.0, 125.0]", "temperature_c = [-40.0, 25.0, 125.0]", "no row at 27 C"),
    ("agrees = 0.01", "agrees = 1.5", "must lie between 0 and 1"),
    ("agrees = 0.01", "agrees = 0.01\nerrata = 1", "unknown keys errata"),
    ("[figures]", "[figures", "not valid TOML"),
])
def test_a_garbled_or_missing_figure_exits_2(capsys, tmp_path, old, new, says):
    status, out, err = run(capsys, changed(tmp_path, old, new))
    assert status == 2
    assert says in err
    assert "fp at" not in out


def test_a_missing_paper_file_exits_2(capsys, tmp_path):
    status, _, err = run(capsys, tmp_path / "none.toml")
    assert status == 2
    assert "is missing" in err


def test_the_first_order_response_crosses_90_degrees_at_gm_over_2_pi_c():
    for gmp, gmn in ((314.12e-6, 314.12e-6), (300e-6, 330e-6), (330e-6, 300e-6)):
        by_hand = math.sqrt(gmp * gmn) / (2 * math.pi * 100e-12)
        found = paper.apf.first_order(gmp, gmn, 100e-12).fp()
        print(f"gmp {gmp * 1e6:g} uA/V, gmn {gmn * 1e6:g} uA/V: fp {found:.1f} Hz, by hand {by_hand:.1f} Hz")
        assert found == pytest.approx(by_hand, rel=1e-5)
