"""Reports of a sized block"""

import json
import math
import pathlib

from . import pending, search

# Devices of the printed tables, the core first
ORDER = ("m0", "m1", "m4", "m5", "m2", "m3", "m6", "m7", "m8", "m9", "m11", "m12", "m15", "m16", "m17", "m18",
         "m19")


def device_rows(operating):
    """One row per device: its drawing and its operating point at tt and 27 C."""
    rows = []
    for name in ORDER:
        part = operating.parts[name]
        point = operating.points[name]
        current = operating.currents[name]
        rows.append({
            "device": name.upper(),
            "kind": part.kind,
            "gm_id": point.gm_id,
            "l_um": part.length,
            "w_finger_um": part.width,
            "fingers": part.fingers,
            "instances": part.count,
            "id_ua": current * 1e6,
            "gm_us": point.gm_id * current * 1e6,
            "vgs_v": point.vgs,
            "vds_v": point.vds,
            "vdsat_v": point.vdsat,
        })
    return rows


def table(rows, columns):
    """A plain text table, the first column to the left and the rest to the right."""
    cells = [[title for title, _ in columns]]
    for row in rows:
        cells.append([form(row) if callable(form) else form.format(row) for _, form in columns])
    widths = [max(len(line[index]) for line in cells) for index in range(len(columns))]
    return ["  ".join([line[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(line[1:], widths[1:])])
            for line in cells]


def design_lines(operating):
    rows = device_rows(operating)
    sizes = table(rows, [
        ("device", lambda row: row["device"]),
        ("kind", lambda row: row["kind"]),
        ("gm/ID (1/V)", lambda row: f"{row['gm_id']:.2f}"),
        ("L (um)", lambda row: f"{row['l_um']:g}"),
        ("W/finger (um)", lambda row: f"{row['w_finger_um']:g}"),
        ("fingers", lambda row: str(row["fingers"])),
        ("instances", lambda row: str(row["instances"])),
    ])
    points = table(rows, [
        ("device", lambda row: row["device"]),
        ("ID (uA)", lambda row: f"{row['id_ua']:.3f}"),
        ("gm (uS)", lambda row: f"{row['gm_us']:.2f}"),
        ("VGS (V)", lambda row: f"{row['vgs_v']:.3f}"),
        ("VDS (V)", lambda row: f"{row['vds_v']:.3f}"),
        ("VDSAT (V)", lambda row: f"{row['vdsat_v']:.3f}"),
    ])
    return sizes, points


def judge(prediction, limits):
    """Every predicted figure against each bound of its row of the specification.

    Each is a shortfall whose kind names the row. sigma(fp)/fp is judged in percent.
    """
    figures = [("fp", "fp on the schematic", prediction["fp_khz"], "kHz", 1),
               ("fp", "fp with the extraction allowance", prediction["fp_extracted_khz"], "kHz", 1),
               ("gain_flatness", "gain error over the band", prediction["gain_error_db"]["band"], "dB", 1)]
    figures += [("supply_current", f"supply current at {name}", value, "uA", 1)
                for name, value in prediction["supply_ua"].items()]
    figures.append(("output_noise", "output noise", prediction["noise_na"], "nA rms", 1))
    figures += [("fp_mismatch", f"sigma(fp)/fp at {name}", 100 * value, "%", 100)
                for name, value in prediction["sigma_fp"].items()]
    figures.append(("thd", "THD estimate at fp", prediction["thd_pct"], "%", 1))
    judged = []
    for row, what, value, unit, scale in figures:
        for sense, check in (("min", search.at_least), ("max", search.at_most)):
            limit = limits.get(f"{row}.{sense}")
            if limit is not None:
                judged.append(check(what, value, scale * limit, unit, row))
    return judged


def verdict(prediction, block, rows, name):
    """The judged figures, and each missed row with its figures and the pending row that carries it."""
    judged = judge(prediction, block.limits)
    missed = {}
    for item in judged:
        if not item.met:
            missed.setdefault(item.kind, []).append(item)
    found = []
    for row, items in missed.items():
        key = f"{name}:spec:{row}"
        found.append({"row": row, "key": key, "figures": items, "pending": pending.carrier(rows, key)})
    return {"judged": judged, "missed": found, "pending_file": block.pending_path}


def prediction_lines(prediction, block, missed=()):
    """The predictions in the order of the specification's rows, with MISSED on the line of a missed row."""
    limits = block.limits
    lines = []

    def add(text, row=None):
        lines.append(text + ("  MISSED" if row in missed else ""))

    gm = prediction["gm_us"]
    add("gm (uS): " + ", ".join(f"{name.upper()} {value:.2f}" for name, value in gm.items()))
    add(f"C_total: {prediction['c_total_pf']:.3f} pF, pole {prediction['pole_khz']:.2f} kHz, "
        f"a {prediction['a']:.4f}, b {prediction['b']:.4f}")
    add(f"fp: {prediction['fp_khz']:.2f} kHz on the schematic, {prediction['fp_extracted_khz']:.2f} kHz "
        f"with the extraction allowance (row {limits['fp.min']:g} to {limits['fp.max']:g} kHz)", "fp")
    gain = prediction["gain_error_db"]
    add(f"gain error with the allowance: {gain['100 Hz']:.3f} dB at 100 Hz, {gain['5 MHz']:.3f} dB at "
        f"5 MHz, {gain['band']:.3f} dB over the band (row at most {limits['gain_flatness.max']:g} dB)",
        "gain_flatness")
    add(f"wideband poles at tt_27c: d0 {prediction['d0_pole_mhz']:.1f} MHz, "
        f"d3 {prediction['d3_pole_mhz']:.1f} MHz, IN {prediction['in_pole_mhz']:.1f} MHz")
    room = prediction["headroom_v"]
    add("least VDS - VDSAT over " + ", ".join(block["headroom.corners"])
        + f" at {block['supply.vdd']:g} and {block['supply.lowest_vdd']:g} V (at least "
        + f"{block['headroom.margin_v']:g} V for the core): "
        + ", ".join(f"{name.upper()} {item['margin']:.3f} V ({item['corner']})" for name, item in room.items()))
    supply = prediction["supply_ua"]
    hot = ", ".join(f"{name} {value:.2f}" for name, value in supply.items() if name != "tt_27c")
    add(f"supply current (uA): tt_27c {supply['tt_27c']:.2f}, with the resistor coefficient {hot} "
        f"(row at most {limits['supply_current.max']:g})", "supply_current")
    margin = prediction.get("low_r_margin")
    if margin:
        add(f"the low-R hot crossing draws {margin['ratio']:.3f} times the nominal current at {margin['corner']}")
    r1 = prediction.get("bias", {}).get("r1")
    if r1:
        parts = ", ".join(f"{100 * share:.1f}% {material.removeprefix('sky130_fd_pr__')}"
                          for material, share in r1["shares"].items())
        add(f"R1 of {parts}: {r1['coefficient_ppm']:.0f} ppm/K at 27 C, {r1['area_um2']:.0f} um2 of segment bodies "
            f"at a 0.5 um pitch")
    add(f"PTAT current {prediction['ptat_ua']:.3f} uA, tail {2 * prediction['tail_ua']:.2f} uA")
    terms = sorted(prediction["noise_terms_na"].items(), key=lambda item: -item[1])
    add(f"output noise, 100 Hz to 5 MHz: {prediction['noise_na']:.3f} nA rms "
        f"(row at most {limits['output_noise.max']:g}); largest "
        + ", ".join(f"{name.upper()} {value:.2f}" for name, value in terms[:4]), "output_noise")
    add("sigma(fp)/fp with the allowance: "
        + ", ".join(f"{name} {100 * value:.2f}%" for name, value in prediction["sigma_fp"].items())
        + f" (row at most {100 * limits['fp_mismatch.max']:g}%)", "fp_mismatch")
    add("sigma of the 100 Hz gain error: "
        + ", ".join(f"{name} {value:.3f} dB" for name, value in prediction["sigma_gain_db"].items()))
    add(f"THD estimate at fp: {prediction['thd_pct']:.1f}% (row at most {limits['thd.max']:g}%)", "thd")
    return lines


def shown(path, root):
    try:
        return str(pathlib.Path(path).resolve().relative_to(pathlib.Path(root).resolve()))
    except ValueError:
        return str(path)


def summary_lines(found, root="."):
    """Each missed row with its figures, and the pending row that carries it or that none does."""
    missed = found["missed"]
    where = shown(found["pending_file"], root)
    if not missed:
        return ["every prediction meets its row of the specification"]
    lines = [f"{len(missed)} row{'s' if len(missed) > 1 else ''} of the specification missed by the predictions:"]
    for item in missed:
        carried = (f"carried by {item['pending'].key} in {where}" if item["pending"]
                   else f"not in {where}")
        lines.append(f"  MISSED {item['row']}: " + "; ".join(str(figure) for figure in item["figures"])
                     + f" ({carried})")
    return lines


def corner_lines(prediction, key="corners"):
    """One row per corner of the predicted figures."""
    rows = [{"corner": name, **figures} for name, figures in prediction[key].items()]
    return table(rows, [
        ("corner", lambda row: row["corner"]),
        ("fp (kHz)", lambda row: f"{row['fp_khz']:.1f}"),
        ("error 100 Hz (dB)", lambda row: f"{row['error_100hz_db']:.3f}"),
        ("error 5 MHz (dB)", lambda row: f"{row['error_5mhz_db']:.3f}"),
        ("I_PTAT (uA)", lambda row: f"{row['ptat_ua']:.4f}"),
        ("I_B (uA)", lambda row: f"{row['tail_ua']:.2f}"),
        ("supply (uA)", lambda row: f"{row['supply_ua']:.2f}"),
        ("noise (nA rms)", lambda row: f"{row['noise_na']:.3f}"),
        ("least VDS - VDSAT (V)", lambda row: f"{row['room_v']:.3f} {row['room_device']}"),
    ])


def print_all(prediction, block, say=print, found=None):
    sizes, points = design_lines(prediction["operating"])
    say("devices:")
    for line in sizes:
        say("  " + line)
    say("operating point at tt_27c:")
    for line in points:
        say("  " + line)
    say("predictions at tt_27c:")
    missed = {item["row"] for item in found["missed"]} if found else ()
    for line in prediction_lines(prediction, block, missed):
        say("  " + line)
    say("predictions on the schematic at every locked corner, with the resistor coefficient:")
    for line in corner_lines(prediction):
        say("  " + line)
    if "crossings" in prediction:
        say("predictions at the crossings, with their passives, the resistor coefficient and the extraction "
            "allowance:")
        for line in corner_lines(prediction, "crossings"):
            say("  " + line)


def verdict_json(found):
    """The judged figures and missed rows as the JSON report holds them."""
    return {
        "spec_rows": [{"row": item.kind, "figure": item.constraint, "value": item.value, "sense": item.sense,
                       "bound": item.bound, "unit": item.unit, "met": item.met} for item in found["judged"]],
        "missed_rows": [{"row": item["row"], "key": item["key"],
                         "pending": item["pending"].key if item["pending"] else None,
                         "reason": item["pending"].reason if item["pending"] else None}
                        for item in found["missed"]],
    }


def as_json(prediction, sizes, extra):
    """Everything that a report holds, without the operating-point objects."""
    data = {key: value for key, value in prediction.items() if key != "operating"}
    data["devices"] = device_rows(prediction["operating"])
    data["voltages_v"] = prediction["operating"].voltages
    data["sizes"] = sizes
    data.update(extra)
    return json.dumps(clean(data), indent=1, sort_keys=False) + "\n"


def clean(value):
    """JSON has no NaN, so a figure that could not be found is written as null."""
    if isinstance(value, dict):
        return {str(key): clean(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [clean(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value
