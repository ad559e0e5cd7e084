"""R1 of two materials"""

import dataclasses
import pathlib
import subprocess
import sys

import pytest

from whichwidth import apf, bias, block
from whichwidth.cli import main
from whichwidth.library import Library

from conftest import refused

ROOT = pathlib.Path(__file__).resolve().parent.parent
VARIANTS = sorted((ROOT / "blocks").glob("apf_r1_*.toml"))
MATERIALS = ["sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_generic_nd__hv"]

# First-order coefficients at 27 C by hand from the model cards: res_xhigh_po at 2000 ohm/sq about
# 25 C with its heads left out, and the n-diffusion card about its tref of 30 C
XHIGH_BY_HAND = (-2.47e-3 + 2 * 2.7e-6 * 2) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4)
DIFFUSION_BY_HAND = (1.405e-3 - 2 * 4.233e-7 * 3) / (1 - 1.405e-3 * 3 + 4.233e-7 * 9)


def test_each_coefficient_matches_the_hand_value():
    xhigh = bias.coefficient(MATERIALS[0], 0.69)
    diffusion = bias.coefficient(MATERIALS[1], 0.69)
    print(f"res_xhigh_po {1e6 * xhigh:.1f} ppm/K (hand {1e6 * XHIGH_BY_HAND:.1f}), "
          f"n-diffusion {1e6 * diffusion:.1f} ppm/K (hand {1e6 * DIFFUSION_BY_HAND:.1f})")
    # the heads of res_xhigh_po carry a smaller coefficient, about 0.3% of a 20 um segment
    assert xhigh == pytest.approx(XHIGH_BY_HAND, rel=0.01)
    assert diffusion == pytest.approx(DIFFUSION_BY_HAND, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1], ids=["poly first", "diffusion first"])
def test_the_share_for_zero_follows_the_coefficients_in_either_order(order):
    materials = MATERIALS[::order]
    found = bias.composition(materials, [0.69, 0.69], 0.0)
    shares = dict(zip(found.materials, found.shares))
    print(f"shares for 0 ppm/K: {shares}")
    share = DIFFUSION_BY_HAND / (DIFFUSION_BY_HAND - XHIGH_BY_HAND)
    assert shares[MATERIALS[0]] == pytest.approx(share, abs=0.003)
    assert found.coefficient() == pytest.approx(0.0, abs=1e-9)


def test_the_diffusion_resistance_matches_the_hand_value_at_the_corners():
    # 114 ohm/sq over a width grown by 2 x 8.5 nm at tt, and 10% more sheet at the high resistor corner
    nominal = bias.diffusion_resistance("tt", 125.0, 0.69, 40.0)
    high = bias.diffusion_resistance("tt", 125.0, 0.69, 40.0, passives=apf.kit.passives("high", "nom"))
    step = 125.0 - 30.0
    hand = 114.0 * 40 / 0.707 * (1 + 1.405e-3 * step + 4.233e-7 * step**2)
    print(f"n-diffusion 0.69 x 40 um at 125 C: {nominal:.1f} ohm (hand {hand:.1f}), high corner {high:.1f} ohm")
    assert nominal == pytest.approx(hand, rel=1e-4)
    assert high / nominal == pytest.approx(1.1, rel=1e-4)


@pytest.mark.parametrize("target, reached", [(-2400.0, True), (1400.0, True), (-2500.0, False), (1420.0, False)],
                         ids=["just inside poly", "just inside diffusion", "past poly", "past diffusion"])
def test_a_target_just_past_either_material_is_refused(target, reached):
    if reached:
        found = bias.composition(MATERIALS, [0.69, 0.69], target)
        assert 0 < found.shares[0] < 1
        return
    with pytest.raises(bias.BiasError, match="no ratio"):
        bias.composition(MATERIALS, [0.69, 0.69], target)


@pytest.mark.parametrize("materials, widths, target, message", [
    (["nokit"], [0.69], None, "the kit has no resistor nokit"),
    ([MATERIALS[0], "nokit"], [0.69, 0.69], 0.0, "the kit has no resistor nokit"),
    (["sky130_fd_pr__res_generic_pd__hv"], [0.69], None, "the layout draws only"),
    ([MATERIALS[0]], [0.69], 0.0, "takes no target"),
    (MATERIALS, [0.69, 0.69], None, "needs a target"),
    ([MATERIALS[0], MATERIALS[0]], [0.69, 0.69], 0.0, "two different materials"),
], ids=["unknown material", "unknown partner", "material not drawn", "target for one material", "no target",
        "one material twice"])
def test_a_bad_composition_is_refused(materials, widths, target, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.composition(materials, widths, target)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("r1_coefficient_ppm = 0.0", "r1_coefficient_ppm = 2000.0"), "no ratio"),
    (lambda text: text.replace('"sky130_fd_pr__res_generic_nd__hv"]', '"nokit"]'), "the kit has no resistor nokit"),
    (lambda text: text.replace("r1_widths = [0.69, 0.69]", "r1_widths = [0.69]"), "one width for each"),
    (lambda text: text.replace("r1_coefficient_ppm = 0.0", 'r1_coefficient_ppm = "zero"'), "not a number"),
], ids=["unreachable target", "material not in the kit", "widths short", "garbled target"])
def test_the_size_command_refuses_a_bad_r1(capsys, tmp_path, block_copy, edit, message):
    refused(capsys, tmp_path, block_copy(edit), message, write=False)


# Variants of the block file

def variant(tmp_path, text):
    path = tmp_path / "variant.toml"
    path.write_text(f'base = "blocks/apf.toml"\n{text}')
    return path


@pytest.mark.parametrize("text, message", [
    ("[bias]\nr1_coefficient = 0.0\n", "unknown keys r1_coefficient"),
    ("[bias\nr1_coefficient_ppm = 0.0\n", "not valid TOML"),
    ("[drawn]\nc_count = 8\n", "may change only"),
    ("sizes = \"sizes/other.tcl\"\n", "may change only"),
    ("[bias]\nr1_coefficient_ppm = 0.0\n[noise]\nfloor = 1\n", "may change only"),
    ("bias = 3\n", "must be a table"),
], ids=["unknown key", "garbled", "drawn sizes", "sizes file", "unknown section", "section not a table"])
def test_a_bad_variant_is_refused(capsys, tmp_path, text, message):
    refused(capsys, tmp_path, variant(tmp_path, text), message, write=False)


def test_a_variant_of_a_variant_is_refused(capsys, tmp_path):
    first = variant(tmp_path, "[bias]\nr1_coefficient_ppm = 100.0\n")
    second = tmp_path / "second.toml"
    second.write_text(f'base = "{first}"\n')
    refused(capsys, tmp_path, second, "is itself a variant", write=False)


def test_a_variant_never_writes_the_block_sizes(capsys, tmp_path):
    refused(capsys, tmp_path, variant(tmp_path, "[bias]\nr1_coefficient_ppm = 100.0\n"), "is a variant", write=True)


def test_a_variant_with_new_materials_drops_the_base_target():
    found = block.load(ROOT / "blocks" / "apf_r1_ndiff.toml", ROOT)
    print(f"materials {found['bias.r1_materials']}, target {found['bias.r1_coefficient_ppm']}")
    assert found["bias.r1_coefficient_ppm"] is None
    assert found.variant and found.core is not None


@pytest.mark.parametrize("path", VARIANTS, ids=[path.stem for path in VARIANTS])
def test_each_variant_renders_with_the_tool(tmp_path, path):
    status = main(["size", "apf", "--block-file", str(path), "--root", str(ROOT), "--out", str(tmp_path)])
    assert status == 0
    text = (tmp_path / "apf.tcl").read_text()
    print(text[text.index("set r1_w"):text.index("# VB copy")])
    assert "set r1n_count" in text


# The corner that draws most, and the sweep's lowest and highest fp, in both orders

@pytest.mark.parametrize("first, second", [(70.0, 72.0), (72.0, 70.0)], ids=["second draws more", "first draws more"])
def test_the_low_r_margin_is_read_at_the_corner_that_draws_most(first, second):
    supply = {"tt_125c": first, "tt_125c, low R": first * 1.10, "ss_125c": second, "ss_125c, low R": second * 1.12}
    corner, ratio = apf.Evaluator.low_r_margin(supply)
    print(f"{corner}: {ratio:.3f}")
    assert corner == ("ss_125c" if second > first else "tt_125c")
    assert ratio == pytest.approx(1.12 if second > first else 1.10)


@pytest.mark.parametrize("values", [(410.0, 580.0), (580.0, 410.0)], ids=["rising", "falling"])
def test_the_sweep_takes_the_lowest_and_highest_fp(values):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import coefficient_sweep

    class Fake:
        def corner_figures(self, sizes, name, extracted):
            return {"fp_khz": dict(zip(("cx_a", "cx_b"), values))[name]}

    found, low, high = coefficient_sweep.spread(Fake(), {}, ["cx_a", "cx_b"])
    print(found, low, high)
    assert found[low] == 410.0 and found[high] == 580.0


@pytest.mark.parametrize("argv, message", [
    (["zero"], "invalid float value"),
    (["0", "--core", "none.tcl"], "none.tcl is missing"),
    (["0", "--crossings", "none.toml"], "none.toml is missing"),
], ids=["garbled coefficient", "missing core", "missing crossings"])
def test_the_sweep_refuses_bad_input(argv, message):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "coefficient_sweep.py"), *argv], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode == 2
    assert message in done.stderr


def test_the_first_bias_takes_the_most_units_that_r1_can_be_drawn_for(tmp_path):
    # n-diffusion alone needs more segments than the block allows at the largest counts of M14
    found = block.load(ROOT / "blocks" / "apf_r1_ndiff.toml", ROOT)
    found = dataclasses.replace(found, values={**found.values, "bias.segments": 16.0})
    library = Library(ROOT / "build" / "tables", 1, full_widths={kind: apf.widths(found, kind)
                                                                  for kind in ("nfet", "pfet")})
    sizer = apf.Sizer(found, library, report=print)
    sizes = {**found.sizes, **found.core}
    unit, sizer.target, _ = sizer.core_plan(found.core)
    drawn = []
    for ratio in found["bias.ratios"]:
        try:
            sizer.size_bias(sizes, ratio, 4)
            drawn.append(int(ratio))
        except bias.BiasError:
            pass
    core, _ = sizer.first_bias(sizes)
    print(f"counts that draw: {drawn}, first bias: {core.ratio}")
    assert drawn and max(drawn) < found["bias.ratios"][-1]
    assert core.ratio == max(drawn)


def test_the_area_of_r1_is_its_bodies_at_the_pitch():
    # the design's R1 by hand: 1 x 7.09 um and 7 x 34.64 um, 0.69 um wide with 0.5 um between them
    sizes = {"r1_w": 0.69, "r1_l": 7.09, "r1_count": 1, "r1n_w": 0.69, "r1n_l": 34.64, "r1n_count": 7}
    hand = (7.09 + 7 * 34.64) * (0.69 + 0.5)
    print(f"R1 area {bias.r1_area(sizes):.2f} um2, by hand {hand:.2f} um2")
    assert bias.r1_area(sizes) == pytest.approx(hand, rel=1e-9)
    assert bias.r1_area({**sizes, "r1n_count": 0}) == pytest.approx(7.09 * 1.19, rel=1e-9)


@pytest.mark.parametrize("text, expected", [
    ("0.017u", "0.017e-6"), ("3meg", "3e6"), ("5m", "5e-3"), ("2K", "2e3"), (".5n", ".5e-9"),
    ("1e-3 + w", "1e-3 + w"), ("-sw_activecd-nfom_dw/2", "-sw_activecd-nfom_dw/2"), ("tc1u", "tc1u"),
], ids=["micro", "mega", "milli", "kilo upper case", "nano without a leading digit", "exponent and a name",
        "names only", "a name ending in a suffix"])
def test_scale_suffixes_become_exponents(text, expected):
    assert apf.kit.unscaled(text) == expected


def test_a_suffixed_kit_parameter_is_read():
    # nfom_dw is 0.017u in the kit's resistor models
    assert apf.kit.parameter("tt", "nfom_dw") == pytest.approx(1.7e-8)
