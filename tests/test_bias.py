"""Bias stage"""

import dataclasses
import os
import pathlib

import pytest

from whichwidth import apf, bias, block as block_file, search, sizes as sizes_file, tables
from whichwidth.library import Library

from conftest import HAND_CORE, with_core

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = str(ROOT / "build" / "tables")
BLOCK = ROOT / "blocks" / "apf.toml"
SIZES = ROOT / "sizes" / "apf.tcl"
JOBS = max(1, min(2, len(os.sched_getaffinity(0))))


@pytest.fixture(scope="module")
def design():
    hand = sizes_file.read(HAND_CORE)
    block = block_file.load(BLOCK, ROOT)
    block = dataclasses.replace(block, core={key: hand[key] for key in block_file.CORE_SIZES})
    full = {"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")}
    library = Library(TABLES, JOBS, full_widths=full)
    sizes = sizes_file.read(SIZES)
    apf.need_all(block, library, sizes)
    library.build()
    return block, library, sizes


def edited(block, **values):
    return dataclasses.replace(block, values={**block.values, **values})


# Common-centroid counts, in both orders

@pytest.mark.parametrize("m13, m14, holds", [(4, 40, True), (4, 5, True), (5, 4, True), (3, 5, False), (5, 3, False)])
def test_a_common_centroid_row_holds_at_most_one_odd_count(m13, m14, holds):
    assert bias.centroid_holds(m13, m14) == holds


# R1 and R2 segments, a case just past each limit

RULES = (0.69, 5.0, 40.0, 16)
ALONE = bias.Composition((bias.XHIGH,), (0.69,), (1.0,), (-2.46e-3,))


def one_segment(length):
    return bias.resistance("tt", 27.0, 0.69, length)


@pytest.mark.parametrize("scale, fails", [(0.99, True), (1.01, False)])
def test_a_segment_just_past_the_shortest(scale, fails):
    wanted = one_segment(5.0) * scale
    if fails:
        with pytest.raises(bias.BiasError, match="shorter than the shortest of 5 um"):
            bias.segments("R1", wanted, *RULES)
    else:
        count, length = bias.segments("R1", wanted, *RULES)
        print(f"{wanted / 1e3:.2f} kohm is {count} x {length} um")
        assert count == 1 and 5.0 <= length <= 5.1


@pytest.mark.parametrize("scale, fails", [(1.001, True), (0.999, False)])
def test_a_resistor_just_past_the_most_segments(scale, fails):
    wanted = 16 * one_segment(40.0) * scale
    if fails:
        with pytest.raises(bias.BiasError, match="more than 16 segments of 40 um"):
            bias.segments("R2", wanted, *RULES)
    else:
        count, length = bias.segments("R2", wanted, *RULES)
        assert count == 16 and 39.9 < length <= 40.0


def test_a_segment_length_comes_back_as_its_resistance():
    count, length = bias.segments("R1", 150e3, *RULES)
    assert abs(count * one_segment(length) / 150e3 - 1) < 1e-3


@pytest.mark.parametrize("width, fails", [(0.68, True), (0.69, False)])
def test_a_resistor_narrower_than_the_model_reads(width, fails):
    if fails:
        with pytest.raises(tables.KitError, match="narrower than 0.69"):
            bias.resistance("tt", 27.0, width, 20.0)
    else:
        assert 55e3 < bias.resistance("tt", 27.0, width, 20.0) < 75e3


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_a_resistance_that_is_not_positive_fails(value):
    with pytest.raises(bias.BiasError, match="positive"):
        bias.segments("R1", value, *RULES)


# n and R1 for a PTAT current

@pytest.mark.parametrize("ratio, fails", [(1, True), (2, False)])
def test_m14_just_past_the_least_count(design, ratio, fails):
    block, library, sizes = design
    if fails:
        with pytest.raises(bias.BiasError, match="at least 2"):
            bias.size_core(library, sizes, 0.625e-6, ratio, RULES[1:], 3.3, ALONE)
    else:
        core, changed = bias.size_core(library, sizes, 0.625e-6, ratio, RULES[1:], 3.3, ALONE)
        print(core)
        assert abs(core.current / 0.625e-6 - 1) < 2e-3 and changed["m14_count"] == 2


def test_the_design_equation_and_the_solved_core_agree_on_m(design):
    # I = m*V_T*ln(n)/R1 with m from M14's table, against the core solved from all three tables
    block, library, sizes = design
    core, _ = bias.size_core(library, sizes, 0.625e-6, int(sizes["m14_count"]), RULES[1:], 3.3, ALONE)
    print(f"m {core.slope_table:.3f} from the table, {core.slope_solved:.3f} solved")
    assert 1.2 < core.slope_table < 2.0
    assert abs(core.slope_table / core.slope_solved - 1) < 0.05


def test_r1_is_sized_for_the_tail_of_the_committed_design(design):
    block, library, sizes = design
    found = bias.ptat(library, sizes, "tt", 27.0, 3.3)
    tail = block["filter.input_peak_ua"] / (2 * block["topology.modulation"])
    ratio = sizes["m5_nf"] * sizes["m5_w"] / (sizes["m11_nf"] * sizes["m11_w"])
    print(f"PTAT current {found.current * 1e6:.4f} uA, tail {found.current * ratio * 1e6:.3f} uA")
    assert abs(found.current * ratio * 1e6 / tail - 1) < 2e-3


# The bias branches and the supply, just past each limit

@pytest.mark.parametrize("step, fails", [(-0.01, True), (0.01, False)])
def test_bias_branches_just_past_their_share(design, step, fails):
    block, library, sizes = design
    sizer = apf.Sizer(block, library, report=lambda line: None)
    unit, target, _ = sizer.core_plan(block.core)
    share = apf.BRANCHES * target * 1e6 + step
    sizer.block = edited(block, **{"bias.current_ua": share})
    if fails:
        with pytest.raises(search.Infeasible, match="bias branches"):
            sizer.core_plan(block.core)
    else:
        assert sizer.core_plan(block.core)[0] == unit


@pytest.mark.parametrize("step, fails", [(-0.01, True), (0.01, False)])
def test_supply_just_past_its_budget(design, step, fails):
    block, library, sizes = design
    sizer = apf.Sizer(block, library, report=lambda line: None)
    supply = sizer.check_supply(sizes)
    sizer.block = edited(block, **{"budgets.supply": (supply + step) / block.limits["supply_current.max"]})
    print(f"supply at 125 C {supply:.3f} uA")
    if fails:
        with pytest.raises(search.Infeasible, match="supply current at 125 C"):
            sizer.check_supply(sizes)
    else:
        assert sizer.check_supply(sizes) == supply


def test_a_core_whose_tail_is_not_whole_units_of_m11_fails(design):
    block, library, _ = design
    sizer = apf.Sizer(block, library, report=lambda line: None)
    with pytest.raises(apf.DesignError, match="whole number"):
        sizer.core_plan({**block.core, "m5_nf": 15.5})


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ratios = [2,", "ratios = [1, 2,"), "whole counts of at least 2"),
    (lambda text: text.replace("ratios = [2, 3,", "ratios = [3, 2,"), "rising"),
    (lambda text: text.replace("copy_fingers = [1,", "copy_fingers = [0, 1,"), "must be positive"),
    (lambda text: text.replace("copy_fingers = [1, 2,", "copy_fingers = [1, 2.5,"), "at least 1, rising"),
    (lambda text: text.replace("segment_um = [5.0, 40.0]", "segment_um = [40.0, 5.0]"), "shortest, longest"),
    (lambda text: text.replace("c_count = 16\n", ""), "[drawn] has no c_count"),
    (lambda text: text.replace("m13_nf = 4\n", "m13_nf = 4.5\n"), "not a whole count"),
    (lambda text: with_core(text).replace("hand_core.tcl", "none.tcl"), "missing"),
])
def test_bad_bias_sections_fail(block_copy, edit, message):
    with pytest.raises(block_file.BlockError, match=message.replace("[", r"\[").replace("]", r"\]")):
        block_file.load(block_copy(edit), ROOT)


def test_the_least_ratio_of_the_block_loads(block_copy):
    found = block_file.load(block_copy(lambda text: text.replace("ratios = [2,", "ratios = [2,")), ROOT)
    assert found["bias.ratios"][0] == 2
