"""Lookup in the gm/ID tables against ngspice"""

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from whichwidth import lookup, tables

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "tables"
DEVICES = ("nfet", "pfet")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")

# bias of the direct checks, between grid points of the trimmed table
GM_ID = 12.3
LENGTH = 2.0
VDS = 1.2
WIDTH = 5.0


def run_ngspice(folder, deck):
    """Run a deck beside the kit's start-up file and return what it printed as name = value."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    root = tables.kit_root()
    folder.mkdir(parents=True, exist_ok=True)
    tables.write_spiceinit(root, folder)
    (folder / "direct.sp").write_text(deck.replace("LIBRARY", str(root.joinpath(*tables.LIBRARY))))
    print(f"ngspice direct.sp in {folder}")
    done = subprocess.run([ngspice, "-b", "direct.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    (folder / "direct.log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() if tables.ERROR.search(line)]
    assert done.returncode == 0 and not errors, f"ngspice failed: {errors[:3]} (exit {done.returncode})"
    values = {}
    for line in done.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def table(device):
    return lookup.find(device, "tt", 27, TABLES)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """One ngspice run of single devices at the bias that the lookup gives."""
    points = {device: table(device).at(GM_ID, LENGTH, VDS) for device in DEVICES}
    for device, point in points.items():
        print(f"{device}: lookup at gm/ID {GM_ID} gives VGS {point.vgs:.4f} V, ID/W {point.id_per_um:.4e} A/um")
    nfet, pfet = tables.DEVICES["nfet"], tables.DEVICES["pfet"]
    deck = f"""* direct check of the gm/ID tables
.lib "LIBRARY" tt
.temp 27
vgn gn 0 dc {points['nfet'].vgs:.6f} ac 1
vdn dn 0 dc {VDS}
vsn dn dxn 0
xn dxn gn 0 0 {nfet} w={WIDTH} l={LENGTH}
hn sn 0 vsn 1
vgp gp 0 dc {-points['pfet'].vgs:.6f} ac 1
vdp dp 0 dc {-VDS}
vsp dp dxp 0
xp dxp gp 0 0 {pfet} w={WIDTH} l={LENGTH}
hp sp 0 vsp 1
* the nfet again with 1 um fingers, the width of M4, M5 and M11
vdw dw 0 dc {VDS}
xw dw gn 0 0 {nfet} w=1 l={LENGTH}
.control
save all @m.xn.m{nfet}[id] @m.xn.m{nfet}[gm] @m.xn.m{nfet}[gds] @m.xp.m{pfet}[id] @m.xp.m{pfet}[gm]
+ @m.xw.m{nfet}[gm] @m.xw.m{nfet}[gds] @m.xw.m{nfet}[id]
op
let nfet_id = abs(@m.xn.m{nfet}[id])
let nfet_gm = @m.xn.m{nfet}[gm]
let nfet_gm_gds = @m.xn.m{nfet}[gm]/@m.xn.m{nfet}[gds]
let pfet_id = abs(@m.xp.m{pfet}[id])
let pfet_gm = @m.xp.m{pfet}[gm]
let narrow_gm_gds = @m.xw.m{nfet}[gm]/@m.xw.m{nfet}[gds]
let narrow_id = abs(@m.xw.m{nfet}[id])
print nfet_id
print nfet_gm
print nfet_gm_gds
print pfet_id
print pfet_gm
print narrow_gm_gds
print narrow_id
noise v(sn) vgn lin 2 100 1meg
setplot previous
let nfet_low = onoise_spectrum[0]^2
let nfet_high = onoise_spectrum[1]^2
print nfet_low
print nfet_high
destroy all
noise v(sp) vgp lin 2 100 1meg
setplot previous
let pfet_low = onoise_spectrum[0]^2
let pfet_high = onoise_spectrum[1]^2
print pfet_low
print pfet_high
.endc
.end
"""
    values = run_ngspice(tmp_path_factory.mktemp("direct"), deck)
    return points, values


def close(measured, predicted, tolerance):
    return abs(predicted / measured - 1) <= tolerance


# Against ngspice

@pytest.mark.parametrize("device", DEVICES)
def test_lookup_matches_operating_point(direct, device):
    points, values = direct
    point = points[device]
    current = point.id_per_um * WIDTH
    gm = point.gm_id * current
    print(f"{device}: ID {current:.4e} A against {values[device + '_id']:.4e} A, "
          f"gm {gm:.4e} S against {values[device + '_gm']:.4e} S")
    assert close(values[device + "_id"], current, 0.02)
    assert close(values[device + "_gm"], gm, 0.02)


@pytest.mark.parametrize("device", DEVICES)
def test_noise_matches_direct_run(direct, device):
    points, values = direct
    point = points[device]
    microamps = point.id_per_um * WIDTH * 1e6
    assert point.saturated
    for name, frequency in (("low", 100.0), ("high", 1e6)):
        predicted = microamps * point.noise_per_ua(frequency)
        measured = values[f"{device}_{name}"]
        print(f"{device}: drain noise at {frequency:g} Hz {predicted:.4e} A^2/Hz against {measured:.4e} A^2/Hz")
        assert close(measured, predicted, 0.05)


@pytest.mark.xfail(strict=True, reason="the kit bins nfet_g5v0d10v5 by finger width, and its gds at 1 um "
                                       "fingers is about three times what the 5 um table gives per um; so the "
                                       "sizer reads a finger only from a table swept at its own width, which "
                                       "test_nfet_gain_at_narrow_fingers_from_their_own_table holds")
def test_nfet_gain_holds_at_narrow_fingers(direct):
    points, values = direct
    print(f"nfet gm/gds: table {points['nfet'].gm_gds:.0f}, 5 um {values['nfet_gm_gds']:.0f}, "
          f"1 um fingers {values['narrow_gm_gds']:.0f}")
    assert close(values["nfet_gm_gds"], points["nfet"].gm_gds, 0.05)
    assert close(values["narrow_gm_gds"], points["nfet"].gm_gds, 0.10)


def test_nfet_gain_at_narrow_fingers_from_their_own_table(direct, tmp_path):
    # the 1 um finger of the direct run, read from a table swept at 1 um
    sweep = tables.sized(1.0, [LENGTH])
    sweep = dataclasses.replace(sweep, vgs_step=tables.TRIMMED.vgs_step, vds=(VDS,), vsb=(0.0,), noise=False)
    tables.build(["tt"], [27.0], ["nfet"], tmp_path, sweep)
    narrow = lookup.find("nfet", "tt", 27, tmp_path, sweep).at_current(
        direct[1]["narrow_id"], LENGTH, VDS)
    _, values = direct
    print(f"nfet gm/gds at 1 um fingers: table {narrow.gm_gds:.0f}, ngspice {values['narrow_gm_gds']:.0f}")
    assert close(values["narrow_gm_gds"], narrow.gm_gds, 0.05)


@pytest.mark.xfail(strict=True, reason="the kit's length bins make gm/gds jump between swept lengths, so "
                                       "L = 1 um read between 0.75 and 1.5 um is about half the simulated gain; "
                                       "so the sizer draws only swept lengths, and a fixed size is read from a "
                                       "table swept at its own length")
def test_nfet_gain_between_swept_lengths(tmp_path):
    sweep = dataclasses.replace(tables.TRIMMED, name="bins", lengths=(0.75, 1.5))
    tables.build(["tt"], [27.0], ["nfet"], tmp_path, sweep)
    point = lookup.find("nfet", "tt", 27, tmp_path, sweep).at(10.0, 1.0, VDS)
    nfet = tables.DEVICES["nfet"]
    values = run_ngspice(tmp_path / "direct", f"""* nfet between swept lengths
.lib "LIBRARY" tt
.temp 27
vg g 0 dc {point.vgs:.6f}
vd d 0 dc {VDS}
xn d g 0 0 {nfet} w={WIDTH} l=1
.control
save all @m.xn.m{nfet}[id] @m.xn.m{nfet}[gm] @m.xn.m{nfet}[gds]
op
let gm_gds = @m.xn.m{nfet}[gm]/@m.xn.m{nfet}[gds]
let id = abs(@m.xn.m{nfet}[id])
print gm_gds
print id
.endc
.end
""")
    print(f"nfet L 1 um: gm/gds {point.gm_gds:.0f} against {values['gm_gds']:.0f}, "
          f"ID/W {point.id_per_um:.4e} against {values['id'] / WIDTH:.4e} A/um")
    assert close(values["id"] / WIDTH, point.id_per_um, 0.05)
    assert close(values["gm_gds"], point.gm_gds, 0.10)


# Ranges

@pytest.mark.parametrize("device", DEVICES)
def test_points_just_outside_are_refused(device):
    data = table(device)
    low, high = data.range(LENGTH, VDS)
    print(f"{device}: gm/ID reaches {low:.3f} to {high:.3f} /V at L {LENGTH} um")
    data.at(high, LENGTH, VDS)
    data.at(low, LENGTH, VDS)
    cases = [
        (dict(gm_id=high * 1.001, length=LENGTH, vds=VDS), f"reaches {low:.3g} to {high:.3g} /V"),
        (dict(gm_id=low * 0.999, length=LENGTH, vds=VDS), f"reaches {low:.3g} to {high:.3g} /V"),
        (dict(gm_id=GM_ID, length=0.5 * 0.999, vds=VDS), "covers L 0.5 to 8 um"),
        (dict(gm_id=GM_ID, length=8 * 1.001, vds=VDS), "covers L 0.5 to 8 um"),
        (dict(gm_id=GM_ID, length=LENGTH, vds=VDS + 0.01), "covers VDS 1.2 to 1.2 V"),
        (dict(gm_id=GM_ID, length=LENGTH, vds=VDS - 0.01), "covers VDS 1.2 to 1.2 V"),
        (dict(gm_id=GM_ID, length=LENGTH, vds=VDS, vsb=0.01), "covers VSB 0 to 0 V"),
        (dict(gm_id=GM_ID, length=LENGTH, vds=VDS, vsb=-0.01), "covers VSB 0 to 0 V"),
    ]
    for request, named in cases:
        print(f"  {request} is refused")
        with pytest.raises(lookup.OutOfTable) as caught:
            data.at(**request)
        assert named in str(caught.value)
        assert isinstance(caught.value, ValueError)


def swapped(device, folder):
    """A copy of the committed table with its shortest and middle lengths exchanged."""
    original = table(device)
    with np.load(original.path, allow_pickle=False) as data:
        contents = {name: data[name] for name in data.files}
    for name in tables.ARRAYS:
        contents[name] = contents[name][[1, 0, 2]]
    path = folder / original.path.name
    np.savez(path, **contents)
    return lookup.load(path)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("order", ("as built", "swapped"))
def test_narrower_length_sets_the_range(tmp_path, device, order):
    data = table(device) if order == "as built" else swapped(device, tmp_path)
    short = data.range(0.5, VDS)
    middle = data.range(2.0, VDS)
    between = data.range(1.0, VDS)
    print(f"{device} {order}: L 0.5 reaches {short}, L 2 reaches {middle}, L 1 reaches {between}")
    assert between == (max(short[0], middle[0]), min(short[1], middle[1]))
    narrow = 0 if short[1] < middle[1] else 1
    wide = (short, middle)[1 - narrow]
    with pytest.raises(lookup.OutOfTable):
        data.at(0.5 * (between[1] + wide[1]), 1.0, VDS)
    data.at(0.5 * (between[1] + wide[1]), (0.5, 2.0)[1 - narrow], VDS)


# What a point holds

@pytest.mark.parametrize("device", DEVICES)
def test_triode_points_carry_no_noise(device):
    data = table(device)
    low, _ = data.range(8.0, VDS)
    point = data.at(low, 8.0, VDS)
    print(f"{device}: gm/ID {low:.3f} at L 8 um has VDSAT {point.vdsat:.3f} V at VDS {VDS} V")
    assert point.vdsat > VDS - 0.1
    assert not point.saturated
    assert math.isnan(point.white_per_ua) and math.isnan(point.flicker_per_ua)


@pytest.mark.parametrize("device", DEVICES)
def test_gamma_agrees_with_white_noise(device):
    point = table(device).at(GM_ID, LENGTH, VDS)
    kt = lookup.BOLTZMANN * (27 + lookup.KELVIN)
    print(f"{device}: gamma {point.gamma:.3f}, flicker slope {point.flicker_slope:.3f}, fT {point.ft:.3e} Hz")
    assert point.white_per_ua == pytest.approx(4 * kt * point.gamma * GM_ID * 1e-6, rel=1e-9)
    assert 0.1 < point.gamma < 3
    assert 0.5 < point.flicker_slope < 1.5
    assert point.noise_per_ua(1e12) == pytest.approx(point.white_per_ua, rel=1e-6)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("weak", [False, True])
def test_current_lookup_agrees_with_halving(device, weak):
    # The inverse lookup takes Newton steps inside a bracket. Each point is held against
    # 60 halvings of the same cubic, which an early version missed by 2 mV where a step
    # landed on the root and the bracket was halved once more.
    table = lookup.find(device, "tt", 27.0, TABLES)
    worst = 0.0
    for where in [(index, 0, 0) for index in range(len(table.lengths))]:
        curve = table.curve(where, weak)
        if curve.vgs is None:
            continue
        for target in np.linspace(curve.log_current[0], curve.log_current[-1], 23)[1:-1]:
            found = curve.at_current(target)["vgs"]
            index = int(np.searchsorted(curve.log_current, target, side="right")) - 1
            low, high = curve.vgs[index], curve.vgs[index + 1]
            for _ in range(60):
                middle = 0.5 * (low + high)
                if curve._log_current(index, middle) < target:
                    low = middle
                else:
                    high = middle
            worst = max(worst, abs(found - 0.5 * (low + high)))
    print(f"{device}: largest difference {worst:.3g} V")
    assert worst < 1e-9


# Noise between a node outside saturation and one inside

FULL_TABLE = ROOT / "build" / "tables" / "nfet_tt_27.npz"


def test_noise_between_a_triode_node_and_a_saturated_one():
    # At gm/ID 2.5 and L 2 um the VDS node at 0.6 V lies within 0.1 V of VDSAT and holds no noise,
    # while the node at 0.9 V holds it. A request between them that is saturated takes the 0.9 V
    # node's noise, and one within the margin has none.
    data = lookup.load(FULL_TABLE)
    current = data.at(2.5, 2.0, 0.9).id_per_um
    lower = data.at_current(current, 2.0, 0.6)
    upper = data.at_current(current, 2.0, 0.9)
    print(f"at 0.6 V: VDSAT {lower.vdsat:.3f} V, saturated {lower.saturated}; at 0.9 V: {upper.white_per_ua:.4g} A2/Hz/uA")
    assert not lower.saturated and upper.saturated
    for vds in (0.7, 0.85):
        between = data.at_current(current, 2.0, vds)
        print(f"at {vds} V: VDSAT {between.vdsat:.3f} V, white {between.white_per_ua:.4g}")
        assert between.saturated
        assert between.white_per_ua == pytest.approx(upper.white_per_ua, rel=1e-9)
        assert between.flicker_per_ua == pytest.approx(upper.flicker_per_ua, rel=1e-9)


@pytest.mark.parametrize("room, saturated", [(0.095, False), (0.105, True)])
def test_noise_stops_at_the_margin_above_vdsat(room, saturated):
    data = lookup.load(FULL_TABLE)
    current = data.at(2.5, 2.0, 0.9).id_per_um

    # find the VDS that leaves this much room above VDSAT, which barely moves with VDS
    vds = 0.6
    for _ in range(20):
        vds = data.at_current(current, 2.0, vds).vdsat + room
    point = data.at_current(current, 2.0, vds)
    print(f"VDS {vds:.4f} V, VDSAT {point.vdsat:.4f} V, room {vds - point.vdsat:.4f} V, saturated {point.saturated}")
    assert point.saturated is saturated
    assert math.isfinite(point.white_per_ua) is saturated


def test_noise_between_two_saturated_nodes_is_their_blend():
    data = lookup.load(FULL_TABLE)
    current = data.at(8.0, 2.0, 1.2).id_per_um
    low, high, middle = (data.at_current(current, 2.0, vds) for vds in (0.9, 1.2, 1.05))
    expected = math.exp(0.5 * (math.log(low.white_per_ua) + math.log(high.white_per_ua)))
    print(f"white at 0.9, 1.05 and 1.2 V: {low.white_per_ua:.4g}, {middle.white_per_ua:.4g}, {high.white_per_ua:.4g}")
    assert middle.white_per_ua == pytest.approx(expected, rel=1e-6)


# Noise between the analysed gate voltages of the full sweep

def test_fill_noise_between_analysed_points():
    arrays = {name: np.full((1, 1, 1, 9), np.nan) for name in ("noise_low", "noise_high", "flicker_low", "flicker_high")}
    for name in arrays:
        arrays[name][..., 0], arrays[name][..., 4], arrays[name][..., 8] = 1e-20, 16e-20, np.nan
    tables.fill_noise(arrays, 4)
    row = arrays["noise_low"][0, 0, 0]
    print(row)
    # geometric steps of two between 1 and 16, and none beside a point without noise
    assert row[1:4] == pytest.approx([2e-20, 4e-20, 8e-20], rel=1e-12)
    assert np.all(np.isnan(row[5:8]))


@pytest.mark.parametrize("device", DEVICES)
def test_full_table_noise_between_analysed_points(tmp_path, device):
    data = lookup.load(ROOT / "build" / "tables" / f"{device}_tt_27.npz")
    assert data.meta["sweep"]["noise_step"] == 4
    point = data.at(GM_ID, LENGTH, VDS)
    steps = point.vgs / data.meta["sweep"]["vgs_step"]
    print(f"{device}: VGS {point.vgs:.4f} V, {steps:.2f} sweep steps, {steps / 4:.2f} noise steps")
    model = tables.DEVICES[device]
    sign = 1 if device == "nfet" else -1
    deck = f"""* noise of one device between the analysed points of the full sweep
.lib "LIBRARY" tt
.temp 27
vg g 0 dc {sign * point.vgs:.6f} ac 1
vd d 0 dc {sign * VDS}
vs d dx 0
x1 dx g 0 0 {model} w={data.meta['sweep']['width']} l={LENGTH}
h1 s 0 vs 1
.control
op
noise v(s) vg lin 2 100 1meg
setplot previous
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
print low
print high
.endc
.end
"""
    values = run_ngspice(tmp_path, deck)
    microamps = point.id_per_um * data.meta["sweep"]["width"] * 1e6
    for name, frequency in (("low", 100.0), ("high", 1e6)):
        predicted = microamps * point.noise_per_ua(frequency)
        print(f"{device}: {frequency:g} Hz {predicted:.4e} against {values[name]:.4e} A^2/Hz")
        assert close(values[name], predicted, 0.05)
