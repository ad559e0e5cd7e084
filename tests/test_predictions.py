"""Predictions against ngspice"""

import dataclasses
import json
import os
import pathlib

import pytest

from whichwidth import apf, block as block_file, ngspice, noise, report, search, sizes as sizes_file
from whichwidth.cli import main
from whichwidth.library import Library

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = str(ROOT / "build" / "tables")
BLOCK = ROOT / "blocks" / "apf.toml"
HAND = ROOT / "tests" / "cases" / "hand_sizes.tcl"
SIZES = ROOT / "sizes" / "apf.tcl"
HAND_SIZES = sizes_file.read(HAND)
JOBS = max(1, min(2, len(os.sched_getaffinity(0))))
BOUND = 0.10
AIM = 0.05

# Each prediction and the ngspice figures it is held against
GROUPS = {
    "input pair": {"m0": ["op.gm_m0_us"], "m1": ["op.gm_m1_us"]},
    "tail and M5": {"m4": ["op.gm_m4a_us", "op.gm_m4b_us"], "m5": ["op.gm_m5_us"]},
    "wideband mirror on d0": {"m2": ["op.gm_m2_us"], "m3": ["op.gm_m3_us"]},
    "wideband mirror on d3": {"m6": ["op.gm_m6_us"], "m7": ["op.gm_m7_us"]},
    "M8 and M9": {"m8": ["op.gm_m8_us"], "m9": ["op.gm_m9a_us", "op.gm_m9b_us"]},
}


CORNERS = ("tt_m40c", "tt_27c", "tt_125c", "ss_m40c", "ss_27c", "ss_125c", "ff_m40c", "ff_27c", "ff_125c",
           "sf_m40c", "sf_27c", "sf_125c", "fs_m40c", "fs_27c", "fs_125c")
EDGE_DB = 0.05

# Corners of a design that miss, each a listed strict xfail with its figures
MISSES = {}


def comparisons(predicted, figures):
    """(what, predicted, ngspice) for every figure that is held to 5% at one corner."""
    rows = []
    for group, devices in GROUPS.items():
        for name, keys in devices.items():
            for key in keys:
                rows.append((f"gm of {key.split('_')[1].upper()} ({group}), uS", predicted["gm_us"][name], figures[key]))
    rows.append(("fp, kHz", predicted["fp_khz"], figures["ac.fp_khz"]))
    rows.append(("I_B (M5), uA", predicted["tail_ua"], figures["op.id_m5_ua"]))
    rows.append(("supply current, uA", predicted["supply_ua"], figures["dc.idd_ua"]))
    rows.append(("output noise, nA rms", predicted["noise_na"], figures["noise.out_rms_na"]))
    return rows


def hold(label, predicted, figures):
    """Print every error and fail on any figure beyond 5% or any gain-error edge beyond 0.05 dB."""
    missed = []
    print(f"\n{label}: prediction against ngspice on the schematic")
    for what, value, simulated in comparisons(predicted, figures):
        error = value / simulated - 1
        print(f"  {what:42s} {value:10.3f} {simulated:10.3f} {100 * error:+7.2f}%  "
              f"{'within 5%' if abs(error) <= AIM else 'MISSES 5%'}")
        if not abs(error) <= AIM:
            missed.append(f"{what}: {value:.4g} against {simulated:.4g}")
    for edge, key in (("100 Hz", "error_100hz_db"), ("5 MHz", "error_5mhz_db")):
        value, simulated = predicted[key], figures[f"ac.err_{edge.replace(' ', '').lower()}_db"]
        print(f"  {'gain error at ' + edge + ', dB':42s} {value:10.3f} {simulated:10.3f} {value - simulated:+7.3f} dB "
              f"{'within 0.05 dB' if abs(value - simulated) <= EDGE_DB else 'MISSES 0.05 dB'}")
        if not abs(value - simulated) <= EDGE_DB:
            missed.append(f"gain error at {edge}: {value:.4f} against {simulated:.4f} dB")
    assert not missed, f"{label}: " + "; ".join(missed)


def corner_cases(design):
    return [pytest.param(design, corner, marks=pytest.mark.xfail(strict=True, reason=MISSES[(design, corner)]))
            if (design, corner) in MISSES else pytest.param(design, corner) for corner in CORNERS]


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    block = block_file.load(BLOCK, ROOT)
    full = {"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")}
    library = Library(TABLES, JOBS, full_widths=full)
    apf.need_predictions(block, library, HAND_SIZES)
    library.build()
    evaluator = apf.Evaluator(block, library)
    prediction = evaluator.predict(HAND_SIZES)
    return block, evaluator, prediction


@pytest.fixture(scope="module")
def tool(tmp_path_factory):
    out = tmp_path_factory.mktemp("sized")
    status = main(["size", "apf", "--root", str(ROOT), "--tables", TABLES, "--jobs", str(JOBS), "--out", str(out)])
    assert status == 0
    return json.loads((out / "apf.json").read_text()), (out / "apf.tcl").read_text()


def test_the_committed_sizes_are_a_fresh_render_of_the_block(tool):
    # sizes/apf.tcl must be what whichwidth size apf --write gives from the committed block and tables
    _, text = tool
    committed = SIZES.read_text()
    changed = [f"{line!r} against {fresh!r}" for line, fresh in zip(committed.splitlines(), text.splitlines())
               if line != fresh]
    assert text == committed, "sizes/apf.tcl differs from a fresh render: " + "; ".join(changed[:5])


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    return ngspice.simulate(HAND.read_text(), tmp_path_factory.mktemp("hand"), corner=",".join(CORNERS))


@pytest.fixture(scope="module")
def tool_run(tool, tmp_path_factory):
    return ngspice.simulate(tool[1], tmp_path_factory.mktemp("tool"), corner=",".join(CORNERS))


def test_the_core_search_finds_a_design(tool):
    predicted, text = tool
    starts = predicted["starts"]
    print(json.dumps(starts, indent=1))
    assert len(starts) >= 3
    assert any(start["met"] for start in starts.values())
    assert text.splitlines()[1].startswith("# Generated by whichwidth size apf --write")


# Starts of the search that do not reach a design within every budget, each a listed strict xfail
START_MISSES = {}
STARTS = [block_file.start_name(start) for start in block_file.load(BLOCK, ROOT)["search.starts"]]


@pytest.mark.parametrize("start", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=START_MISSES[name]))
                                   if name in START_MISSES else name for name in STARTS])
def test_each_start_reaches_a_design_within_every_budget(tool, start):
    reached = tool[0]["starts"][start]
    print(f"start {start}: {'meets every budget' if reached['met'] else 'misses as ' + reached['worst']}")
    assert reached["met"], f"start {start} misses as {reached['worst']}"


def test_the_report_holds_every_locked_corner(tool):
    predicted, _ = tool
    assert tuple(predicted["corners"]) == CORNERS
    for corner, figures in predicted["corners"].items():
        assert set(figures) == {"gm_us", "fp_khz", "error_100hz_db", "error_5mhz_db", "ptat_ua", "tail_ua", "supply_ua",
                                "noise_na", "room_v", "room_device"}, corner


@pytest.mark.parametrize("design, corner", corner_cases("hand"))
def test_hand_sizes_are_predicted_at_every_corner(hand, hand_run, design, corner):
    _, _, prediction = hand
    predicted = json.loads(report.as_json(prediction, {}, {}))["corners"][corner]
    hold(f"hand sizes at {corner}", predicted, hand_run.by_corner[corner])


@pytest.mark.parametrize("design, corner", corner_cases("tool"))
def test_tool_sizes_are_predicted_at_every_corner(tool, tool_run, design, corner):
    predicted, _ = tool
    print(f"ngspice: netlists {tool_run.netlist_seconds:.1f} s, benches {tool_run.sim_seconds:.1f} s")
    hold(f"tool sizes at {corner}", predicted["corners"][corner], tool_run.by_corner[corner])


def test_supply_at_125_c_with_the_coefficient(hand, tmp_path):
    _, _, prediction = hand
    run = ngspice.simulate(HAND.read_text(), tmp_path / "work", benches=("dc",), corner="tt_125c")
    predicted, simulated = prediction["supply_ua"]["tt_125c"], run.figures["dc.idd_ua"]
    print(f"supply at tt_125c: predicted {predicted:.2f} uA, ngspice {simulated:.2f} uA")
    assert abs(predicted / simulated - 1) <= 0.05


def test_noise_at_ff_125c_where_a_table_node_holds_none(tmp_path):
    # M4's drain sits between the VDS node at 0.6 V, which is within the margin of VDSAT and holds no
    # noise, and the node at 0.9 V, so the noise comes from the saturated node alone
    block = block_file.load(BLOCK, ROOT)
    full = {"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")}
    library = Library(TABLES, JOBS, full_widths=full)
    sizes = sizes_file.read(SIZES)
    apf.need(library, sizes, "ff", 125.0, noisy=True)
    library.build()
    evaluator = apf.Evaluator(block, library)
    operating = evaluator.operating(sizes, "ff_125c")
    predicted = noise.total(evaluator.noise(sizes, operating)) * 1e9
    run = ngspice.simulate(SIZES.read_text(), tmp_path / "work", benches=("noise",), corner="ff_125c")
    simulated = run.figures["noise.out_rms_na"]
    print(f"M4 at ff_125c: VDS {operating.points['m4'].vds:.3f} V, VDSAT {operating.points['m4'].vdsat:.3f} V")
    print(f"noise at ff_125c: predicted {predicted:.3f} nA rms, ngspice {simulated:.3f} nA rms")
    assert abs(predicted / simulated - 1) <= AIM


# The bias stage's figures, at tt and 27 C and at tt and 125 C with the resistor coefficient

BIAS_FIGURES = {"ptat_ua": "op.ir1_ua", "tail_ua": "op.id_m5_ua", "vb_v": "op.vb_v", "supply_ua": "dc.idd_ua"}


@pytest.mark.parametrize("corner", ["tt_27c", "tt_125c"])
def test_bias_is_predicted_within_ten_percent(tool, tool_run, corner):
    predicted = tool[0]["bias"]["corners"][corner]
    figures = tool_run.by_corner[corner]
    missed = []
    print(f"\nbias at {corner}: prediction against ngspice on the schematic")
    for name, key in BIAS_FIGURES.items():
        error = predicted[name] / figures[key] - 1
        print(f"  {name:10s} {predicted[name]:10.4f} {figures[key]:10.4f} {100 * error:+7.2f}%")
        if not abs(error) <= BOUND:
            missed.append(f"{name}: {predicted[name]:.4g} against {figures[key]:.4g}")
    assert not missed, "; ".join(missed)


def test_room_above_vdsat_at_three_volts(hand, tmp_path):
    block, evaluator, _ = hand
    evaluator.block = block
    run = ngspice.simulate(HAND.read_text(), tmp_path / "work", benches=("op",), corner="ss_125c", at="vdd=3.0")
    margins = evaluator.operating(HAND_SIZES, "ss_125c", 3.0).margins(("m0", "m1", "m17"))
    for name, predicted in margins.items():
        simulated = run.figures[f"op.vds_{name}_v"] - run.figures[f"op.vdsat_{name}_v"]
        print(f"{name.upper()} at ss_125c, 3.0 V: VDS - VDSAT predicted {predicted:.3f} V, ngspice {simulated:.3f} V")
        assert abs(predicted - simulated) <= 0.03


def test_tool_sizes_meet_the_budgets(tool):
    predicted, text = tool
    block = block_file.load(BLOCK, ROOT)
    limits = block.limits
    print(json.dumps({key: predicted[key] for key in ("fp_extracted_khz", "noise_na", "supply_ua", "sigma_fp")}))
    assert text.splitlines()[1].startswith("# Generated by whichwidth size apf --write")
    low, high = (block["filter.fp_khz"] * (1 + sign * block["filter.fp_tolerance"]) for sign in (-1, 1))
    assert low <= predicted["fp_extracted_khz"] <= high
    assert predicted["noise_na"] <= block["budgets.noise"] * limits["output_noise.max"]
    assert max(predicted["supply_ua"].values()) <= block["budgets.supply"] * limits["supply_current.max"]
    assert max(predicted["sigma_fp"].values()) <= block["budgets.mismatch"] * limits["fp_mismatch.max"]
    # the block searches its core, which is not the hand core
    assert block.core is None
    written = sizes_file.parse(text)
    hand = sizes_file.read(ROOT / "tests" / "cases" / "hand_core.tcl")
    assert {key: written[key] for key in hand} != hand


def test_one_evaluator_keeps_the_bias_of_each_design_apart(hand):
    # A longer R1 lowers the PTAT current, so a bias solution kept from the hand sizes must not serve it
    block, evaluator, _ = hand
    evaluator.block = block
    longer = {**HAND_SIZES, "r1_l": HAND_SIZES["r1_l"] * 1.2}
    first = evaluator.supply_hot(HAND_SIZES, evaluator.operating(HAND_SIZES, "tt_27c"))
    second = evaluator.supply_hot(longer, evaluator.operating(longer, "tt_27c"))
    print(f"supply at tt_125c: {first['tt_125c'] * 1e6:.2f} uA, with R1 1.2 times longer "
          f"{second['tt_125c'] * 1e6:.2f} uA")
    assert evaluator.operating(longer, "tt_27c").ptat.current < 0.9 * evaluator.operating(HAND_SIZES, "tt_27c").ptat.current
    assert second["tt_125c"] < 0.9 * first["tt_125c"]


# A case just past each constraint, on both sides

def edited(block, **values):
    return dataclasses.replace(block, values={**block.values, **values})


def unmet(evaluator, block, sizes, kind):
    evaluator.block = block
    found = [item for item in evaluator.shortfalls(sizes, only={kind}) if item.kind == kind]
    print([str(item) for item in found])
    assert found, f"no {kind} constraint was judged"
    return [item for item in found if not item.met]


def worst_margin(evaluator, block, sizes):
    margins = {}
    for corner in block["headroom.corners"]:
        for vdd in (block["supply.vdd"], block["supply.lowest_vdd"]):
            # the constraint reads the layout, with every finger its own device
            device, margin = search.worst_corner(evaluator.operating(sizes, corner, vdd, layout=True).margins(), "min")
            margins[f"{device} at {corner}, {vdd:g} V"] = margin
    return search.worst_corner(margins, "min")[1]


@pytest.mark.parametrize("step, misses", [(-0.002, False), (0.002, True)])
def test_headroom_just_either_side(hand, step, misses):
    block, evaluator, _ = hand
    margin = worst_margin(evaluator, block, HAND_SIZES)
    found = unmet(evaluator, edited(block, **{"headroom.margin_v": margin + step}), HAND_SIZES, "headroom")
    assert bool(found) == misses


@pytest.mark.parametrize("step, misses", [(-0.05, False), (0.05, True)])
def test_mirror_pole_just_either_side(hand, step, misses):
    block, evaluator, _ = hand
    evaluator.block = block
    operating = evaluator.operating(HAND_SIZES, block["mirrors.pole_corner"], layout=True)
    reply = apf.response(block, operating, extracted=True)
    pole = min(reply.d0_pole_hz, reply.d3_pole_hz, reply.in_pole_hz) / 1e6
    found = unmet(evaluator, edited(block, **{"mirrors.pole_mhz": pole + step}), HAND_SIZES, "poles")
    assert bool(found) == misses


@pytest.mark.parametrize("step, misses", [(0.01, False), (-0.01, True)])
def test_noise_just_either_side(hand, step, misses):
    block, evaluator, prediction = hand
    share = (prediction["noise_na"] + step) / block.limits["output_noise.max"]
    found = unmet(evaluator, edited(block, **{"budgets.noise": share}), HAND_SIZES, "noise")
    assert bool(found) == misses


@pytest.mark.parametrize("step, misses", [(0.0002, False), (-0.0002, True)])
def test_mismatch_just_either_side(hand, step, misses):
    block, evaluator, prediction = hand
    share = (max(prediction["sigma_fp"].values()) + step) / block.limits["fp_mismatch.max"]
    found = unmet(evaluator, edited(block, **{"budgets.mismatch": share}), HAND_SIZES, "mismatch")
    assert bool(found) == misses


# Bad input ends with a message and exit status 2

def searched(text):
    """The block as committed, which searches its core."""
    return text


def refused(capsys, argv, message):
    status = main([*argv, "--root", str(ROOT), "--tables", TABLES, "--jobs", str(JOBS)])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert message in error
    return error


def test_missing_block_file(capsys, tmp_path):
    refused(capsys, ["size", "apf", "--block-file", str(tmp_path / "none.toml"), "--out", str(tmp_path)], "missing")


def test_garbled_block_file(capsys, tmp_path):
    path = tmp_path / "apf.toml"
    path.write_text("[filter\nfp_khz = 500\n")
    refused(capsys, ["size", "apf", "--block-file", str(path), "--out", str(tmp_path)], "not valid TOML")


def test_unknown_block(capsys, tmp_path):
    refused(capsys, ["size", "nokit", "--out", str(tmp_path)], "no block 'nokit'")


def test_corner_not_in_the_kit(capsys, tmp_path, block_copy):
    path = block_copy(limits_edit=lambda text: text.replace('process = "ss"', 'process = "nokit"', 1))
    refused(capsys, ["predict", "apf", str(HAND), "--block-file", str(path), "--out", str(tmp_path)], "nokit")


def test_gm_id_outside_the_table(capsys, tmp_path, block_copy):
    path = block_copy(lambda text: searched(text).replace("gm_id = [3.0, 16.0, 0.5]", "gm_id = [3.0, 60.0, 0.5]"))
    refused(capsys, ["size", "apf", "--block-file", str(path), "--out", str(tmp_path)], "outside the")


@pytest.mark.parametrize("value, message", [("30000", "outside"), ("three", "not a number")])
def test_sizes_outside_the_table_or_garbled(capsys, tmp_path, value, message):
    # M8 of 30000 fingers lies below the table's least current density
    sizes = tmp_path / "apf.tcl"
    sizes.write_text(HAND.read_text().replace("set m8_nf 3", f"set m8_nf {value}"))
    assert sizes.read_text() != HAND.read_text()
    refused(capsys, ["predict", "apf", str(sizes), "--out", str(tmp_path)], message)


def test_length_outside_the_kit(capsys, tmp_path, block_copy):
    path = block_copy(lambda text: searched(text).replace("lengths = [0.5,", "lengths = [0.3, 0.5,"))
    refused(capsys, ["size", "apf", "--block-file", str(path), "--out", str(tmp_path)], "0.5 um")


def limit(name, value):
    def edit(text):
        head, rest = text.split(f'name = "{name}"', 1)
        row, tail = rest.split("[[spec]]", 1) if "[[spec]]" in rest else (rest, None)
        lines = [f"max = {value}" if line.startswith("max = ") else line for line in row.split("\n")]
        changed = head + f'name = "{name}"' + "\n".join(lines)
        return changed + ("[[spec]]" + tail if tail is not None else "")
    return edit


@pytest.mark.parametrize("row, value, figure", [("output_noise", 1, "output noise"),
                                               ("supply_current", 10, "supply current")])
def test_a_budget_that_no_size_meets_is_out_of_reach(capsys, tmp_path, block_copy, row, value, figure):
    # a noise budget of 1 nA rms and a supply budget of 10 uA
    path = block_copy(limits_edit=limit(row, value))
    before = (tmp_path / "apf.tcl").read_bytes()
    error = refused(capsys, ["size", "apf", "--block-file", str(path), "--out", str(tmp_path / "out"), "--write"],
                    "no size meets")
    assert figure in error and "short by" in error
    assert not (tmp_path / "out" / "apf.tcl").exists()
    assert (tmp_path / "apf.tcl").read_bytes() == before
