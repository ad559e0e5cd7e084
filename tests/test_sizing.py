"""Sizing machinery"""

import math
import pathlib

import numpy as np
import pytest

from whichwidth import block, kit, noise, search, sizes, tables
from whichwidth.library import Device, Library

from conftest import with_core

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "apf.toml"


# Sizes files

def test_sizes_are_read():
    values = sizes.parse("# title\nset m0_w 16\n\nset m0_l 6.5\n")
    assert values == {"m0_w": 16.0, "m0_l": 6.5}


@pytest.mark.parametrize("text, message", [
    ("set m0_w\n", "not a 'set name value' line"),
    ("set m0_w sixteen\n", "not a number"),
    ("set m0_w 0\n", "not a positive size"),
    ("set m0_w -1\n", "not a size"),
    ("set m0_w nan\n", "not a size"),
    ("set r1n_count 1\nset r1n_l 0\n", "r1n_l is 0"),
    ("set r1n_l 0\n", "r1n_l is 0"),
    ("set r1n_count -1\n", "not a size"),
    ("set m0_w 1\nset m0_w 2\n", "set twice"),
    ("# nothing\n", "sets no size"),
])
def test_garbled_sizes_fail(text, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.parse(text)


def test_a_part_counted_zero_may_have_no_size():
    values = sizes.parse("set r1n_w 0\nset r1n_l 0\nset r1n_count 0\nset r1_l 12\n")
    assert values["r1n_count"] == 0 and values["r1_l"] == 12


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="missing"):
        sizes.read(tmp_path / "none.tcl")


# Block files

def test_the_apf_block_reads_its_limits_from_the_specification():
    found = block.load(BLOCK, ROOT)
    limits = ROOT / "signoff" / "apf.limits.toml"
    print(found.limits)
    assert found.limits["supply_current.max"] == 100.0
    row = limits.read_text().split('name = "output_noise"')[1].split("[[spec]]")[0]
    assert f"max = {found.limits['output_noise.max']:g}\n" in row
    assert found["filter.fp_khz"] == 500.0
    assert "tt_27c" in found.corners and found.corners["ff_125c"][1] == 125.0
    assert found.core is None and found.sizes["c_count"] == 16


@pytest.mark.parametrize("edit, message", [
    (lambda text: text + "\n[extra]\nkey = 1\n", "unknown keys extra"),
    (lambda text: text.replace("fp_khz = 500", "fp_khz = 'five hundred'"), "not a number"),
    (lambda text: text.replace("fp_khz = 500", "fp_khz = -500"), "must be positive"),
    (lambda text: text.replace("fp_khz = 500\n", ""), "has no fp_khz"),
    (lambda text: text.replace("[budgets]", "[budget]"), "unknown keys budget"),
    (lambda text: text.replace('pole_corner = "ss_m40c"', 'pole_corner = "nokit_27c"'), "not in"),
    (lambda text: text.replace("gm_id = [3.0, 16.0, 0.5]", "gm_id = [16.0, 3.0, 0.5]"), "gm_id must be"),
    (lambda text: text.replace("split = 0.5", "split = 1.5"), "split must lie"),
    (lambda text: with_core(text).replace("hand_core.tcl", "none.tcl"), "missing"),
    (lambda text: text.replace("[filter]", "[filter"), "not valid TOML"),
])
def test_bad_block_files_fail(block_copy, edit, message):
    with pytest.raises(block.BlockError, match=message):
        block.load(block_copy(edit), ROOT)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(block.BlockError, match="missing"):
        block.load(tmp_path / "none.toml", ROOT)


@pytest.mark.parametrize("limits_edit, message", [
    (lambda text: text.replace('name = "output_noise"', 'name = "output_hiss"'), "no spec row 'output_noise'"),
    (lambda text: text.replace("[[corner]]", "[[corners]]"), "no corners"),
    (lambda text: text.replace('process = "ss"', 'process = "nokit"', 1), "process 'nokit'"),
])
def test_limits_without_a_row_or_corners_fail(block_copy, limits_edit, message):
    with pytest.raises(block.BlockError, match=message):
        block.load(block_copy(limits_edit=limits_edit), ROOT)


# The kit's parameters

def test_kit_parameters_match_the_model_files():
    # the mismatch coefficient of both devices, read by hand from the kit's parameter files
    assert kit.parameter("tt", "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5") == pytest.approx(8.2e-3)
    assert kit.parameter("tt", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5") == pytest.approx(12e-3)
    assert kit.parameter("tt", "sw_cap_mim_ca") == pytest.approx(2e-15)


def test_kit_corner_that_is_not_in_the_kit_fails():
    with pytest.raises(tables.KitError, match="nokit"):
        kit.parameter("nokit", "sw_mm_vth0_nfet_g5v0d10v5")


def test_kit_parameter_that_is_not_set_fails():
    with pytest.raises(tables.KitError, match="sets no parameter"):
        kit.parameter("tt", "nokit_parameter")


# Noise integration

def test_noise_of_a_white_density_integrates_to_its_bandwidth():
    frequencies = noise.band(100.0, 5e6)
    rms = noise.rms(frequencies, np.full_like(frequencies, 1e-24))
    assert rms == pytest.approx(math.sqrt(1e-24 * (5e6 - 100)), rel=1e-9)


def test_noise_of_a_flicker_density_integrates_to_its_logarithm():
    frequencies = noise.band(100.0, 5e6, points=4000)
    rms = noise.rms(frequencies, 1e-20 / frequencies)
    assert rms == pytest.approx(math.sqrt(1e-20 * math.log(5e4)), rel=1e-3)


def test_empty_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.band(5e6, 100.0)


def test_noise_outside_saturation_fails():
    class Point:
        saturated = False
        vds = 0.05

    with pytest.raises(noise.NoiseError, match="not saturated"):
        noise.density(Point(), 1.0, np.array([1e3]), "M0")


# Search

def test_shortfall_just_past_each_sense():
    assert search.at_most("noise", 10.0, 10.0).met
    assert not search.at_most("noise", 10.001, 10.0).met
    assert search.at_least("margin", 0.1, 0.1).met
    assert not search.at_least("margin", 0.0999, 0.1).met
    assert not search.at_least("fp", math.nan, 485.0).met


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_corner_in_both_orders(values):
    assert search.worst_corner(values, "min") == ("a", 1.0)
    assert search.worst_corner(values, "max") == ("b", 2.0)


def test_worst_corner_refuses_nothing_and_an_unknown_sense():
    with pytest.raises(ValueError):
        search.worst_corner({}, "min")
    with pytest.raises(ValueError):
        search.worst_corner({"a": 1.0}, "least")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_shortfall_in_both_orders(order):
    items = [search.at_most("noise", 11.0, 10.0), search.at_least("margin", 0.05, 0.1)]
    picked = search.worst([items[index] for index in order])
    assert picked.constraint == "margin"


def test_best_takes_the_cheapest_feasible_candidate():
    candidates = [3, 1, 2]
    checked = []

    def check(value):
        checked.append(value)
        return [search.at_least("value", value, 2)]

    assert search.best(candidates, lambda value: value, check, "test") == (2, 2)
    assert checked == [1, 2]


@pytest.mark.parametrize("candidates", [[1, 2, 3], [3, 2, 1]])
def test_best_reports_the_smallest_shortfall_when_nothing_fits(candidates):
    with pytest.raises(search.Infeasible, match="short by") as caught:
        search.best(candidates, lambda value: value,
                    lambda value: [search.at_least("value", value, 10, kind="noise")], "test")
    assert caught.value.shortfall.value == 3
    assert caught.value.candidate == 3 and caught.value.kind == "noise"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_excess_adds_the_missed_constraints_only(order):
    items = [search.at_most("noise", 11.0, 10.0), search.at_least("margin", 0.05, 0.1), search.at_most("fp", 1.0, 2.0)]
    assert search.excess([items[index] for index in order] + [items[2]]) == pytest.approx(0.1 + 0.5)
    assert search.excess([items[2]]) == 0.0


def test_best_checks_no_more_than_its_limit():
    checked = []

    def check(value):
        checked.append(value)
        return [search.at_least("value", value, 10)]

    with pytest.raises(search.Infeasible):
        search.best(range(20), lambda value: value, check, "test", limit=5)
    assert sorted(set(checked)) == [0, 1, 2, 3, 4]


def test_best_without_any_candidate_in_the_tables_fails():
    with pytest.raises(search.Infeasible, match="inside the tables"):
        search.best([1, 2], lambda value: None, lambda value: [], "test")


# Library

def test_library_sweeps_a_search_width_fully_and_any_other_at_its_length():
    library = Library("unused", full_widths={"nfet": (2.0, 6.0), "pfet": (5.0,)})
    assert library.sweep("nfet", 2.0, 2.0, True, "tt", 27.0).lengths == tables.FULL.lengths
    assert library.sweep("nfet", 16.0, 6.5, False, "tt", 27.0).lengths == (6.5,)
    assert library.sweep("pfet", 5.0, 6.5, True, "tt", 27.0).lengths == (6.5,)


def test_library_sweeps_the_noise_of_a_search_width_fully_only_at_tt_and_27_c():
    library = Library("unused", full_widths={"nfet": (2.0, 6.0), "pfet": (5.0,)})
    assert library.sweep("nfet", 6.0, 2.0, False, "ss", -40.0).lengths == tables.FULL.lengths
    assert library.sweep("nfet", 6.0, 2.0, True, "ss", -40.0).lengths == (2.0,)
    assert library.sweep("nfet", 6.0, 2.0, True, "tt", 125.0).lengths == (2.0,)
    assert library.sweep("pfet", 5.0, 2.0, True, "tt", 27.0) == tables.FULL


def test_device_total_width():
    assert Device("nfet", 5.0, 2.0, 3, 2).total_width == 15.0


# Reports

def test_report_writes_a_missing_figure_as_null():
    from whichwidth import report

    assert report.clean({"fp": math.nan, "rows": [1.0, math.inf], "name": "apf"}) == {
        "fp": None, "rows": [1.0, None], "name": "apf"}


def test_size_refuses_no_jobs(capsys):
    from whichwidth.cli import main

    assert main(["size", "apf", "--root", str(ROOT), "--jobs", "0"]) == 2
    assert "--jobs" in capsys.readouterr().err


def test_predictions_ask_for_every_corner_they_read(tmp_path):
    from whichwidth import apf

    found = block.load(BLOCK, ROOT)
    library = Library(tmp_path, full_widths={"nfet": (1.0, 5.0), "pfet": (5.0,)})
    apf.need_all(found, library, sizes.read(ROOT / "sizes" / "apf.tcl"))
    asked = {(corner, temperature) for _, corner, temperature, _ in library.requests}
    print(sorted(asked))
    read = [*found.mismatch_corners, *found["headroom.corners"], found["mirrors.pole_corner"]]
    for name in read:
        assert found.corners[name][:2] in asked, name
