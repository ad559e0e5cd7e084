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


def resistor_parameters(corner, pdk_root=None, passives=None):
    """The sheet resistance, poly CD offset and head factor of res_xhigh_po at a corner and passive corner.

    Each is read from the kit once, because every kit parameter reads the kit's library file again.
    """
    key = (corner, pdk_root, tuple(sorted(passives.items())) if passives else None)
    if key not in PARAMETERS:
        PARAMETERS[key] = tuple(kit.parameter(corner, name, pdk_root, fixed=passives)
                                for name in (tempco.SHEET, "sw_polycd", "sw_poly_head_res"))
    return PARAMETERS[key]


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
    r1 = resistance(corner, temperature, sizes["r1_w"], sizes["r1_l"], int(sizes["r1_count"]), pdk_root, passives)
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


def segment_length(width, resistance_ohm, corner="tt", temperature=27.0, pdk_root=None):
    """Length (um) of one res_xhigh_po segment of a resistance, heads included."""
    # the model is linear in length, so two points of it give the length
    short = resistance(corner, temperature, width, 10.0, 1, pdk_root)
    long = resistance(corner, temperature, width, 20.0, 1, pdk_root)
    return 10.0 + (resistance_ohm - short) * 10.0 / (long - short)


def segments(name, resistance_ohm, width, shortest, longest, most, pdk_root=None):
    """The fewest straight segments of at most `longest` um that make a resistance, and their length."""
    if not (math.isfinite(resistance_ohm) and resistance_ohm > 0):
        raise BiasError(f"{name} must be a positive resistance, not {resistance_ohm:g} ohm")
    for count in range(1, most + 1):
        length = round(segment_length(width, resistance_ohm / count, pdk_root=pdk_root), 2)
        if length <= longest:
            break
    else:
        raise BiasError(f"{name} of {resistance_ohm / 1e3:.1f} kohm needs more than {most} segments of "
                        f"{longest:g} um")
    if length < shortest:
        raise BiasError(f"{name} of {resistance_ohm / 1e3:.1f} kohm is one segment of {length:g} um, shorter "
                        f"than the shortest of {shortest:g} um")
    return count, length


@dataclasses.dataclass
class Core:
    """The PTAT core that the bias stage chose."""

    ratio: int
    r1_count: int
    r1_length: float
    target: float
    current: float
    slope_table: float
    slope_solved: float


def size_core(library, sizes, target, ratio, rules, vdd, pdk_root=None):
    """M14's count and R1 for a PTAT current of `target` (A) at tt and 27 C.

    `rules` holds the resistor width, the shortest and longest segment and the most segments.
    The first R1 comes from I = m*V_T*ln(n)/R1 with m of M14 at its bias, and the solution of
    the core from the tables then trims it.
    """
    if ratio != int(ratio) or ratio < 2:
        raise BiasError(f"M14 must be a whole count of at least 2 units of M13, not {ratio:g}")
    ratio = int(ratio)
    m13_fingers = int(sizes["m13_nf"])
    m14_fingers = ratio * int(sizes["m14_nf"])
    if not centroid_holds(m13_fingers, m14_fingers):
        raise BiasError(f"a common-centroid array cannot hold {m13_fingers} fingers of M13 and {m14_fingers} of "
                        f"M14, because both counts are odd")
    width, shortest, longest, most = rules
    sizes = {**sizes, "m14_count": ratio, "r1_w": width}
    thermal = thermal_voltage(27.0)

    # m of one M14 unit, with its source at m*V_T*ln(n)
    unit = devices(sizes)["m14"]
    slope = 1.0
    for _ in range(4):
        slope = slope_factor(library, unit, "tt", 27.0, target / ratio, vdd / 2, slope * thermal * math.log(ratio))
    wanted = slope * thermal * math.log(ratio) / target

    # trim R1 until the solved core carries the target
    for _ in range(6):
        count, length = segments("R1", wanted, width, shortest, longest, most, pdk_root)
        sizes.update({"r1_count": count, "r1_l": length})
        found = ptat(library, sizes, "tt", 27.0, vdd, pdk_root=pdk_root)
        if abs(found.current / target - 1) < 5e-4:
            break
        wanted = found.r1 * found.current / target
    return Core(ratio, count, length, target, found.current, slope, found.slope), sizes


def vb_resistor(corner_hz, capacitance, rules, pdk_root=None):
    """R2 segments for the VB low-pass corner with the capacitance on VB."""
    width, shortest, longest, most = rules
    return segments("R2", 1 / (2 * math.pi * corner_hz * capacitance), width, shortest, longest, most, pdk_root)
