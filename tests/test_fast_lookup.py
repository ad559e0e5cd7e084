"""Fast lookups against the slow ones"""

import dataclasses
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whichwidth import apf, block as block_file, lookup, sizes as sizes_file  # noqa: E402
from whichwidth.library import Library  # noqa: E402

TABLES = ROOT / "build" / "tables"
BLOCK = ROOT / "blocks" / "apf.toml"
DESIGNS = ("tests/cases/tool_sizes_6098927.tcl", "tests/cases/hand_sizes.tcl")
# Figures of Evaluator.predict for the tool's sizes of commit 6098927 and the hand sizes, written by
# `python tests/test_fast_lookup.py --write`. At 6098927 they were written with the slow lookups, and
# the fast ones met them within 4.4e-12. The block's extraction allowances then changed, so they were
# written again with the fast lookups, and again when the predictions gained the low-R hot crossing, R1's
# composition and I_PTAT at each corner, which moved no earlier figure by more than 0.1%. A later change of the equations,
# the block or the kit needs them written again.
REFERENCE = ROOT / "tests" / "cases" / "predictions_reference.json"
RELATIVE = 1e-4


def hermite(x, y, slopes, at):
    """The cubic Hermite curve through the points with the given slopes, in its textbook form."""
    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    width = x[index + 1] - x[index]
    s = (at - x[index]) / width
    return ((1 + 2 * s) * (1 - s) ** 2 * y[index] + s * (1 - s) ** 2 * width * slopes[index]
            + s * s * (3 - 2 * s) * y[index + 1] + s * s * (s - 1) * width * slopes[index + 1])


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_curves_match_the_textbook_cubics(device):
    table = lookup.load(TABLES / f"{device}_tt_27.npz")
    rng = np.random.default_rng(1)
    worst = 0.0
    for where in [(0, 3, 0), (4, 4, 1), (11, 9, 3)]:
        curve = table.curve(where, weak=True)
        assert curve.vgs is not None, f"{device} has no curve at {where}"

        # every figure at random gate voltages
        for vgs in rng.uniform(curve.vgs[0], curve.vgs[-1], 40):
            found = curve.at_vgs(vgs)
            for name in lookup.CUBICS:
                values = getattr(curve, name)
                slopes = curve.gm_id if name == "log_current" else lookup._pchip_slopes(curve.vgs, values)
                expected = hermite(curve.vgs, values, slopes, vgs)
                worst = max(worst, abs(found[name] - expected) / max(1.0, abs(expected)))

        # gm/ID against 60 halvings of its cubic, on the branch that the forward lookup reads
        curve = table.curve(where)
        slopes = lookup._pchip_slopes(curve.vgs, curve.gm_id)
        for gm_id in np.linspace(curve.range[0], curve.range[1], 25)[1:-1]:
            low, high = curve.vgs[0], curve.vgs[-1]
            for _ in range(60):
                middle = 0.5 * (low + high)
                if hermite(curve.vgs, curve.gm_id, slopes, middle) > gm_id:
                    low = middle
                else:
                    high = middle
            worst = max(worst, abs(curve.at(gm_id)["vgs"] - 0.5 * (low + high)))
    print(f"{device}: largest difference {worst:.3g}")
    assert worst < 1e-9


def flatten(value, prefix="", found=None):
    """Every figure of a prediction under a dotted name, numbers as floats."""
    found = {} if found is None else found
    if dataclasses.is_dataclass(value) and not isinstance(value, type):
        value = {field.name: getattr(value, field.name) for field in dataclasses.fields(value)}
    if isinstance(value, dict):
        for key, item in value.items():
            flatten(item, f"{prefix}.{key}" if prefix else str(key), found)
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            flatten(item, f"{prefix}[{index}]", found)
    elif isinstance(value, (bool, str)) or value is None:
        found[prefix] = value
    else:
        found[prefix] = float(value)
    return found


def predictions():
    block = block_file.load(BLOCK, ROOT)
    full = {"nfet": apf.widths(block, "nfet"), "pfet": apf.widths(block, "pfet")}
    library = Library(str(TABLES), full_widths=full)
    for design in DESIGNS:
        apf.need_predictions(block, library, sizes_file.read(ROOT / design))
    library.build()
    found = {}
    for design in DESIGNS:
        print(f"predicting {design}")
        sizes = sizes_file.read(ROOT / design)
        found[design] = flatten(apf.Evaluator(block, library).predict(sizes))
    return found


def test_predictions_match_the_reference():
    assert REFERENCE.is_file(), f"{REFERENCE} is missing"
    reference = json.loads(REFERENCE.read_text())
    found = predictions()
    missed = []
    for design in DESIGNS:
        assert found[design].keys() == reference[design].keys(), f"{design}: the predictions hold other figures"
        worst = (0.0, None)
        for name, expected in reference[design].items():
            value = found[design][name]
            if not isinstance(expected, float):
                if value != expected:
                    missed.append(f"{design} {name}: {value} against {expected}")
                continue
            if math.isnan(expected) or math.isnan(value):
                if not (math.isnan(expected) and math.isnan(value)):
                    missed.append(f"{design} {name}: {value} against {expected}")
                continue
            scale = max(abs(value), abs(expected))
            error = abs(value - expected) / scale if scale > 0 else 0.0
            worst = max(worst, (error, name), key=lambda pair: pair[0])
            if error > RELATIVE:
                missed.append(f"{design} {name}: {value:.8g} against {expected:.8g}")
        print(f"{design}: {len(reference[design])} figures, largest relative difference {worst[0]:.3g} ({worst[1]})")
    assert not missed, "; ".join(missed[:10])


if __name__ == "__main__":
    if sys.argv[1:] != ["--write"]:
        sys.exit("usage: python tests/test_fast_lookup.py --write")
    REFERENCE.write_text(json.dumps(predictions(), indent=0, sort_keys=True) + "\n")
    print(f"wrote {REFERENCE}")
