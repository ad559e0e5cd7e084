#!/usr/bin/env python3
"""Datasheet plots of apf"""

import argparse
import csv
import json
import math
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "apf.limits.toml"
BODE_CORNERS = ("sf_m40c", "tt_27c", "fs_27c")
THD_CORNERS = ("tt_27c", "ff_m40c")
NOISE_CORNER = "tt_27c"
SUPPLY_CORNERS = ("tt_27c", "ss_125c")
BAND_HZ = (100.0, 5e6)
INPUT_PEAK_UA = 10.0
HEADER = ["row", "where", "value", "unit", "netlist"]

# Figures that the plots re-read from a bench's own file must agree with signoff's to this share
AGREE = 0.01

# The tail sweep scales both materials of R1 together, so every point keeps R1's coefficient near zero.
# The 5 nm grid of the scaled lengths alone moves it by a few ppm/K.
R1_COEFFICIENT_PPM = 10.0


class DatasheetError(RuntimeError):
    pass


def say(message):
    print(f"plots: {message}", flush=True)


def limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return {"thd": rows["thd"]["max"], "supply": rows["supply_current"]["max"],
            "gain": rows["gain_flatness"]["max"]}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def existing(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    return path


def values(run):
    """Figures of signoff's spec/values.csv of a run, by row and corner."""
    path = existing(pathlib.Path(run) / "spec" / "values.csv")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
    found = {}
    for index, cells in enumerate(lines[1:], 2):
        if len(cells) != len(HEADER):
            raise DatasheetError(f"{path}, line {index}: {len(cells)} fields, not {len(HEADER)}")
        row, where, value, _, netlist = cells
        if netlist != "layout":
            raise DatasheetError(f"{path}, line {index}: simulated on the {netlist}, not the extracted layout")
        found[row, where] = number(value, f"{path}, line {index}")
    return found


def figure(found, row, corner, run):
    if (row, corner) not in found:
        raise DatasheetError(f"{run}: signoff gives no {row} at {corner}")
    return found[row, corner]


def table(path, count):
    """The numbers of a file that ngspice wrote, `count` on each line, in rising first column."""
    path = existing(path)
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise DatasheetError(f"{path}, line {index}: {len(words)} numbers, not {count}")
        rows.append([number(word, f"{path}, line {index}") for word in words])
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds {len(rows)} lines, not a curve")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: the first column does not rise")
    return data


def worst(found, pick=max):
    """The key and value of the worst figure, by max or min."""
    if not found:
        raise DatasheetError("no figure to pick from")
    key = pick(found, key=found.get)
    return key, found[key]


def agree(what, ours, theirs):
    share = ours / theirs - 1
    say(f"{what}: {ours:.5g} here, {theirs:.5g} from signoff ({100 * share:+.2f}%)")
    if abs(share) > AGREE:
        raise DatasheetError(f"{what} differs from signoff by {100 * share:+.2f}%, more than {100 * AGREE:g}%")


def falling_crossing(frequency, phase, level=90.0):
    """First frequency where the phase falls through the level, interpolated as ngspice's meas does."""
    for index in range(len(phase) - 1):
        if phase[index] >= level > phase[index + 1]:
            share = (phase[index] - level) / (phase[index] - phase[index + 1])
            return frequency[index] + share * (frequency[index + 1] - frequency[index])
    raise DatasheetError(f"the phase never falls through {level:g} degrees")


def band_rms(frequency, density):
    """rms of a density integrated over its frequencies."""
    return math.sqrt(np.trapezoid(np.asarray(density) ** 2, frequency))


def bode(build, out, bounds):
    run = pathlib.Path(build) / "bode"
    found = values(run)
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    for corner in BODE_CORNERS:
        data = table(run / "spec" / "bode" / corner / "bode.txt", 4)
        frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
        agree(f"fp at {corner} (kHz)", falling_crossing(frequency, phase) / 1e3, figure(found, "fp", corner, run))
        gain_axis.semilogx(frequency, gain, label=corner)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.radians(phase))), label=corner)

    # draw the gain window of the band
    centre = 20 * math.log10(0.5)
    gain_axis.hlines([centre - bounds["gain"], centre + bounds["gain"]], *BAND_HZ, colors="gray",
                     linestyles="dashed", label=f"−6 dB ± {bounds['gain']:g} dB, 100 Hz to 5 MHz")
    gain_axis.set_ylim(centre - 2.5, centre + 1)
    gain_axis.set_ylabel("gain of iout/iin (dB)")
    gain_axis.legend(loc="lower left", fontsize="small")
    gain_axis.grid(True, which="both", alpha=0.3)
    phase_axis.axhline(90, color="gray", linestyle="dotted")
    phase_axis.set_ylabel("phase (degrees)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(True, which="both", alpha=0.3)
    return save(fig, out / "bode.png")


def noise(build, out):
    run = pathlib.Path(build) / "noise"
    data = table(run / "spec" / "noise_density" / NOISE_CORNER / "noise_density.txt", 2)
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] > BAND_HZ[0] or frequency[-1] < BAND_HZ[1]:
        raise DatasheetError(f"the noise density spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    rms_na = band_rms(frequency, density) * 1e9
    agree(f"output noise at {NOISE_CORNER} (nA rms)", rms_na, figure(values(run), "output_noise", NOISE_CORNER, run))

    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    axis.loglog(frequency, density * 1e12, label=f"{NOISE_CORNER}, {rms_na:.2f} nA rms from 100 Hz to 5 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output current noise (pA/√Hz)")
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}" if str(value)[0] in "25" else ""))
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    return save(fig, out / "noise.png")


def thd(build, out, bounds):
    run = pathlib.Path(build) / "thd"
    found = values(run)
    fig, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner in THD_CORNERS:
        data = table(run / "spec" / "thd_sweep" / corner / "thd_sweep.txt", 2)
        peaks, figures = data[:, 0], data[:, 1]
        if INPUT_PEAK_UA not in peaks:
            raise DatasheetError(f"the THD sweep at {corner} has no {INPUT_PEAK_UA:g} uA point")
        agree(f"THD at {corner}, {INPUT_PEAK_UA:g} uA (%)", figures[peaks == INPUT_PEAK_UA][0],
              figure(found, "thd", corner, run))
        axis.plot(peaks, figures, "o-", label=corner)
    axis.axhline(bounds["thd"], color="red", linestyle="dashed", label=f"limit, {bounds['thd']:g}%")
    axis.axvline(INPUT_PEAK_UA, color="gray", linestyle="dotted")
    axis.set_xlabel("peak input current at fp (µA)")
    axis.set_ylabel("THD of iout (%)")
    axis.set_ylim(bottom=0)
    axis.legend()
    axis.grid(True, alpha=0.3)
    return save(fig, out / "thd.png")


def prediction(path):
    try:
        data = json.loads(existing(path).read_text())
        supply = {name: float(value) for name, value in data["supply_ua"].items()}
        found = {"tail": float(data["tail_ua"]), "thd": float(data["thd_pct"]), "supply": supply["tt_27c"],
                 "coefficient": float(data["bias"]["r1"]["coefficient_ppm"])}
        hot = {name: value for name, value in supply.items() if name.endswith("_125c")}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{path}: no tail_ua, thd_pct, supply_ua at tt_27c or R1 coefficient ({error})") from None
    if not hot:
        raise DatasheetError(f"{path}: no supply_ua at a 125 C corner")
    found["hot_corner"], found["hot"] = worst(hot)
    if not all(math.isfinite(value) for value in found.values() if isinstance(value, float)):
        raise DatasheetError(f"{path}: a figure is not a finite number")
    if abs(found["coefficient"]) > R1_COEFFICIENT_PPM:
        raise DatasheetError(f"{path}: R1 has {found['coefficient']:.1f} ppm/K at 27 C, more than "
                             f"{R1_COEFFICIENT_PPM:g} ppm/K from zero, so its composition was not kept")
    return found


def scale_of(folder):
    """The factor on R1 of a tail sweep folder named r1_xFACTOR."""
    try:
        scale = float(folder.name.removeprefix("r1_x"))
    except ValueError:
        scale = math.nan
    if not (folder.name.startswith("r1_x") and math.isfinite(scale) and scale > 0):
        raise DatasheetError(f"{folder}: not a folder name of the form r1_xFACTOR")
    return scale


def tail(build, out, bounds):
    folder = existing(pathlib.Path(build) / "tail")
    points = []
    for variant in sorted(folder.glob("r1_*")):
        point = prediction(variant / "predict" / "apf_predicted.json")
        point["scale"] = scale_of(variant)
        if (variant / "sim").exists():
            found = values(variant / "sim")
            point["sim"] = {**{("thd", corner): figure(found, "thd", corner, variant) for corner in THD_CORNERS},
                            **{("supply", corner): figure(found, "supply_current", corner, variant)
                               for corner in SUPPLY_CORNERS}}
        points.append(point)
    simulated = [point for point in points if "sim" in point]
    if len(points) < 2 or not simulated:
        raise DatasheetError(f"{folder} holds {len(points)} predicted and {len(simulated)} simulated scales of R1")
    points.sort(key=lambda point: point["tail"])
    say(f"tail: {len(points)} predicted scales of R1, {len(simulated)} simulated, R1 coefficient "
        f"{min(point['coefficient'] for point in points):.1f} to {max(point['coefficient'] for point in points):.1f} "
        f"ppm/K")
    for point in simulated:
        say(f"R1 x{point['scale']:g}: I_B {point['tail']:.2f} uA; THD {point['thd']:.2f}% predicted at tt_27c, "
            f"{point['sim']['thd', 'tt_27c']:.2f}% simulated; supply {point['supply']:.1f} uA predicted at tt_27c, "
            f"{point['sim']['supply', 'tt_27c']:.1f} uA simulated")

    # find where the worst predicted 125 C supply meets its limit
    tails = np.array([point["tail"] for point in points])
    hot = np.array([point["hot"] for point in points])
    above = tails[hot > bounds["supply"]]
    fig, (thd_axis, supply_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.4))
    if above.size:
        edge = float(np.interp(bounds["supply"], hot, tails))
        estimate = float(np.interp(edge, tails, [point["thd"] for point in points]))
        say(f"the predicted supply at 125 C reaches {bounds['supply']:g} uA at I_B {edge:.2f} uA, "
            f"where the THD estimate is {estimate:.2f}%")
        for axis in (thd_axis, supply_axis):
            axis.axvspan(edge, tails[-1], color="red", alpha=0.08)
        supply_axis.text(edge, bounds["supply"] * 0.5, f" predicted supply\n above {bounds['supply']:g} µA\n at 125 °C",
                         color="red")

    # draw the prediction as lines, the simulations as points
    thd_axis.plot(tails, [point["thd"] for point in points], "-", color="C0", label="whichwidth, tt_27c")
    supply_axis.plot(tails, [point["supply"] for point in points], "-", color="C0", label="whichwidth, tt_27c")
    supply_axis.plot(tails, hot, "-", color="C3", label="whichwidth, worst 125 °C corner")
    x = [point["tail"] for point in simulated]
    for corner, marker in zip(THD_CORNERS, "os"):
        thd_axis.plot(x, [point["sim"]["thd", corner] for point in simulated], marker, color="C0" if
                      corner == "tt_27c" else "C1", label=f"ngspice, extracted, {corner}")
    for corner, marker in zip(SUPPLY_CORNERS, "o^"):
        supply_axis.plot(x, [point["sim"]["supply", corner] for point in simulated], marker, color="C0" if
                         corner == "tt_27c" else "C3", label=f"ngspice, extracted, {corner}")
    thd_axis.axhline(bounds["thd"], color="red", linestyle="dashed", label=f"limit, {bounds['thd']:g}%")
    supply_axis.axhline(bounds["supply"], color="red", linestyle="dashed", label=f"limit, {bounds['supply']:g} µA")
    thd_axis.set_ylabel("THD at fp, 10 µA peak (%)")
    thd_axis.set_ylim(bottom=0)
    supply_axis.set_ylabel("supply current (µA)")
    supply_axis.set_xlabel("I_B, current of each input transistor at tt_27c, predicted (µA)")
    for axis in (thd_axis, supply_axis):
        axis.legend(fontsize="small")
        axis.grid(True, alpha=0.3)
    return save(fig, out / "tail.png")


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    say(f"wrote {path}")
    return path


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots of apf from the runs under build/.")
    parser.add_argument("--build", default="build/datasheet", help="folder of the datasheet runs")
    parser.add_argument("--out", default="doc/datasheet", help="folder of the PNG files")
    args = parser.parse_args(argv)
    try:
        bounds = limits()
        out = existing(args.out)
        bode(args.build, out, bounds)
        noise(args.build, out)
        thd(args.build, out, bounds)
        tail(args.build, out, bounds)
    except DatasheetError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
