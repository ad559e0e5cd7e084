"""Predictions held against the specification's rows"""

import pathlib

import pytest

from whichwidth import block as block_file, pending, report

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "apf.toml"
PENDING = ROOT / "signoff" / "pending"


def passing():
    """A prediction whose every figure lies well inside its row."""
    return {"gm_us": {"m0": 68.0}, "c_total_pf": 21.3, "pole_khz": 532.0, "a": 1.0, "b": 1.0,
            "fp_khz": 520.0, "fp_extracted_khz": 500.0, "gain_error_db": {"100 Hz": 0.1, "5 MHz": 0.2, "band": 0.25},
            "d0_pole_mhz": 53.0, "d3_pole_mhz": 89.0, "in_pole_mhz": 62.0,
            "headroom_v": {"m0": {"corner": "ss_125c, 3 V", "margin": 0.37}},
            "supply_ua": {"tt_27c": 50.0, "tt_125c": 80.0, "ss_125c": 81.0}, "ptat_ua": 0.625, "tail_ua": 10.0,
            "noise_na": 7.0, "noise_terms_na": {"m7": 3.4, "m6": 3.3},
            "sigma_fp": {"tt_m40c": 0.02, "tt_27c": 0.015, "tt_125c": 0.01},
            "sigma_gain_db": {"tt_m40c": 0.2, "tt_27c": 0.13, "tt_125c": 0.07}, "thd_pct": 1.0}


def fp(prediction, value):
    prediction["fp_khz"] = value


def fp_extracted(prediction, value):
    prediction["fp_extracted_khz"] = value


def gain(prediction, value):
    prediction["gain_error_db"]["band"] = value


def supply_hot(prediction, value):
    prediction["supply_ua"]["ss_125c"] = value


def supply_typical(prediction, value):
    prediction["supply_ua"]["tt_27c"] = value


def output_noise(prediction, value):
    prediction["noise_na"] = value


def sigma_cold(prediction, value):
    prediction["sigma_fp"]["tt_m40c"] = value


def thd(prediction, value):
    prediction["thd_pct"] = value


# Each figure with the bound of its row that it is moved to
FIGURES = [("fp", "min", fp), ("fp", "max", fp), ("fp", "min", fp_extracted), ("fp", "max", fp_extracted),
           ("gain_flatness", "max", gain), ("supply_current", "max", supply_hot),
           ("supply_current", "max", supply_typical), ("output_noise", "max", output_noise),
           ("fp_mismatch", "max", sigma_cold), ("thd", "max", thd)]


@pytest.fixture(scope="module")
def block():
    return block_file.load(BLOCK, ROOT)


def missed_rows(block, prediction, rows=()):
    return [item["row"] for item in report.verdict(prediction, block, list(rows), "apf")["missed"]]


def test_a_prediction_inside_every_row_misses_none(block):
    assert missed_rows(block, passing()) == []
    # fp on the schematic and after extraction against both bounds, and 3 corners of supply and of mismatch
    assert len(report.judge(passing(), block.limits)) == 13


@pytest.mark.parametrize("row, sense, move", FIGURES, ids=[f"{move.__name__}-{sense}" for _, sense, move in FIGURES])
@pytest.mark.parametrize("step, missed", [(-1e-6, False), (0.0, False), (1e-6, True)],
                         ids=["just inside", "at the limit", "just past"])
def test_a_figure_just_past_its_limit_misses_its_row(block, row, sense, move, step, missed):
    bound = block.limits[f"{row}.{sense}"]
    value = bound * (1 + step if sense == "max" else 1 - step)
    prediction = passing()
    move(prediction, value)
    found = missed_rows(block, prediction)
    print(f"{move.__name__} at {value!r} against the {sense} of {bound:g}: missed {found}")
    assert found == ([row] if missed else [])


def test_a_figure_that_could_not_be_found_misses_its_row(block):
    prediction = passing()
    prediction["noise_na"] = float("nan")
    assert missed_rows(block, prediction) == ["output_noise"]


def test_the_figures_that_miss_a_row_are_listed_under_it_once(block):
    prediction = passing()
    prediction["supply_ua"].update({"tt_125c": 101.0, "ss_125c": 102.0})
    found = report.verdict(prediction, block, [], "apf")["missed"]
    assert [item["row"] for item in found] == ["supply_current"]
    assert [figure.constraint for figure in found[0]["figures"]] == ["supply current at tt_125c",
                                                                     "supply current at ss_125c"]


# Lines and summary of a missed row

def test_a_missed_row_carried_by_the_pending_list(block):
    prediction = passing()
    prediction["thd_pct"] = 5.5
    found = report.verdict(prediction, block, pending.read(PENDING), "apf")
    lines = report.prediction_lines(prediction, block, {item["row"] for item in found["missed"]})
    summary = report.summary_lines(found, ROOT)
    print("\n".join(lines + summary))
    assert [line for line in lines if "MISSED" in line] == ["THD estimate at fp: 5.5% (row at most 2%)  MISSED"]
    assert summary[-1] == ("  MISSED thd: THD estimate at fp is 5.5 %, at most 2 % "
                           "(carried by apf:spec:thd in signoff/pending)")
    data = report.verdict_json(found)
    assert data["missed_rows"][0]["pending"] == "apf:spec:thd"
    assert "out of reach" in data["missed_rows"][0]["reason"]


def test_a_missed_row_that_no_pending_row_carries(block):
    prediction = passing()
    prediction["fp_extracted_khz"] = 399.0
    found = report.verdict(prediction, block, pending.read(PENDING), "apf")
    lines = report.prediction_lines(prediction, block, {item["row"] for item in found["missed"]})
    summary = report.summary_lines(found, ROOT)
    print("\n".join(lines + summary))
    assert [line.split(":")[0] for line in lines if line.endswith("  MISSED")] == ["fp"]
    assert summary[-1] == ("  MISSED fp: fp with the extraction allowance is 399 kHz, at least 400 kHz "
                           "(not in signoff/pending)")
    assert report.verdict_json(found)["missed_rows"] == [
        {"row": "fp", "key": "apf:spec:fp", "pending": None, "reason": None}]


def test_a_prediction_that_misses_nothing_says_so(block):
    found = report.verdict(passing(), block, pending.read(PENDING), "apf")
    assert report.summary_lines(found, ROOT) == ["every prediction meets its row of the specification"]
    assert not any("MISSED" in line for line in report.prediction_lines(passing(), block))


# The pending list

def test_the_committed_pending_list_is_read():
    rows = pending.read(PENDING)
    print([row.key for row in rows])
    assert "apf:spec:thd" in [row.key for row in rows]
    carrier = pending.carrier(rows, "apf:spec:thd")
    assert carrier.key == "apf:spec:thd" and carrier.reason.strip()
    assert pending.carrier(rows, "apf:spec:fp") is None


@pytest.mark.parametrize("key, item, covers", [
    ("apf:spec:thd", "apf:spec:thd", True),
    ("apf:*", "apf:spec:thd", True),
    ("apf:spec", "apf:spec:thd", True),
    ("*:spec:thd", "apf:spec:thd", True),
    ("apf:spec:th*", "apf:spec:thd", True),
    ("apf:spec:fp", "apf:spec:fp_mismatch", False),
    ("apf:spec:fp_mismatch", "apf:spec:fp", False),
    ("apf:spec:thd", "apf:spec", False),
    ("whichwidth:apf", "apf:spec:thd", False),
    ("handover:crossing_cx_ff_lowrc_125c", "apf:spec:fp", False),
])
def test_a_pending_key_covers_its_items(key, item, covers):
    assert pending.Row(key, "reason", 1).covers(item) is covers


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_first_row_that_carries_an_item_is_named(order):
    rows = [pending.Row("apf:*", "every row of apf", 1), pending.Row("apf:spec:thd", "thd alone", 2)]
    rows = [rows[index] for index in order]
    assert pending.carrier(rows, "apf:spec:thd") is rows[0]


def test_a_pending_list_of_comments_only_carries_nothing(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# Open items\n\n")
    assert pending.read(path) == []


@pytest.mark.parametrize("text, message", [
    ("apf:spec:thd\n", "line 1"),
    ("# open\napfspecthd  out of reach\n", "line 2"),
    ("apf:spec:thd:  out of reach\n", "line 1"),
    ("apf spec thd out of reach\n", "line 1"),
    (b"apf:spec:thd  \xff\xfe out of reach\n", "not text"),
])
def test_a_garbled_pending_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    with pytest.raises(pending.PendingError, match=message):
        pending.read(path)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "pending")


def test_a_block_file_without_a_pending_list_fails(block_copy):
    path = block_copy(lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pending = ")))
    with pytest.raises(block_file.BlockError, match="'pending' must name a file"):
        block_file.load(path, ROOT)
