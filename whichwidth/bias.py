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


def resistance(corner, temperature, width, length, count=1, pdk_root=None):
    """Resistance (ohm) of `count` res_xhigh_po segments in series, heads included.

    The body follows the model card's coefficient at the temperature; the heads are taken at
    their nominal value, because they are about 0.3% of a 20 um segment.
    """
    if width < WIDEST_CROWDING:
        raise KitError(f"a res_xhigh_po of {width:g} um is narrower than {WIDEST_CROWDING} um, where the model "
                       "adds a current-crowding term that this tool does not read")
    model = resistor_model(corner, pdk_root)
    rs = kit.parameter(corner, tempco.SHEET, pdk_root)
    polycd = kit.parameter(corner, "sw_polycd", pdk_root)
    weff = tempco.evaluate(model["weff"], {"w": width, "sw_polycd": polycd})
    leff = length - model["offset"]
    if not (weff > 0 and leff > 0):
        raise KitError(f"a res_xhigh_po of {width:g} by {length:g} um has no body")
    body = rs * leff / weff * tempco.body_scale(temperature, rs, model)
    head = model["head"] / (weff + model["head_add"]) * kit.parameter(corner, "sw_poly_head_res", pdk_root)
    return count * (body + 2 * head)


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


def ptat(library, sizes, corner, temperature, vdd, ratio=1.0, offsets=None, pdk_root=None):
    """The PTAT current (A) in M16 at a corner, from the tables of M13, M14 and M16.

    M13 carries `ratio` times the current of M16, and `offsets` (V) add to the gate voltages of
    m13 and m14 for the mismatch terms.
    """
    parts = devices(sizes)
    offsets = offsets or {}
    r1 = resistance(corner, temperature, sizes["r1_w"], sizes["r1_l"], int(sizes["r1_count"]), pdk_root)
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

    # bracket the crossing on a log grid of currents, then halve it
    grid = [1e-8 * (5e3 ** (index / 40)) for index in range(41)]
    previous = None
    for current in grid:
        try:
            value = balance(current)[0]
        except OutOfTable:
            continue
        if previous is not None and previous[1] > 0 >= value:
            low, high = previous[0], current
            break
        previous = (current, value)
    else:
        raise KitError(f"the PTAT core has no operating point between 10 nA and 50 uA at {corner} "
                       f"{temperature:g} C in the tables")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if balance(middle)[0] > 0:
            low = middle
        else:
            high = middle
    current = math.sqrt(low * high)
    _, vgs13, vgs14, vsg16 = balance(current)

    # the slope factor m of the core, from I*R1 = m*V_T*ln(n)
    thermal = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
    slope = current * r1 / (thermal * math.log(count))
    return Ptat(current, r1, vgs13, vgs14, vsg16, slope)
