"""PTAT bias current"""

import dataclasses
import functools
import math
import re

from . import kit, tables, tempco
from .library import Device
from .lookup import OutOfTable
from .tables import KitError

NUMBER = tempco.NUMBER
WIDEST_CROWDING = 0.69
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
PARAMETERS = {}


class BiasError(ValueError):
    """A bias that the kit, the drawing or the supply row does not allow."""


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + KELVIN) / CHARGE


@functools.lru_cache(maxsize=None)
def resistor_model(corner, pdk_root=None):
    """Length and width offsets and head resistance of res_xhigh_po from the kit's model."""
    root = tables.kit_root(pdk_root)
    files = [path for path in tables.model_files(root.joinpath(*tables.LIBRARY), corner)
             if path.name == "models_resistors.spice"]
    if len(files) != 1:
        raise KitError(f"the kit's {corner} section reads {len(files)} models_resistors.spice files, not one")
    models = files[0].read_text(errors="replace")
    try:
        card = tempco.model_card(models)
    except tempco.TempcoError as error:
        raise KitError(str(error)) from None
    body = models[models.index(f"subckt  {tempco.DEVICE} ") if f"subckt  {tempco.DEVICE} " in models else 0:]
    width = re.search(r"weff\s*=\s*\{([^}]*)\}", body)
    head = re.search(rf"rhead0\s*=\s*\{{\s*({NUMBER})\s*/\s*\(\s*weff\b[^}}]*?\+\s*({NUMBER})\s*\)\s*\}}", body)
    if not width or not head:
        raise KitError(f"the {tempco.DEVICE} model has no weff or rhead0 in the expected form")
    return {**card, "weff": width[1], "head": float(head[1]), "head_add": float(head[2])}


def resistance(corner, temperature, width, length, count=1, pdk_root=None, passives=None):
    """Resistance (ohm) of `count` res_xhigh_po segments in series, heads included.

    The body follows the model card's coefficient at the temperature; the heads are taken at
    their nominal value, because they are about 0.3% of a 20 um segment.
    """
    if width < WIDEST_CROWDING:
        raise KitError(f"a res_xhigh_po of {width:g} um is narrower than {WIDEST_CROWDING} um, where the model "
                       "adds a current-crowding term that this tool does not read")
    model = resistor_model(corner, pdk_root)
    rs, polycd, head_scale = resistor_parameters(corner, pdk_root, passives)
    weff = tempco.evaluate(model["weff"], {"w": width, "sw_polycd": polycd})
    leff = length - model["offset"]
    if not (weff > 0 and leff > 0):
        raise KitError(f"a res_xhigh_po of {width:g} by {length:g} um has no body")
    body = rs * leff / weff * tempco.body_scale(temperature, rs, model)
    head = model["head"] / (weff + model["head_add"]) * head_scale
    return count * (body + 2 * head)


def corner_fixed(corner, pdk_root=None, passives=None):
    """The fixed parameters of a corner: its own corner factor and the passive corner's values."""
    return {"corner_factor": kit.corner_factor(corner, pdk_root), **(passives or {})}


def resistor_parameters(corner, pdk_root=None, passives=None):
    """The sheet resistance, poly CD offset and head factor of res_xhigh_po at a corner and passive corner.

    Each is read from the kit once, because every kit parameter reads the kit's library file again.
    The poly CD offset follows the process corner, so the corner's own factor is read with it.
    """
    key = (corner, pdk_root, tuple(sorted(passives.items())) if passives else None)
    if key not in PARAMETERS:
        fixed = corner_fixed(corner, pdk_root, passives)
        PARAMETERS[key] = tuple(kit.parameter(corner, name, pdk_root, fixed=fixed)
                                for name in (tempco.SHEET, "sw_polycd", "sw_poly_head_res"))
    return PARAMETERS[key]


# Materials of R1

XHIGH = tempco.DEVICE
DIFFUSION = "sky130_fd_pr__res_generic_nd__hv"
# Materials that the schematic and the layout draw, and the keys of their segments in the sizes
MATERIALS = {XHIGH: "r1", DIFFUSION: "r1n"}
CARD_KEYS = ("tc1", "tc2", "rsh", "dw", "tref")


@functools.lru_cache(maxsize=None)
def diffusion_card(corner, material, pdk_root=None):
    """The body card of a diffusion resistor: the expressions of tc1, tc2, rsh, dw and tref.

    The subckt's resistor names its model, whose card is looked up in every file of the corner.
    """
    body = kit._subckt(corner, material, pdk_root)
    found = re.search(r"^r\w*\s+\S+\s+\S+\s+(\w+)\s+w\s*=\s*\{?\s*w\s*\}?\s+l\s*=\s*\{?\s*l\s*\}?\s*$",
                      body, re.M | re.I)
    if not found:
        raise KitError(f"the subckt {material} holds no resistor of its w and l in the expected form")
    name = found[1]
    root = tables.kit_root(pdk_root)
    opening = re.compile(rf"^\.model\s+{re.escape(name)}\s+r\s+(.*)$", re.I)
    for path in tables.model_files(root.joinpath(*tables.LIBRARY), corner):
        for line in tempco.logical_lines(path.read_text(errors="replace")):
            match = opening.match(line)
            if not match:
                continue
            values = {key.lower(): value.strip("{}'\"") for key, value in kit.PARAM.findall(match[1])}
            missing = [key for key in CARD_KEYS if key not in values]
            if missing:
                raise KitError(f"the model {name} of {material} has no {', '.join(missing)}")
            return {key: values[key] for key in CARD_KEYS}
    raise KitError(f"the kit's {corner} section has no model card {name} for {material}")


def diffusion_parameters(corner, material, pdk_root=None, passives=None):
    """tc1, tc2, rsh (ohm/sq), dw (um) and tref (C) of a diffusion resistor at a corner and passive corner."""
    key = (corner, material, pdk_root, tuple(sorted(passives.items())) if passives else None)
    if key not in PARAMETERS:
        card = diffusion_card(corner, material, pdk_root)
        fixed = corner_fixed(corner, pdk_root, passives)
        values = {}
        for name, expression in card.items():
            words = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression))
            try:
                values[name] = tempco.evaluate(kit.unscaled(expression),
                                               {word: kit.parameter(corner, word, pdk_root, fixed=fixed)
                                                for word in words})
            except tempco.TempcoError as error:
                raise KitError(f"the {name} of {material}, {expression}, cannot be read ({error})") from None
        values["dw"] *= 1e6
        PARAMETERS[key] = values
    return PARAMETERS[key]


def diffusion_resistance(corner, temperature, width, length, count=1, pdk_root=None, passives=None,
                         material=DIFFUSION):
    """Resistance (ohm) of `count` diffusion segments in series, at the card's own reference temperature."""
    card = diffusion_parameters(corner, material, pdk_root, passives)
    weff = width - 2 * card["dw"]
    if not (weff > 0 and length > 0):
        raise KitError(f"a {material} of {width:g} by {length:g} um has no body")
    step = temperature - card["tref"]
    scale = 1 + card["tc1"] * step + card["tc2"] * step * step
    return count * card["rsh"] * length / weff * scale


def material_resistance(material, corner, temperature, width, length, count=1, pdk_root=None, passives=None):
    if material == XHIGH:
        return resistance(corner, temperature, width, length, count, pdk_root, passives)
    return diffusion_resistance(corner, temperature, width, length, count, pdk_root, passives, material)


def short_name(material):
    return material.removeprefix("sky130_fd_pr__")


def check_material(material, pdk_root=None):
    """Refuse a material that the kit lacks or that the layout does not draw."""
    try:
        kit._subckt("tt", material, pdk_root)
    except KitError:
        raise BiasError(f"the kit has no resistor {material}") from None
    if material not in MATERIALS:
        raise BiasError(f"R1 cannot be made of {material}: the layout draws only {', '.join(MATERIALS)}")


def r1_resistance(sizes, corner, temperature, pdk_root=None, passives=None):
    """R1 (ohm): its res_xhigh_po segments in series with its n-diffusion ones, either count may be zero."""
    total = 0.0
    for material, prefix in MATERIALS.items():
        count = int(sizes.get(f"{prefix}_count", 0))
        if count:
            total += material_resistance(material, corner, temperature, sizes[f"{prefix}_w"], sizes[f"{prefix}_l"],
                                         count, pdk_root, passives)
    if total <= 0:
        raise KitError("R1 has no segment of either material")
    return total


def coefficient(material, width, pdk_root=None):
    """First-order temperature coefficient (1/K) of a material at tt and 27 C, from two degrees either side."""
    low, middle, high = (material_resistance(material, "tt", temperature, width, 20.0, 1, pdk_root)
                         for temperature in (25.0, 27.0, 29.0))
    return (high - low) / (4.0 * middle)


@dataclasses.dataclass
class Composition:
    """R1's materials, their widths and the share of R1 that each takes at tt and 27 C."""

    materials: tuple
    widths: tuple
    shares: tuple
    coefficients: tuple

    def coefficient(self):
        return sum(share * value for share, value in zip(self.shares, self.coefficients))


def composition(materials, widths, target_ppm=None, pdk_root=None):
    """The shares of R1's materials for a target first-order coefficient (ppm/K) at 27 C.

    One material takes all of R1 and needs no target. Two share R1 in the one ratio that gives
    the target, which must lie between their own coefficients.
    """
    if not materials or len(materials) != len(widths) or len(materials) > 2 or len(set(materials)) != len(materials):
        raise BiasError("R1 must be one or two different materials, each with one width")
    for material in materials:
        check_material(material, pdk_root)
    values = tuple(coefficient(material, width, pdk_root) for material, width in zip(materials, widths))
    if len(materials) == 1:
        if target_ppm is not None:
            raise BiasError(f"R1 of {materials[0]} alone has the coefficient {1e6 * values[0]:.0f} ppm/K and no "
                            f"other, so it takes no target")
        return Composition(tuple(materials), tuple(widths), (1.0,), values)
    if target_ppm is None:
        raise BiasError("R1 of two materials needs a target coefficient to share them")
    target = target_ppm * 1e-6
    low, high = sorted(values)
    if not low <= target <= high:
        raise BiasError(f"no ratio of {materials[0]} ({1e6 * values[0]:.0f} ppm/K) and {materials[1]} "
                        f"({1e6 * values[1]:.0f} ppm/K) reaches {target_ppm:g} ppm/K")
    first = (target - values[1]) / (values[0] - values[1])
    return Composition(tuple(materials), tuple(widths), (first, 1 - first), values)


@dataclasses.dataclass
class Ptat:
    current: float
    r1: float
    vgs13: float
    vgs14: float
    vsg16: float
    slope: float


def devices(sizes):
    def device(name, kind, count=1):
        return Device(kind, sizes[f"{name}_w"], sizes[f"{name}_l"], int(sizes[f"{name}_nf"]), count)

    return {
        "m13": device("m13", "nfet"),
        "m14": device("m14", "nfet", int(sizes["m14_count"])),
        "m16": device("m16", "pfet"),
    }


def need(library, sizes, corner, temperature):
    for device in devices(sizes).values():
        library.need(device.kind, corner, temperature, device.width, device.length)


def ptat(library, sizes, corner, temperature, vdd, ratio=1.0, offsets=None, pdk_root=None, passives=None):
    """The PTAT current (A) in M16 at a corner, from the tables of M13, M14 and M16.

    M13 carries `ratio` times the current of M16, and `offsets` (V) add to the gate voltages of
    m13 and m14 for the mismatch terms.
    """
    parts = devices(sizes)
    offsets = offsets or {}
    r1 = r1_resistance(sizes, corner, temperature, pdk_root, passives)
    count = parts["m14"].count

    def diode(device, current, guess):
        vgs = guess
        for _ in range(3):
            vgs = library.point(device, corner, temperature, current, vgs).vgs
        return vgs

    def balance(current):
        vgs13 = diode(parts["m13"], ratio * current, 0.7) + offsets.get("m13", 0.0)
        vsg16 = diode(parts["m16"], current, 1.3)
        source = current * r1
        vds14 = max(vdd - vsg16 - source, 0.2)
        vgs14 = library.point(parts["m14"], corner, temperature, current / count, vds14, source).vgs
        vgs14 += offsets.get("m14", 0.0)
        return vgs13 - vgs14 - source, vgs13, vgs14, vsg16

    # bracket the crossing on a log grid of currents
    grid = [1e-8 * (5e3 ** (index / 40)) for index in range(41)]
    previous = None
    for current in grid:
        try:
            value = balance(current)[0]
        except OutOfTable:
            continue
        if previous is not None and previous[1] > 0 >= value:
            break
        previous = (current, value)
    else:
        raise KitError(f"the PTAT core has no operating point between 10 nA and 50 uA at {corner} "
                       f"{temperature:g} C in the tables")

    # close in on it in ln I
    current = math.exp(falling_root(lambda log_current: balance(math.exp(log_current))[0],
                                    math.log(previous[0]), math.log(current), previous[1], value))
    _, vgs13, vgs14, vsg16 = balance(current)

    # the slope factor m of the core, from I*R1 = m*V_T*ln(n)
    slope = current * r1 / (thermal_voltage(temperature) * math.log(count))
    return Ptat(current, r1, vgs13, vgs14, vsg16, slope)


def falling_root(function, low, high, value_low, value_high, tolerance=2e-13):
    """Where a function that is positive at `low` and not at `high` falls through zero.

    Illinois steps narrow the bracket to `tolerance`. Where two steps running move the same end,
    the value kept at the other end is halved, so that end moves too. A step that rounding puts
    outside the bracket is replaced by a halving.
    """
    side = 0
    for _ in range(200):
        if high - low < tolerance:
            break
        middle = (low * value_high - high * value_low) / (value_high - value_low)
        if not low < middle < high:
            middle = 0.5 * (low + high)
        value = function(middle)
        if value > 0:
            low, value_low = middle, value
            if side > 0:
                value_high /= 2
            side = 1
        else:
            high, value_high = middle, value
            if side < 0:
                value_low /= 2
            side = -1
    return 0.5 * (low + high)


# Sizing of R1, n and R2

def centroid_holds(m13_fingers, m14_fingers):
    """Whether a common-centroid row with dummies holds both devices' fingers.

    Fingers pair up about the centre, so at most one of the two counts may be odd, and that
    one takes the centre unit.
    """
    return (m13_fingers % 2) + (m14_fingers % 2) <= 1


def slope_factor(library, device, corner, temperature, current, vds, vsb):
    """m = ID / (V_T * (gm + gmbs)) of one M14 unit at its bias, which is 1 in deep weak inversion."""
    point = library.point(device, corner, temperature, current, vds, vsb)
    return 1 / (thermal_voltage(temperature) * point.gm_id * (1 + point.gmbs_gm))


def segment_length(width, resistance_ohm, corner="tt", temperature=27.0, pdk_root=None, material=XHIGH):
    """Length (um) of one segment of a material for a resistance, heads included."""
    # the model is linear in length, so two points of it give the length
    short = material_resistance(material, corner, temperature, width, 10.0, 1, pdk_root)
    long = material_resistance(material, corner, temperature, width, 20.0, 1, pdk_root)
    return 10.0 + (resistance_ohm - short) * 10.0 / (long - short)


def segments(name, resistance_ohm, width, shortest, longest, most, pdk_root=None, material=XHIGH):
    """The fewest straight segments of at most `longest` um that make a resistance, and their length."""
    if not (math.isfinite(resistance_ohm) and resistance_ohm > 0):
        raise BiasError(f"{name} must be a positive resistance, not {resistance_ohm:g} ohm")
    for count in range(1, most + 1):
        length = round(segment_length(width, resistance_ohm / count, pdk_root=pdk_root, material=material), 2)
        if length <= longest:
            break
    else:
        raise BiasError(f"{name} of {resistance_ohm / 1e3:.1f} kohm needs more than {most} segments of "
                        f"{longest:g} um")
    if length < shortest:
        raise BiasError(f"{name} of {resistance_ohm / 1e3:.1f} kohm is one segment of {length:g} um, shorter "
                        f"than the shortest of {shortest:g} um")
    return count, length


def r1_segments(resistance_ohm, composition, shortest, longest, most, pdk_root=None):
    """The segments of each material of R1 for a resistance at tt and 27 C, as sizes."""
    sizes = {}
    for material, prefix in MATERIALS.items():
        sizes.update({f"{prefix}_w": 0, f"{prefix}_l": 0, f"{prefix}_count": 0})
    for material, width, share in zip(composition.materials, composition.widths, composition.shares):
        if share <= 0:
            continue
        prefix = MATERIALS[material]
        name = "R1" if len(composition.materials) == 1 else f"the {material} part of R1"
        count, length = segments(name, resistance_ohm * share, width, shortest, longest, most, pdk_root, material)
        sizes.update({f"{prefix}_w": width, f"{prefix}_l": length, f"{prefix}_count": count})
    return sizes


def r1_area(sizes, pitch=0.5):
    """Area (um2) of R1's segments, each as long as drawn and as wide as drawn plus the pitch between them."""
    return sum(int(sizes.get(f"{prefix}_count", 0)) * sizes.get(f"{prefix}_l", 0)
               * (sizes.get(f"{prefix}_w", 0) + pitch) for prefix in MATERIALS.values())


@dataclasses.dataclass
class Core:
    """The PTAT core that the bias stage chose."""

    ratio: int
    segments: dict
    target: float
    current: float
    slope_table: float
    slope_solved: float

    def r1_text(self):
        parts = [f"{self.segments[prefix + '_count']} x {self.segments[prefix + '_l']:g} um of {short_name(material)}"
                 for material, prefix in MATERIALS.items() if self.segments[prefix + "_count"]]
        return " and ".join(parts)


def size_core(library, sizes, target, ratio, rules, vdd, composition, pdk_root=None):
    """M14's count and R1 for a PTAT current of `target` (A) at tt and 27 C.

    `rules` holds the shortest and longest segment and the most segments of each material, and
    `composition` the share of R1 that each material takes. The first R1 comes from
    I = m*V_T*ln(n)/R1 with m of M14 at its bias, and the solution of the core from the tables
    then trims it.
    """
    if ratio != int(ratio) or ratio < 2:
        raise BiasError(f"M14 must be a whole count of at least 2 units of M13, not {ratio:g}")
    ratio = int(ratio)
    m13_fingers = int(sizes["m13_nf"])
    m14_fingers = ratio * int(sizes["m14_nf"])
    if not centroid_holds(m13_fingers, m14_fingers):
        raise BiasError(f"a common-centroid array cannot hold {m13_fingers} fingers of M13 and {m14_fingers} of "
                        f"M14, because both counts are odd")
    shortest, longest, most = rules
    sizes = {**sizes, "m14_count": ratio}
    thermal = thermal_voltage(27.0)

    # m of one M14 unit, with its source at m*V_T*ln(n)
    unit = devices(sizes)["m14"]
    slope = 1.0
    for _ in range(4):
        slope = slope_factor(library, unit, "tt", 27.0, target / ratio, vdd / 2, slope * thermal * math.log(ratio))
    wanted = slope * thermal * math.log(ratio) / target

    # trim R1 until the solved core carries the target
    for _ in range(6):
        chosen = r1_segments(wanted, composition, shortest, longest, most, pdk_root)
        sizes.update(chosen)
        found = ptat(library, sizes, "tt", 27.0, vdd, pdk_root=pdk_root)
        if abs(found.current / target - 1) < 5e-4:
            break
        wanted = found.r1 * found.current / target
    return Core(ratio, chosen, target, found.current, slope, found.slope), sizes


def vb_resistor(corner_hz, capacitance, rules, pdk_root=None):
    """R2 segments of res_xhigh_po for the VB low-pass corner with the capacitance on VB."""
    width, shortest, longest, most = rules
    return segments("R2", 1 / (2 * math.pi * corner_hz * capacitance), width, shortest, longest, most, pdk_root)
