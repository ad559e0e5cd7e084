"""Bad inputs of the core search"""

import pathlib
import re

import pytest

from whichwidth import kit, tables

from conftest import refused

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "apf.tcl"


def test_the_kit_bins_hold_the_widths_of_the_block():
    # the nfet bins of the kit's typical section, read from its binned models
    bins = kit.width_bins(tables.DEVICES["nfet"])
    print(f"nfet bins: {bins}")
    assert (5.0, 7.0) in bins and (20.0, 1010.0) in bins
    assert kit.width_bin("nfet", 6.0) == (5.0, 7.0)
    assert kit.width_bin("nfet", 5.0) is None
    assert kit.width_bin("pfet", 5.0) == (3.0, 7.0)


def test_a_model_that_is_not_in_the_kit_fails():
    with pytest.raises(kit.KitError, match="no subckt nokit"):
        kit.width_bins("nokit")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("nfet_widths = [2.0,", "nfet_widths = [0.3, 2.0,"), "outside them"),
    (lambda text: text.replace("nfet_widths = [2.0,", "nfet_widths = [1.0,"), "on an edge"),
    (lambda text: text.replace("pfet_widths = [2.0, 5.0,", "pfet_widths = [2.0, 7.0,"), "on an edge"),
    (lambda text: text.replace("nfet_widths = [2.0, 4.0,", "nfet_widths = [2.0, 2.5,"),
     "widths of 2 and 2.5 um in [search] lie in one bin of the kit, 1 to 3 um"),
    (lambda text: text.replace("pfet_widths = [2.0, 5.0,", "pfet_widths = [4.0, 5.0,"), "one bin of the kit, 3 to 7"),
], ids=["outside", "nfet edge", "pfet edge", "one nfet bin", "one pfet bin"])
def test_widths_outside_the_bins_or_two_in_one_bin_are_refused(capsys, tmp_path, block_copy, edit, message):
    refused(capsys, tmp_path, block_copy(edit), message)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("passes = 5", "passes = 0"), "passes is 0, which must be positive"),
    (lambda text: text.replace("checks = 80", "checks = 0"), "checks is 0, which must be positive"),
    (lambda text: text.replace("most_fingers = 16", "most_fingers = 0"), "most_fingers is 0, which must be positive"),
    (lambda text: text.replace("passes = 5", "passes = 2.5"), "passes must be a whole count"),
], ids=["no pass", "no check", "no finger", "half a pass"])
def test_a_search_limit_of_zero_is_refused(capsys, tmp_path, block_copy, edit, message):
    refused(capsys, tmp_path, block_copy(edit), message)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('{gm_id = 8.0, length = 6.0, width = "widest"}', '{gm_id = 8.0, length = 6.0}'),
     "start 1 must have exactly the keys"),
    (lambda text: text.replace('gm_id = 8.0, length = 6.0', 'gm_id = 8.0, length = 7.0'),
     "not one of the search's lengths"),
    (lambda text: text.replace('gm_id = 12.0, length = 2.0', 'gm_id = 30.0, length = 2.0'), "outside the search's"),
    (lambda text: text.replace('width = "middle"', 'width = "huge"'), "start 3 has the width 'huge'"),
    (lambda text: text.replace('gm_id = 8.0, length = 6.0', 'gm_id = "eight", length = 6.0'), "not a number"),
    (lambda text: text.replace('{gm_id = 12.0, length = 2.0, width = "narrowest"}',
                               '{gm_id = 8.0, length = 6.0, width = "widest"}'), "one start twice"),
    (lambda text: re.sub(r"starts = \[.*?\n\]\n", "starts = 3\n", text, flags=re.S), "must be a list of starts"),
], ids=["no width", "length off the grid", "gm/ID off the grid", "unknown width", "gm/ID not a number",
        "twice", "not a list"])
def test_a_garbled_start_is_refused(capsys, tmp_path, block_copy, edit, message):
    refused(capsys, tmp_path, block_copy(edit), message)
