"""Parameters of the Verilog-A model"""

import math
import pathlib
import re

import numpy as np

from . import apf, noise

MODULE = "apf_va"
SOURCE = "models/apf.va"
# Parameters of models/apf.va in the order of its declarations, with their units
PARAMETERS = (
    ("g_in", "S"), ("c_in", "F"), ("v_in", "V"), ("g_pair0", "S"), ("g_pair1", "S"), ("a_wide", ""),
    ("f_d0", "Hz"), ("f_d3", "Hz"), ("t_m3", "s"), ("t_m7", "s"), ("g_d1", "S"), ("c_d1", "F"), ("gm_out", "S"),
    ("c_out", "F"), ("r_vb", "Ohm"),
    ("c_vb", "F"), ("c_couple", "F"), ("gm_tail", "S"), ("c_tail", "F"), ("gm_copy", "S"), ("c_copy", "F"),
    ("g_out", "S"), ("v_out", "V"), ("i_supply", "A"), ("noise_white", "A2/Hz"), ("noise_flicker", "A2"),
    ("noise_lowpass", "A2/Hz"),
)
NOISE = ("noise_white", "noise_flicker", "noise_lowpass")


class ModelError(ValueError):
    """A corner whose response the model cannot carry."""


def parameters(evaluator, sizes, corner):
    """The model's parameters at one corner, from the tool's solution of the extracted block."""
    block = evaluator.block
    operating = evaluator.operating(sizes, corner, layout=True)
    apf.vb_filter(block, evaluator.library, sizes, operating)
    reply = apf.response(block, operating, extracted=True)
    vb = reply.vb
    if vb is None:
        raise ModelError(f"{corner}: the design has no VB low-pass, which the model carries")

    # input node and the split of the pair
    gds = {name: operating.small(name)[1] for name in apf.CORE}
    total = vb["total"]
    found = {
        "g_in": total,
        "c_in": total / (2 * math.pi * reply.in_pole_hz),
        "v_in": operating.voltages["in"],
        "g_pair0": reply.split[0] * total,
        "g_pair1": reply.split[1] * total,
        "a_wide": reply.a,
        "f_d0": reply.d0_pole_hz,
        "f_d3": reply.d3_pole_hz,
        "t_m3": reply.lags[0],
        "t_m7": reply.lags[1],
        "g_d1": 2 * math.pi * reply.pole_hz * reply.c_total,
        "c_d1": reply.c_total,
    }
    found["gm_out"] = 2 * reply.b * found["g_d1"]
    found["c_out"] = found["gm_out"] * reply.lags[2]

    # VB, coupled from IN through M4's gate-drain capacitance
    found.update({
        "r_vb": vb["source_ohm"],
        "c_vb": vb["c_vb"],
        "c_couple": vb["coupling"],
        "gm_tail": vb["count4"] * vb["gm4"],
        "c_tail": vb["count4"] * vb["lag4"],
        "gm_copy": vb["gm5"],
        "c_copy": vb["lag5"],
    })

    # output conductance, supply and noise
    count9 = operating.parts["m9"].count
    found["g_out"] = gds["m5"] + gds["m7"] + count9 * gds["m9"]
    found["v_out"] = block["filter.output_v"]
    found["i_supply"] = operating.supply
    levels = fit_noise(evaluator.frequencies, noise_density(evaluator, operating), pole(found))
    found.update(zip(NOISE, levels))
    for name, value in found.items():
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"{corner}: the parameter {name} is {value:g}")
    return found


def noise_density(evaluator, operating):
    """The tool's output noise density (A^2/Hz) over its band, summed over the devices."""
    reply = apf.response(evaluator.block, operating)
    densities = apf.noise_densities(evaluator.block, evaluator.library, operating, reply, evaluator.frequencies)
    return sum(densities.values())


def pole(found):
    """The pole of the capacitor node, which shapes the low-pass part of the noise."""
    return found["g_d1"] / (2 * math.pi * found["c_d1"])


def shapes(frequencies, pole_hz):
    """White, 1/f and low-pass shapes of the output noise, each of unit level."""
    frequencies = np.asarray(frequencies, dtype=float)
    return np.stack([np.ones_like(frequencies), 1 / frequencies, 1 / (1 + (frequencies / pole_hz) ** 2)], axis=1)


def fit_noise(frequencies, density, pole_hz):
    """Levels of the white, 1/f and low-pass shapes nearest the density, scaled to its integral over the band.

    Each point is weighed by its own size, so that the 1/f corner is kept. A shape whose level comes
    out negative is left out and the rest fitted again.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) < 3 or len(frequencies) != len(density) or not np.all(np.isfinite(density)) \
            or np.any(density <= 0):
        raise ModelError("the noise density to fit is empty or not positive")
    basis = shapes(frequencies, pole_hz)
    kept = [0, 1, 2]
    while kept:
        weighed = basis[:, kept] / density[:, None]
        found, *_ = np.linalg.lstsq(weighed, np.ones_like(frequencies), rcond=None)
        if np.all(found >= 0):
            break
        kept.pop(int(np.argmin(found)))
    if not kept:
        raise ModelError("no positive level of white, 1/f or low-pass noise fits the density")
    levels = np.zeros(3)
    levels[kept] = found
    scale = (noise.rms(frequencies, density) / fitted_rms(frequencies, levels, pole_hz)) ** 2
    return [float(level * scale) for level in levels]


def fitted_rms(frequencies, levels, pole_hz):
    """Integral of the fitted density over the band, as an rms current."""
    return noise.rms(np.asarray(frequencies, dtype=float), shapes(frequencies, pole_hz) @ np.asarray(levels))


def transfer(found, frequency):
    """iout/iin of the model's equations, as models/apf.va writes them."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    share = s * found["c_couple"] / (1 / found["r_vb"] + s * (found["c_vb"] + found["c_couple"]))
    admittance = (found["g_in"] + s * found["c_in"] + (found["gm_tail"] - s * found["c_tail"]) * share)
    wideband = ((1 - s * found["t_m3"]) * (1 - s * found["t_m7"])
                / ((1 + s / (2 * math.pi * found["f_d0"])) * (1 + s / (2 * math.pi * found["f_d3"]))))
    low = (found["gm_out"] - s * found["c_out"]) * found["g_pair1"] / (found["g_d1"] + s * found["c_d1"])
    out = found["a_wide"] * found["g_pair0"] * wideband - low - (found["gm_copy"] - s * found["c_copy"]) * share
    return out / admittance


def check(found, frequencies):
    """fp and the fitted rms noise over the band that the model's equations give."""
    try:
        fp = apf.quadrature(lambda frequency: transfer(found, frequency), pole(found))
    except apf.DesignError:
        raise ModelError("the model's phase never falls through 90 degrees") from None
    return {"fp_khz": fp / 1e3,
            "noise_na": fitted_rms(frequencies, [found[name] for name in NOISE], pole(found)) * 1e9}


def card(corner, found):
    """A .model card of one corner, one parameter a line."""
    lines = [f".model {MODULE}_{corner} {MODULE}"]
    for name, unit in PARAMETERS:
        lines.append(f"+ {name}={found[name]:.6e}")
    return "\n".join(lines)


def read_cards(path):
    """The parameters of every card in a cards file, by corner."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    cards, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".model" and len(words) == 3 and words[2] == MODULE \
                and words[1].startswith(f"{MODULE}_"):
            current = cards.setdefault(words[1][len(MODULE) + 1:], {})
            continue
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)", line.strip())
        if current is None or not match:
            raise ModelError(f"{path}, line {number}: '{line.strip()}' is not a card line")
        try:
            current[match[1]] = float(match[2])
        except ValueError:
            raise ModelError(f"{path}, line {number}: {match[1]} is '{match[2]}', not a number") from None
    names = [name for name, _ in PARAMETERS]
    for corner, found in cards.items():
        if sorted(found) != sorted(names):
            raise ModelError(f"{path}: the card of {corner} does not hold exactly the model's parameters")
    if not cards:
        raise ModelError(f"{path} holds no card")
    return cards
