"""Equations of the current-mode all-pass filter"""

import dataclasses
import math

import numpy as np

from . import bias, kit, noise, search, tables
from .block import start_name
from .library import Device
from .lookup import OutOfTable

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOMINAL = ("tt", 27.0)
NOMINAL_PASSIVES = ("nom", "nom")
LOW_R = ("low", "nom")
LOW_R_TEXT = "low R"
MODELS = {"nfet": tables.DEVICES["nfet"], "pfet": tables.DEVICES["pfet"]}

# Devices of the sizes file: kind and the key of a repeated-instance count
CORE = {
    "m0": ("nfet", None), "m1": ("nfet", None), "m4": ("nfet", "m4_count"), "m5": ("nfet", None),
    "m2": ("pfet", None), "m3": ("pfet", None), "m6": ("nfet", None), "m7": ("nfet", None),
    "m8": ("pfet", None), "m9": ("pfet", "m9_count"),
}
BIAS = {"m11": ("nfet", None), "m12": ("pfet", None), "m15": ("pfet", None), "m16": ("pfet", None),
        "m17": ("pfet", None), "m18": ("nfet", None), "m19": ("nfet", None)}
GROUPS = {
    "input pair": ("m0", "m1"),
    "tail and M5": ("m4", "m5", "m11"),
    "wideband mirror on d0": ("m2", "m3"),
    "wideband mirror on d3": ("m6", "m7"),
    "M8 and M9": ("m8", "m9"),
    "VCG stack": ("m17", "m18", "m19"),
}
# Kinds of constraint, and those that a group is held to on the first pass from its rough start
KINDS = ("fp", "gain", "supply", "noise", "headroom", "poles", "mismatch")
FIRST_PASS = {
    "M8 and M9": ("fp", "supply"),
    "wideband mirror on d0": ("poles", "headroom", "gain"),
    "wideband mirror on d3": ("poles", "headroom", "gain"),
    "input pair": ("headroom", "poles", "gain", "mismatch"),
    "tail and M5": ("headroom", "gain", "mismatch"),
    "VCG stack": ("headroom", "gain"),
}
# The order of the groups in each pass, and the group that sets fp
ORDER = ("M8 and M9", "wideband mirror on d0", "wideband mirror on d3", "tail and M5", "input pair", "VCG stack")
FIT = "M8 and M9"
# Devices that sit in series with a signal node or feed VCG and need room above VDSAT. M12 feeds
# only the VB diode, whose room is large, so it is only reported.
HEADROOM = ("m0", "m1", "m3", "m4", "m5", "m7", "m9")
BIAS_HEADROOM = ("m12", "m17")
# Fingers of M18 and M19 that the VCG stack may take each
STACK_FINGERS = 4
# Substrate current of impact ionisation, as a share of the drain current, below which it is left
# out, and the step (V) of gate and drain voltage over which its conductances are read
SUBSTRATE_FLOOR = 1e-6
SUBSTRATE_STEP = 0.01
# C2 units that the sizer may add to those drawn before it gives up on the VB low-pass
MOST_C2_UNITS = 32
# PMOS copies of the PTAT current, drawn of one unit
COPIES = ("m15", "m16", "m12", "m17")
# Branches that carry the PTAT current from VDD: M13, M14 and the copies M12 and M17
BRANCHES = 4
# Sizes that the sizer chooses, beside those of [drawn] in the block file
CHOSEN = (*(f"{name}_{suffix}" for name in (*CORE, "m11") for suffix in ("w", "l", "nf")),
          "m4_count", "m9_count", "m14_count", "r1_w", "r1_l", "r1_count", "r1n_w", "r1n_l", "r1n_count",
          "r2_w", "r2_l", "r2_count", "c2_count",
          "m18_nf", "m19_nf", "m15_nf", "m16_nf", "m12_nf", "m17_nf")


class DesignError(ValueError):
    """Sizes that the equations cannot use."""


def devices(sizes):
    """Every device of the core and of the bias copies, from a sizes file's values."""
    found = {}
    for name, (kind, count) in {**CORE, **BIAS}.items():
        try:
            fingers = sizes[f"{name}_nf"]
            instances = sizes[count] if count else 1
            found[name] = Device(kind, sizes[f"{name}_w"], sizes[f"{name}_l"], int(fingers), int(instances))
        except KeyError as error:
            raise DesignError(f"the sizes have no {error.args[0]}") from None
        if fingers != int(fingers) or instances != int(instances):
            raise DesignError(f"{name} has a finger or instance count that is not whole")
    for name in ("m4", "m5"):
        if (found[name].width, found[name].length) != (found["m11"].width, found["m11"].length):
            raise DesignError(f"{name} must be drawn of M11's finger ({found['m11'].width:g} by "
                              f"{found['m11'].length:g} um), so that its current is a whole ratio of the PTAT current")
    return found


@dataclasses.dataclass
class Operating:
    """The DC solution of the filter at one corner."""

    process: str
    temperature: float
    vdd: float
    ptat: object
    currents: dict
    points: dict
    voltages: dict
    exponents: dict
    parts: dict
    r2: float = math.nan
    c2: float = math.nan
    vb_corner_hz: float = math.nan
    passives: tuple = NOMINAL_PASSIVES
    substrate: dict = None

    @property
    def supply(self):
        parts = self.parts
        core = (self.currents["m2"] + self.currents["m3"] + self.currents["m8"]
                + parts["m9"].count * self.currents["m9"])
        bias_branches = self.currents["m15"] + self.currents["m16"] + self.currents["m12"] + self.currents["m17"]
        return core + bias_branches

    def small(self, name):
        """gm, gds, gmbs and cgg of one instance of a device, gm and gds with its substrate current."""
        point = self.points[name]
        gm = point.gm_id * self.currents[name]
        gate, drain = (self.substrate or {}).get(name, (0.0, 0.0))
        return gm + gate, gm / point.gm_gds + drain, gm * point.gmbs_gm, gm / (2 * math.pi * point.ft)

    def capacitances(self, name):
        """The intrinsic gate-drain and drain-gate capacitances and the gate-drain overlap of one instance."""
        point = self.points[name]
        cgg = self.small(name)[3]
        return cgg * point.cgd_cgg, cgg * point.cdg_cgg, cgg * point.cgdo_cgg

    def vb_gates(self):
        """The gate capacitance of M4 and M5 on VB."""
        return self.parts["m4"].count * self.small("m4")[3] + self.small("m5")[3]

    def margins(self, names=HEADROOM):
        return {name: self.points[name].vds - self.points[name].vdsat for name in names}


def bias_key(sizes, process, temperature, vdd):
    """What a bias solution depends on: the corner and every size outside the core, M11 and the capacitors.

    R2 and the capacitors carry no DC current, so a design that changes only them shares the solution.
    """
    drawn = tuple(sorted(item for item in sizes.items()
                         if item[0].split("_")[0] not in (*CORE, "m11", "r2", "c", "c2", "c3")))
    return drawn, process, float(temperature), float(vdd)


def cached_ptat(library, sizes, process, temperature, vdd, cache=None, passives=NOMINAL_PASSIVES):
    """The PTAT solution at a corner and its passive corner, kept in `cache` between designs that share the bias."""
    key = (bias_key(sizes, process, temperature, vdd), passives, library.apart)
    found = kit.passives(*passives)
    if cache is None:
        return bias.ptat(library, sizes, process, temperature, vdd, passives=found)
    if key not in cache:
        cache[key] = bias.ptat(library, sizes, process, temperature, vdd, passives=found)
    return cache[key]


def operating_point(block, library, sizes, process, temperature, vdd, bias_cache=None, passives=NOMINAL_PASSIVES):
    """Solve the bias, the node voltages and every device's point from the tables.

    `passives` names the corner of the resistors and of the capacitors, low, nom or high.
    """
    parts = devices(sizes)
    ptat = cached_ptat(library, sizes, process, temperature, vdd, bias_cache, passives)
    out = block["filter.output_v"]
    i_ptat = ptat.current

    def point(name, current, vds, vsb=0.0):
        return library.point(parts[name], process, temperature, current, vds, vsb)

    def diode(name, current, guess, vsb=0.0):
        vgs = guess
        for _ in range(3):
            found = point(name, current, vgs, vsb)
            vgs = found.vgs
        return found

    def copy(name, vgs, vds, vsb=0.0):
        return library.copy(parts[name], process, temperature, vgs, vds, vsb)

    # the PMOS copies of the PTAT current, each at its own drain voltage
    points = {"m16": diode("m16", i_ptat, ptat.vsg16)}
    points["m15"] = points["m16"]
    vsg16 = points["m16"].vgs
    currents = {"m15": i_ptat, "m16": i_ptat}

    # the VCG stack and the VB diode, fed by M17 and M12
    vcg, vb = 2.3, 1.2
    for _ in range(3):
        currents["m17"], points["m17"] = copy("m17", vsg16, vdd - vcg)
        currents["m12"], points["m12"] = copy("m12", vsg16, vdd - vb)
        points["m19"] = diode("m19", currents["m17"], 1.0)
        points["m18"] = diode("m18", currents["m17"], 1.3, points["m19"].vgs)
        vcg = points["m18"].vgs + points["m19"].vgs
        points["m11"] = diode("m11", currents["m12"], vb)
        vb = points["m11"].vgs
    currents["m18"] = currents["m19"] = currents["m17"]
    currents["m11"] = currents["m12"]

    # settle the core's node voltages, every copy read at its own gate and drain voltages
    inp, d3 = vcg - 1.4, 1.1
    for _ in range(4):
        currents["m4"], points["m4"] = copy("m4", vb, inp)
        currents["m5"], points["m5"] = copy("m5", vb, out)
        currents["m0"] = currents["m1"] = currents["m4"] * parts["m4"].count / 2
        points["m2"] = diode("m2", currents["m0"], 1.3)
        points["m8"] = diode("m8", currents["m1"], 1.3)
        d0, d1 = vdd - points["m2"].vgs, vdd - points["m8"].vgs
        points["m0"] = point("m0", currents["m0"], d0 - inp, inp)
        inp = vcg - points["m0"].vgs
        currents["m3"], points["m3"] = copy("m3", points["m2"].vgs, vdd - d3)
        currents["m6"] = currents["m3"] * (1 + points["m3"].isub_id)
        points["m6"] = diode("m6", currents["m6"], d3)
        d3 = points["m6"].vgs
        currents["m7"], points["m7"] = copy("m7", d3, out)
        currents["m9"], points["m9"] = copy("m9", points["m8"].vgs, vdd - out)
    currents["m2"], currents["m8"] = currents["m0"], currents["m1"]
    points["m1"] = point("m1", currents["m1"], d1 - inp, inp)

    # The substrate current of impact ionisation leaves a drain through the body, so its
    # conductances to the gate and the drain join the device's own at the drain.
    substrate = {}
    for name in CORE:
        share = points[name].isub_id
        substrate[name] = (0.0, 0.0)
        if not share > SUBSTRATE_FLOOR:
            continue
        base = currents[name] * share
        vgs, vds, vsb = points[name].vgs, points[name].vds, points[name].vsb
        found = []
        for gate, drain in ((SUBSTRATE_STEP, 0.0), (0.0, SUBSTRATE_STEP)):
            try:
                current, moved = copy(name, vgs + gate, vds + drain, vsb)
                found.append((current * moved.isub_id - base) / SUBSTRATE_STEP)
            except OutOfTable:
                current, moved = copy(name, vgs - gate, vds - drain, vsb)
                found.append((base - current * moved.isub_id) / SUBSTRATE_STEP)
        substrate[name] = tuple(found)

    # the power of ID that gm follows at a fixed width, for the mismatch terms
    exponents = {}
    for name in CORE:
        vds, vsb = points[name].vds, points[name].vsb
        higher = point(name, currents[name] * 1.02, vds, vsb)
        exponents[name] = math.log(higher.gm_id * 1.02 / points[name].gm_id) / math.log(1.02)
    voltages = {"vcg": vcg, "vb": vb, "in": inp, "d0": d0, "d1": d1, "d3": d3, "out": out}
    found = Operating(process, float(temperature), float(vdd), ptat, currents, points, voltages, exponents, parts,
                      passives=passives, substrate=substrate)

    # R2 and C2 of the VB low-pass, which a first design of the sizer has not chosen yet
    if "r2_l" not in sizes:
        return found
    found.r2 = bias.resistance(process, temperature, sizes["r2_w"], sizes["r2_l"], int(sizes["r2_count"]),
                               passives=kit.passives(*passives))
    found.c2 = int(sizes["c2_count"]) * mim_unit(process, sizes["c2_w"], sizes["c2_l"], passives)
    return found


def r1_figures(sizes):
    """R1's share of each material, its first-order coefficient and its area at tt and 27 C."""
    parts = {}
    for material, prefix in bias.MATERIALS.items():
        count = int(sizes.get(f"{prefix}_count", 0))
        if count:
            parts[material] = bias.material_resistance(material, "tt", 27.0, sizes[f"{prefix}_w"], sizes[f"{prefix}_l"],
                                                       count)
    total = sum(parts.values())
    low, high = (bias.r1_resistance(sizes, "tt", temperature) for temperature in (25.0, 29.0))
    return {"shares": {material: value / total for material, value in parts.items()},
            "coefficient_ppm": 1e6 * (high - low) / (4.0 * total), "area_um2": bias.r1_area(sizes)}


def mim_unit(process, width, length, passives=NOMINAL_PASSIVES):
    """Capacitance (F) of one cap_mim_m3_1 unit from the kit's model, at a passive corner."""
    fixed = kit.passives(*passives)
    grow = kit.parameter(process, "sw_cap_mim_dw", fixed=fixed) * 1e6
    return kit.parameter(process, "sw_cap_mim_ca", fixed=fixed) * (width + grow) * (length + grow)


# Small-signal response

@dataclasses.dataclass
class Response:
    """The transfer of the filter and its poles, from one operating point."""

    a: float
    b: float
    split: tuple
    pole_hz: float
    d0_pole_hz: float
    d3_pole_hz: float
    c_total: float
    gm: dict
    in_pole_hz: float = math.inf
    vb: dict = None
    lags: tuple = (0.0, 0.0, 0.0)

    def transfer(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        # each copy's drain current lags its gate by its time constant in `lags` (M3, M7, M9)
        s = 2j * math.pi * frequency
        lag3, lag7, lag9 = self.lags
        wideband = (1 - s * lag3) * (1 - s * lag7) / ((1 + 1j * frequency / self.d0_pole_hz)
                                                       * (1 + 1j * frequency / self.d3_pole_hz))
        lowpass = (1 - s * lag9) / (1 + 1j * frequency / self.pole_hz)

        core = self.split[0] * self.a * wideband - self.split[1] * 2 * self.b * lowpass
        if not self.vb:
            return core / (1 + 1j * frequency / self.in_pole_hz)

        # IN drives VB through the gate-drain capacitance of M4, so M4 takes a share of the input
        # current and M5 puts its own into OUT, each drain current lagging VB
        vb = self.vb
        omega = 2 * math.pi * frequency
        source = 1 / (1 / vb["source_ohm"] + 1j * omega * vb["c_vb"])
        share = 1j * omega * vb["coupling"] * source / (1 + 1j * omega * vb["coupling"] * source)
        follow = vb["count4"] * (vb["gm4"] - 1j * omega * vb["lag4"]) * share
        admittance = vb["total"] * (1 + 1j * frequency / self.in_pole_hz) + follow
        spill = (vb["gm5"] - 1j * omega * vb["lag5"]) * share / admittance
        return vb["total"] / admittance * core - spill

    def fp(self):
        """The frequency where the phase of iout/iin falls through 90 degrees."""
        return quadrature(self.transfer, self.pole_hz)

    def error_db(self, frequency):
        return np.abs(20 * np.log10(np.abs(self.transfer(frequency))) + 20 * math.log10(2))


def quadrature(transfer, pole_hz, points=3000, stride=20):
    """The frequency where the phase of a transfer falls through 90 degrees, searched around its pole.

    The phase is read on every `stride`-th frequency of the grid first, and then on every one
    between the two where it first falls through 90 degrees.
    """
    frequency = np.geomspace(pole_hz / 30, pole_hz * 30, points)

    def falling(indices):
        phase = np.degrees(np.angle(transfer(frequency[indices]))) % 360
        found = np.nonzero((phase[:-1] > 90) & (phase[1:] <= 90))[0]
        return (indices[found[0]], phase[found[0]], phase[found[0] + 1]) if len(found) else None

    coarse = falling(np.unique(np.append(np.arange(0, points, stride), points - 1)))
    if coarse is None:
        raise DesignError("the phase of the response never falls through 90 degrees")
    index, before, after = falling(np.arange(coarse[0], min(coarse[0] + stride, points - 1) + 1))
    share = (before - 90) / (before - after)
    return float(frequency[index] * (frequency[index + 1] / frequency[index]) ** share)


def first_order(gmp, gmn, capacitance):
    """The ideal response T(s) = (sC - gmp)/(sC + gmn)/2, with no mirror poles or coupling."""
    pole = gmn / (2 * math.pi * capacitance)
    return Response(1.0, (gmp + gmn) / (2 * gmn), (0.5, 0.5), pole, math.inf, math.inf, capacitance,
                    {"gmp": gmp, "gmn": gmn})


def response(block, operating, extracted=False, scale=None):
    """The small-signal response; `scale` multiplies the gm of some devices, for mismatch."""
    scale = scale or {}
    parts = operating.parts
    values = {}
    for name in CORE:
        gm, gds, gmbs, cgg = operating.small(name)
        values[name] = (gm * scale.get(name, 1.0), gds, gmbs, cgg)
    gm = {name: value[0] for name, value in values.items()}
    gds = {name: value[1] for name, value in values.items()}
    cgg = {name: value[3] for name, value in values.items()}
    count9, count4 = parts["m9"].count, parts["m4"].count

    # Each diode's gate-drain overlap joins its own node, and its drain charge falls as the gate
    # rises (cdg), so its node carries cgg less both. The common-gate pair adds its drain side.
    caps = {name: operating.capacitances(name) for name in CORE}

    def diode(name):
        _, cdg, cgdo = caps[name]
        return cgg[name] - cdg - cgdo

    def drain(name):
        cgd, _, cgdo = caps[name]
        return cgd + cgdo

    # the capacitance by which each drain current lags its gate, cdg and the overlap
    lag = {name: cdg + cgdo for name, (_, cdg, cgdo) in caps.items()}

    # d1, the capacitor node, with the wiring that extraction adds
    # the pole capacitor follows the capacitor corner, as the ratio of its unit to the nominal one
    capacitor = block["filter.capacitance_pf"] * 1e-12
    if operating.passives != NOMINAL_PASSIVES:
        unit = (block.sizes["c_w"], block.sizes["c_l"])
        capacitor *= mim_unit(operating.process, *unit, operating.passives) / mim_unit(operating.process, *unit)
    c_total = capacitor + diode("m8") + count9 * cgg["m9"] + drain("m1")
    d0_cap = diode("m2") + cgg["m3"] + drain("m0")
    d3_cap = diode("m6") + cgg["m7"] + drain("m3")
    if extracted:
        c_total += block["filter.extraction_pf"] * 1e-12
        d0_cap += block["mirrors.d0_wiring_ff"] * 1e-15
        d3_cap += block["mirrors.d3_wiring_ff"] * 1e-15
    d1_load = gm["m8"] + gds["m8"] + gds["m1"]
    d0_load = gm["m2"] + gds["m2"] + gds["m0"]
    d3_load = gm["m6"] + gds["m6"] + gds["m3"]
    a = gm["m3"] / d0_load * gm["m7"] / d3_load
    b = count9 * gm["m9"] / (2 * d1_load)

    # The input current splits by the source admittances at IN, and above the pole of IN it
    # charges the gates of the pair instead, whose cgg stands for their gate-source capacitance.
    source0 = gm["m0"] + values["m0"][2] + gds["m0"]
    source1 = gm["m1"] + values["m1"][2] + gds["m1"]
    total = source0 + source1 + count4 * gds["m4"]
    in_cap = cgg["m0"] + cgg["m1"]

    # VB, fed from the M11 diode through R2 and loaded by C2 and the tail's gates
    vb = None
    if math.isfinite(operating.r2):
        gm4, gm5 = operating.small("m4")[0], operating.small("m5")[0]
        vb = {"source_ohm": operating.r2 + 1 / operating.small("m11")[0],
              "c_vb": operating.c2 + operating.vb_gates(),
              "coupling": count4 * drain("m4"),
              "count4": count4, "gm4": gm4 * scale.get("m4", 1.0), "lag4": lag["m4"], "gm5": gm5,
              "lag5": lag["m5"], "total": total}
    return Response(a, b, (source0 / total, source1 / total), d1_load / (2 * math.pi * c_total),
                    d0_load / (2 * math.pi * d0_cap), d3_load / (2 * math.pi * d3_cap), c_total, gm,
                    total / (2 * math.pi * in_cap), vb,
                    tuple(lag[name] / gm[name] for name in ("m3", "m7", "m9")))


# Output noise

def need(library, sizes, process, temperature, noisy=False, names=None):
    """Ask the library for the tables of every device, or of the named ones, at one corner."""
    for name, (kind, _) in {**CORE, **BIAS}.items():
        if names is None or name in names:
            try:
                width, length = sizes[f"{name}_w"], sizes[f"{name}_l"]
            except KeyError as error:
                raise DesignError(f"the sizes have no {error.args[0]}") from None
            library.need(kind, process, temperature, width, length, noisy and name in (*CORE, "m11", "m12"))
    bias.need(library, {"m14_count": 1, **sizes}, process, temperature)


def noise_terms(block, library, operating, reply, frequencies):
    """Integrated output noise (A rms) of each device at tt and 27 C, carried to OUT by its transfer."""
    return {name: noise.rms(frequencies, density)
            for name, density in noise_densities(block, library, operating, reply, frequencies).items()}


def noise_densities(block, library, operating, reply, frequencies):
    """Output noise density (A^2/Hz) of each device at OUT over the frequencies."""
    parts = operating.parts
    process, temperature = operating.process, operating.temperature
    gains = _gains(operating, reply, frequencies)
    r2_gain = gains.pop("r2")

    contributions = {}
    for name, gain in gains.items():
        table = library.table(parts[name].kind, process, temperature, parts[name].width, parts[name].length, True)
        point = operating.points[name]
        noisy = table.at_current(operating.currents[name] / parts[name].total_width, point.length, point.vds,
                                 point.vsb)
        density = parts[name].count * noise.density(noisy, operating.currents[name] * 1e6, frequencies, name.upper())
        contributions[name] = density * gain ** 2
    thermal = 4 * BOLTZMANN * (temperature + KELVIN) * operating.r2
    contributions["r2"] = thermal * r2_gain ** 2
    return contributions


def vb_filter(block, library, sizes, operating):
    """The corner of the VB low-pass, R2 with C2 and the gates of M4 and M5."""
    operating.vb_corner_hz = 1 / (2 * math.pi * operating.r2 * (operating.c2 + operating.vb_gates()))
    return operating.vb_corner_hz


# Mismatch

def avt(kind, process):
    """The kit's threshold mismatch coefficient in V*um."""
    return (kit.parameter(process, f"sw_mm_vth0_{MODELS[kind]}")
            * kit.parameter(process, "mismatch_factor"))


def sigma_vt(device, process):
    return avt(device.kind, process) / math.sqrt(device.total_width * device.length)


def bias_terms(block, library, sizes, operating):
    """Relative change of the tail current for one sigma of each bias device's threshold."""
    parts = operating.parts
    process, temperature, vdd = operating.process, operating.temperature, operating.vdd
    base = operating.ptat.current
    core = bias.devices(sizes)
    g16 = operating.points["m16"].gm_id
    g12 = operating.points["m12"].gm_id
    g4 = operating.points["m4"].gm_id

    def shifted(**options):
        return bias.ptat(library, sizes, process, temperature, vdd, **options).current / base - 1

    terms = {}
    sigma13 = sigma_vt(core["m13"], process)
    sigma14 = sigma_vt(core["m14"], process) / math.sqrt(core["m14"].count)
    terms["m13"] = shifted(offsets={"m13": sigma13})
    terms["m14"] = shifted(offsets={"m14": sigma14})
    sigma15 = sigma_vt(parts["m15"], process)
    sigma16 = sigma_vt(parts["m16"], process)
    terms["m15"] = shifted(ratio=1 + g16 * sigma15)
    terms["m16"] = shifted(ratio=1 + g16 * sigma16) + g12 * sigma16
    terms["m12"] = g12 * sigma_vt(parts["m12"], process)
    terms["m11"] = g4 * sigma_vt(parts["m11"], process)
    return terms


def mismatch(block, operating, extracted, bias_relative):
    """sigma(fp)/fp and sigma of the 100 Hz gain error (dB), from the sum of Pelgrom terms."""
    parts = operating.parts
    process = operating.process
    base = response(block, operating, extracted)
    fp0 = base.fp()
    low = block["filter.low_hz"]
    gain0 = float(20 * np.log10(np.abs(base.transfer(low))))
    x = operating.exponents
    g = {name: operating.points[name].gm_id for name in CORE}
    core = ("m0", "m1", "m2", "m3", "m6", "m7", "m8", "m9")

    # each term: the gm factors that one sigma of its threshold gives
    terms = {}
    for diode_name, copy in (("m2", "m3"), ("m6", "m7"), ("m8", "m9")):
        terms[diode_name] = {copy: 1 + x[copy] * g[copy] * sigma_vt(parts[diode_name], process)}
    for name in ("m3", "m7"):
        terms[name] = {name: 1 + x[name] * g[name] * sigma_vt(parts[name], process)}
    count9 = parts["m9"].count
    for index in range(count9):
        terms[f"m9.{index}"] = {"m9": 1 + x["m9"] * g["m9"] * sigma_vt(parts["m9"], process) / count9}
    for name, other in (("m0", "m1"), ("m1", "m0")):
        share = g[name] * sigma_vt(parts[name], process) / 2
        side = ("m2", "m3", "m6", "m7") if name == "m0" else ("m8", "m9")
        rest = ("m8", "m9") if name == "m0" else ("m2", "m3", "m6", "m7")
        factors = {name: 1 + x[name] * share, other: 1 - x[other] * share}
        factors.update({item: 1 + x[item] * share for item in side})
        factors.update({item: 1 - x[item] * share for item in rest})
        terms[name] = factors
    count4 = parts["m4"].count
    for index in range(count4):
        share = g["m4"] * sigma_vt(parts["m4"], process) / count4
        terms[f"m4.{index}"] = {item: 1 + x[item] * share for item in core}
    for name, relative in bias_relative.items():
        terms[name] = {item: 1 + x[item] * relative for item in core}

    fp_parts, gain_parts = {}, {}
    for name, factors in terms.items():
        moved = response(block, operating, extracted, factors)
        fp_parts[name] = moved.fp() / fp0 - 1
        gain_parts[name] = float(20 * np.log10(np.abs(moved.transfer(low)))) - gain0
    fp_sigma = math.sqrt(sum(value ** 2 for value in fp_parts.values()))
    gain_sigma = math.sqrt(sum(value ** 2 for value in gain_parts.values()))
    return fp_sigma, gain_sigma, fp_parts


# Predictions

def corners_at(block, temperature):
    return [name for name, (_, temp, _) in block.corners.items() if temp == temperature]


def bias_corners(block):
    """The corners of the bias predictions: tt and 27 C, then every -40 and 125 C corner."""
    return ["tt_27c", *corners_at(block, -40.0), *corners_at(block, 125.0)]


def need_all(block, library, sizes, names=None):
    """Ask for every table that the predictions and constraints of a design read, or those of the named devices."""
    need(library, sizes, "tt", 27.0, noisy=True, names=names)
    for name in dict.fromkeys([*block.mismatch_corners, *block["headroom.corners"], block["mirrors.pole_corner"]]):
        process, temperature, _ = block.corners[name]
        need(library, sizes, process, temperature, names=names)
    for name in bias_corners(block):
        process, temperature, _ = block.corners[name]
        need(library, sizes, process, temperature, names=[item for item in ("m11",) if names is None or item in names])


def need_predictions(block, library, sizes):
    """Ask for every table that a design's predictions read, the noise at every locked corner among them."""
    need_all(block, library, sizes)
    for name in block.corners:
        process, temperature, _ = block.corners[name]
        need(library, sizes, process, temperature, noisy=True)


class Evaluator:
    """Predictions of one design, with the bias solutions kept between designs."""

    def __init__(self, block, library):
        self.block = block
        self.library = library
        self.layout = library.layout()
        self.bias_cache = {}
        self.bias_shift_cache = {}
        self.crossings = {}
        self.frequencies = noise.band(block["filter.low_hz"], block["filter.high_hz"])

    def operating(self, sizes, corner, vdd=None, layout=False):
        """The operating point at a corner, on the schematic or, with `layout`, with every finger its own device."""
        passives = NOMINAL_PASSIVES
        if corner in self.block.corners:
            process, temperature, corner_vdd = self.block.corners[corner]
        elif corner in self.crossings:
            process, temperature, corner_vdd, *passives = self.crossings[corner]
            passives = tuple(passives)
        else:
            process, temperature, corner_vdd = corner[0], corner[1], self.block["supply.vdd"]
        return operating_point(self.block, self.layout if layout else self.library, sizes, process, temperature,
                               vdd or corner_vdd, self.bias_cache, passives)

    def bias_relative(self, sizes, operating):
        key = bias_key(sizes, operating.process, operating.temperature, operating.vdd)
        if key not in self.bias_shift_cache:
            self.bias_shift_cache[key] = bias_terms(self.block, self.library, sizes, operating)
        terms = dict(self.bias_shift_cache[key])
        terms["m11"] = operating.points["m4"].gm_id * sigma_vt(operating.parts["m11"], operating.process)
        return terms

    def noise(self, sizes, operating):
        vb_filter(self.block, self.library, sizes, operating)
        reply = response(self.block, operating)
        return noise_terms(self.block, self.library, operating, reply, self.frequencies)

    def supply_hot(self, sizes, operating):
        """Supply current at each 125 C corner, the tt 27 C figure scaled by the PTAT current.

        Each corner is also taken with the kit's low resistor corner, the low-R hot crossing,
        where R1 is shortest and the block draws most.
        """
        found = {}
        for name in corners_at(self.block, 125.0):
            for passives, label in ((NOMINAL_PASSIVES, name), (LOW_R, f"{name}, {LOW_R_TEXT}")):
                hot = cached_ptat(self.library, sizes, *self.block.corners[name], self.bias_cache, passives)
                found[label] = operating.supply * hot.current / operating.ptat.current
        return found

    @staticmethod
    def low_r_margin(supply):
        """How much more the low-R hot crossing draws than its nominal corner, at the corner drawing most."""
        nominal = {name: value for name, value in supply.items() if not name.endswith(LOW_R_TEXT)}
        worst = max(nominal, key=nominal.get)
        return worst, supply[f"{worst}, {LOW_R_TEXT}"] / supply[worst]

    def bias_figures(self, sizes, nominal):
        """I_PTAT, I_B, VB and the supply current at tt and 27 C and at every -40 and 125 C corner.

        Away from tt and 27 C every current is the nominal one scaled by the PTAT current, and VB
        is M11's gate voltage at that current.
        """
        found = {}
        for name in bias_corners(self.block):
            process, temperature, vdd = self.block.corners[name]
            ptat = cached_ptat(self.library, sizes, process, temperature, vdd, self.bias_cache)
            scale = ptat.current / nominal.ptat.current
            vb = 1.2
            for _ in range(3):
                vb = self.library.point(nominal.parts["m11"], process, temperature, ptat.current, vb).vgs
            found[name] = {"ptat_ua": ptat.current * 1e6, "tail_ua": nominal.currents["m5"] * scale * 1e6,
                           "vb_v": vb, "supply_ua": nominal.supply * scale * 1e6}
        return found

    def bias_design(self, sizes, nominal):
        """The PTAT core's ratio, R1, R2 and both readings of its slope factor at tt and 27 C."""
        ptat = nominal.ptat
        unit = bias.devices(sizes)["m14"]
        ratio = unit.count
        vds = nominal.vdd - ptat.vsg16 - ptat.current * ptat.r1
        slope = bias.slope_factor(self.library, dataclasses.replace(unit, count=1), "tt", 27.0,
                                  ptat.current / ratio, vds, ptat.current * ptat.r1)
        return {"ratio": ratio, "copy_ratio": nominal.parts["m5"].total_width / nominal.parts["m11"].total_width,
                "r1_kohm": ptat.r1 / 1e3, "r2_kohm": nominal.r2 / 1e3, "slope_table": slope,
                "slope_solved": ptat.slope, "r1": r1_figures(sizes)}

    def corner_figures(self, sizes, name, extracted=False):
        """The figures at one corner: fp, both gain-error edges, I_PTAT, I_B, supply, noise and room.

        With `extracted`, fp and the edges carry the block's extraction allowance.
        """
        block = self.block
        operating = self.operating(sizes, name, layout=extracted)
        reply = response(block, operating, extracted)
        edges = [block["filter.low_hz"], block["filter.high_hz"]]
        terms = self.noise(sizes, operating)
        device, room = search.worst_corner(operating.margins((*HEADROOM, *BIAS_HEADROOM)), "min")
        return {
            "gm_us": {item: operating.small(item)[0] * 1e6 for item in CORE},
            "fp_khz": reply.fp() / 1e3,
            "error_100hz_db": float(reply.error_db(edges[0])),
            "error_5mhz_db": float(reply.error_db(edges[1])),
            "ptat_ua": operating.ptat.current * 1e6,
            "tail_ua": operating.currents["m5"] * 1e6,
            "supply_ua": operating.supply * 1e6,
            "noise_na": noise.total(terms) * 1e9,
            "room_v": room,
            "room_device": device.upper(),
        }

    def predict(self, sizes):
        """Every prediction of a design at tt and 27 C, with the corner figures it needs."""
        block = self.block
        nominal = self.operating(sizes, "tt_27c")
        schematic = response(block, nominal)
        extracted = response(block, nominal, extracted=True)
        terms = self.noise(sizes, nominal)
        edges = [block["filter.low_hz"], block["filter.high_hz"]]
        band = np.geomspace(edges[0], edges[1], 400)
        sigma_fp, sigma_gain = {}, {}
        for name in block.mismatch_corners:
            operating = nominal if name == "tt_27c" else self.operating(sizes, name)
            sigma_fp[name], sigma_gain[name], _ = mismatch(block, operating, True,
                                                           self.bias_relative(sizes, operating))
        gm = {name: nominal.small(name)[0] for name in CORE}
        gm["m11"] = nominal.small("m11")[0]
        supply = {"tt_27c": nominal.supply * 1e6,
                  **{name: value * 1e6 for name, value in self.supply_hot(sizes, nominal).items()}}
        margins = {device: {} for device in (*HEADROOM, *BIAS_HEADROOM)}
        for name in block["headroom.corners"]:
            for vdd in (block["supply.vdd"], block["supply.lowest_vdd"]):
                for device, value in self.operating(sizes, name, vdd, layout=True).margins(tuple(margins)).items():
                    margins[device][f"{name}, {vdd:g} V"] = value
        room = {device: search.worst_corner(values, "min") for device, values in margins.items()}
        return {
            "operating": nominal,
            "gm_us": {name: value * 1e6 for name, value in gm.items()},
            "fp_khz": schematic.fp() / 1e3,
            "fp_extracted_khz": extracted.fp() / 1e3,
            "pole_khz": schematic.pole_hz / 1e3,
            "c_total_pf": schematic.c_total * 1e12,
            "a": schematic.a,
            "b": schematic.b,
            "d0_pole_mhz": extracted.d0_pole_hz / 1e6,
            "d3_pole_mhz": extracted.d3_pole_hz / 1e6,
            "in_pole_mhz": extracted.in_pole_hz / 1e6,
            "gain_error_schematic_db": {"100 Hz": float(schematic.error_db(edges[0])),
                                        "5 MHz": float(schematic.error_db(edges[1]))},
            "gain_error_db": {"100 Hz": float(extracted.error_db(edges[0])),
                              "5 MHz": float(extracted.error_db(edges[1])),
                              "band": float(np.max(extracted.error_db(band)))},
            "supply_ua": supply,
            "low_r_margin": dict(zip(("corner", "ratio"), self.low_r_margin(supply))),
            "ptat_ua": nominal.ptat.current * 1e6,
            "tail_ua": nominal.currents["m0"] * 1e6,
            "bias": {**self.bias_design(sizes, nominal), "corners": self.bias_figures(sizes, nominal)},
            "noise_na": noise.total(terms) * 1e9,
            "noise_terms_na": {name: value * 1e9 for name, value in terms.items()},
            "vb_corner_khz": nominal.vb_corner_hz / 1e3,
            "headroom_v": {device: {"corner": corner, "margin": value} for device, (corner, value) in room.items()},
            "sigma_fp": sigma_fp,
            "sigma_gain_db": sigma_gain,
            "thd_pct": 100 * 0.11 * block["filter.input_peak_ua"] * 1e-6 / (2 * nominal.currents["m0"]),
            "corners": {name: self.corner_figures(sizes, name) for name in block.corners},
        }

    # Constraints of a design

    def shortfalls(self, sizes, only=None, group=None, every=False):
        """The constraints of the block on a design, in order of cost, stopping at the first miss.

        `only` limits them to some kinds: fp, gain, supply, noise, headroom, poles and mismatch,
        and `group` limits the headroom to the devices of one group. With `every`, all are judged.
        A design that the equations cannot solve at some corner misses as a whole.
        """
        try:
            return self._shortfalls(sizes, only, group, every)
        except (OutOfTable, DesignError, tables.TableError, noise.NoiseError) as error:
            return [search.unsolved(f"the design ({error})")]

    def _shortfalls(self, sizes, only, group, every):
        block = self.block
        kinds = set(only or KINDS)
        limits = block.limits
        found = []

        def judge(kind, item):
            if kind not in kinds:
                return False
            item.kind = kind
            found.append(item)
            return not item.met and not every

        # fp and the gain after extraction at tt and 27 C
        try:
            nominal = self.operating(sizes, "tt_27c")
        except (OutOfTable, DesignError, tables.TableError) as error:
            return [search.unsolved(f"the design at tt_27c ({error})")]
        extracted = response(block, nominal, extracted=True)
        target, tolerance = block["filter.fp_khz"], block["filter.fp_tolerance"]
        try:
            fp = extracted.fp() / 1e3
        except DesignError:
            fp = math.nan
        gain_bound = block["budgets.gain_db"] * limits["gain_flatness.max"]
        edges = [block["filter.low_hz"], block["filter.high_hz"]]
        if (judge("fp", search.at_least("fp after extraction", fp, target * (1 - tolerance), "kHz"))
                or judge("fp", search.at_most("fp after extraction", fp, target * (1 + tolerance), "kHz"))
                or judge("gain", search.at_most("gain error at tt_27c", float(np.max(extracted.error_db(edges))),
                                                gain_bound, "dB"))):
            return found

        # supply, noise and room above VDSAT
        supply = max(self.supply_hot(sizes, nominal).values()) * 1e6
        if judge("supply", search.at_most("supply current at 125 C with low R", supply,
                                block["budgets.supply"] * limits["supply_current.max"], "uA")):
            return found
        if "noise" in kinds:
            try:
                total = noise.total(self.noise(sizes, nominal)) * 1e9
            except (noise.NoiseError, OutOfTable) as error:
                return found + [search.at_most(f"output noise ({error})", math.inf, 0.0, "nA", "noise")]
            if judge("noise", search.at_most("output noise", total,
                                             block["budgets.noise"] * limits["output_noise.max"], "nA")):
                return found
        supplies = [block["supply.vdd"], block["supply.lowest_vdd"]]
        for name in block["headroom.corners"] if kinds & {"headroom", "gain"} else ():
            for vdd in supplies:
                try:
                    operating = self.operating(sizes, name, vdd, layout=True)
                except (OutOfTable, DesignError) as error:
                    return found + [search.unsolved(f"the design at {name}, {vdd:g} V ({error})")]
                margins = {name: value for name, value in operating.margins().items()
                           if group is None or name in GROUPS[group]}
                if not margins:
                    continue
                device, margin = search.worst_corner(margins, "min")
                if judge("headroom", search.at_least(f"VDS - VDSAT of {device.upper()} at {name}, {vdd:g} V", margin,
                                         block["headroom.margin_v"], "V")):
                    return found
                if vdd == block["supply.vdd"]:
                    error = float(np.max(response(block, operating, True).error_db(edges)))
                    if judge("gain", search.at_most(f"gain error at {name}", error, gain_bound, "dB")):
                        return found

        # the wideband poles and the mismatch of fp
        operating = self.operating(sizes, block["mirrors.pole_corner"], layout=True)
        reply = response(block, operating, extracted=True)
        for node, pole in (("d0", reply.d0_pole_hz), ("d3", reply.d3_pole_hz), ("IN", reply.in_pole_hz)):
            if judge("poles", search.at_least(f"{node} pole at {block['mirrors.pole_corner']}", pole / 1e6,
                                     block["mirrors.pole_mhz"], "MHz")):
                return found
        bound = block["budgets.mismatch"] * limits["fp_mismatch.max"]
        for name in block.mismatch_corners if "mismatch" in kinds else ():
            operating = nominal if name == "tt_27c" else self.operating(sizes, name)
            sigma = mismatch(block, operating, True, self.bias_relative(sizes, operating))[0]
            if judge("mismatch", search.at_most(f"sigma(fp)/fp at {name}", 100 * sigma, 100 * bound, "%")):
                return found
        return found


# Sizing

def fingers(current, id_per_um, width):
    return max(1, int(round(current / id_per_um / width)))


def widths(block, kind):
    return block[f"search.{kind}_widths"]


def gm_id_grid(block):
    low, high, step = block["search.gm_id"]
    return [round(low + step * index, 6) for index in range(int(round((high - low) / step)) + 1)]


class Sizer:
    """The block's groups, candidates and constraints, which the search sizes for least noise."""

    groups = ORDER
    follower = FIT

    def __init__(self, block, library, report=print):
        self.block = block
        self.library = library
        self.report = report
        self.evaluator = Evaluator(block, library)
        self.checks = 0
        self.reached = {}
        self.present = None
        self._composition = None

    @property
    def composition(self):
        """R1's materials and the share of each for the block's target coefficient, read from the kit once."""
        if self._composition is None:
            block = self.block
            self._composition = bias.composition(block["bias.r1_materials"], block["bias.r1_widths"],
                                                 block["bias.r1_coefficient_ppm"])
        return self._composition

    def check_target(self):
        """Refuse an fp target outside the window of the specification's fp row, before any table is read."""
        block = self.block
        target = block["filter.fp_khz"]
        low, high = block.limits["fp.min"], block.limits["fp.max"]
        if target < low:
            side, shortfall = "below", search.at_least("the fp target", target, low, "kHz", "fp")
        elif target > high:
            side, shortfall = "above", search.at_most("the fp target", target, high, "kHz", "fp")
        else:
            return
        raise search.Infeasible(f"the fp target of {target:g} kHz lies {side} the window of the specification's "
                                f"fp row, {low:g} to {high:g} kHz", shortfall, kind="fp")

    def check_widths(self):
        """Refuse a finger width that lies on an edge of the kit's width bins or outside them, or two in one bin."""
        for kind in ("nfet", "pfet"):
            taken = {}
            for width in widths(self.block, kind):
                found = kit.width_bin(kind, width, self.library.pdk_root)
                if found is None:
                    edges = ", ".join(f"{low:g} to {high:g}"
                                      for low, high in kit.width_bins(tables.DEVICES[kind], self.library.pdk_root))
                    raise DesignError(f"the {kind} finger width of {width:g} um in [search] lies on an edge of the "
                                      f"kit's width bins or outside them ({edges} um)")
                if found in taken:
                    raise DesignError(f"the {kind} finger widths of {taken[found]:g} and {width:g} um in [search] "
                                      f"lie in one bin of the kit, {found[0]:g} to {found[1]:g} um")
                taken[found] = width

    def tables_needed(self, sizes):
        block, library = self.block, self.library

        # a kept core reads only the tables of its own devices
        if block.core is not None:
            need_all(block, library, {**sizes, **block.core})
            return
        for kind in ("nfet", "pfet"):
            for width in widths(block, kind):
                for length in block["search.lengths"]:
                    library.need(kind, "tt", 27.0, width, length, noise=True)
                    for name in {*block["headroom.corners"], block["mirrors.pole_corner"],
                                 *block.mismatch_corners}:
                        process, temperature, _ = block.corners[name]
                        library.need(kind, process, temperature, width, length)
        # the sizer keeps the bias devices other than M11, which it draws of the tail's finger
        kept = [name for name in BIAS if name != "m11"]
        need_all(block, library, sizes, kept)

    def check_grid(self):
        """Refuse a search whose gm/ID grid reaches past every table of a device."""
        block = self.block
        grid = gm_id_grid(block)
        for kind in ("nfet", "pfet"):
            lowest, highest = math.inf, -math.inf
            for width in widths(block, kind):
                for length in block["search.lengths"]:
                    table = self.library.table(kind, "tt", 27.0, width, length, True)
                    vds = float(table.vds[len(table.vds) // 2])
                    low, high = table.range(length, vds)
                    lowest, highest = min(lowest, low), max(highest, high)
            if grid[0] < lowest or grid[-1] > highest:
                raise OutOfTable(f"the search's gm/ID of {grid[0]:g} to {grid[-1]:g} /V lies outside the {kind} "
                                 f"tables, which reach {lowest:.2f} to {highest:.2f} /V", lowest, highest)

    # The problem that the search solves

    def nominal(self, sizes):
        """The operating point at tt and 27 C and the noise gain of each device, kept for the last design asked."""
        key = tuple(sorted(sizes.items()))
        if self.present is None or self.present[0] != key:
            try:
                nominal = self.evaluator.operating(sizes, "tt_27c")
                vb_filter(self.block, self.library, sizes, nominal)
                gains = _gains(nominal, response(self.block, nominal), self.evaluator.frequencies)
            except (OutOfTable, DesignError) as error:
                raise search.Unsolved(f"the design has no solution at tt_27c ({error})") from None
            self.present = (key, nominal, gains)
        return self.present[1], self.present[2]

    def costs(self, group, sizes, choices):
        """Noise power of the devices that each candidate changes, at their present currents and voltages."""
        nominal, gains = self.nominal(sizes)
        frequencies = self.evaluator.frequencies
        found = []
        for updates in choices:
            total = 0.0
            for name, device in updates.items():
                if name not in gains:
                    continue
                point = nominal.points[name]
                table = self.library.table(device.kind, "tt", 27.0, device.width, device.length, True)
                try:
                    reading = table.at_current(nominal.currents[name] / device.total_width, device.length,
                                               point.vds, point.vsb)
                    density = device.count * noise.density(reading, nominal.currents[name] * 1e6, frequencies)
                except (OutOfTable, noise.NoiseError):
                    total = None
                    break
                total += noise.rms(frequencies, density * gains[name] ** 2) ** 2
            found.append(total)
        self.noise_floor(group, found)
        return found

    def candidates(self, group, sizes):
        """Size updates of one group: every gm/ID, length and finger width of the search."""
        block = self.block
        parts = devices(sizes)
        names = GROUPS[group]
        kind = parts[names[0]].kind
        found = []
        if group == "VCG stack":
            # VCG falls as the stack widens, which M17 needs at the lowest supply and M4 pays for
            kind = parts["m18"].kind
            for total in range(2, 2 * STACK_FINGERS + 1):
                for upper in range(1, STACK_FINGERS + 1):
                    lower = total - upper
                    if 1 <= lower <= STACK_FINGERS:
                        found.append({"m18": Device(kind, parts["m18"].width, parts["m18"].length, upper),
                                      "m19": Device(kind, parts["m19"].width, parts["m19"].length, lower)})
            return found
        if group == "tail and M5":
            for width in widths(block, kind):
                for length in block["search.lengths"]:
                    unit = parts["m5"].fingers
                    found.append({"m4": Device(kind, width, length, unit, parts["m4"].count),
                                  "m5": Device(kind, width, length, unit),
                                  "m11": Device(kind, width, length, 1)})
            return found
        nominal, _ = self.nominal(sizes)
        reference = names[0]
        point = nominal.points[reference]
        current = nominal.currents[reference]
        for width in widths(block, kind):
            for length in block["search.lengths"]:
                table = self.library.table(kind, "tt", 27.0, width, length, True)
                counts = set()
                for gm_id in gm_id_grid(block):
                    try:
                        density = table.at(gm_id, length, point.vds, point.vsb).id_per_um
                    except OutOfTable:
                        continue
                    counts.add(fingers(current, density, width))
                for count in sorted(count for count in counts if count <= block["search.most_fingers"]):
                    found.append({name: Device(kind, width, length, count, parts[name].count) for name in names})
        return found

    def apply(self, sizes, updates):
        changed = dict(sizes)
        for name, device in updates.items():
            changed[f"{name}_w"] = device.width
            changed[f"{name}_l"] = device.length
            changed[f"{name}_nf"] = device.fingers
        # the gates of M4 and M5 load VB, so R2 follows the tail
        if "m4" in updates:
            changed.update(self.vb_resistor(changed))
        return changed

    def kinds(self, group, first):
        """The constraints that a step of one group is held to.

        On the first pass each group meets only its own (FIRST_PASS). Later, every group but
        M8 and M9 is held to all but fp, and M8 and M9 are then tuned again for fp.
        """
        if first:
            return FIRST_PASS[group], group
        if group == FIT:
            return KINDS, None
        return tuple(kind for kind in KINDS if kind != "fp"), None

    def narrow(self, group, sizes, choices, kinds):
        """The candidates of M8 and M9 whose fp after extraction lies in the window, or all if none does."""
        if group != FIT or "fp" not in kinds:
            return choices
        block = self.block
        target, tolerance = block["filter.fp_khz"] * 1e3, block["filter.fp_tolerance"]
        kept = []
        for updates in choices:
            try:
                changed = self.apply(sizes, updates)
                fp = response(block, self.evaluator.operating(changed, "tt_27c"), extracted=True).fp()
            except (OutOfTable, DesignError):
                continue
            if abs(fp / target - 1) <= tolerance:
                kept.append(updates)
        return kept or choices

    def check(self, sizes, only=None, group=None, every=False):
        self.checks += 1
        return self.evaluator.shortfalls(sizes, only, group, every)

    def describe(self, group, chosen, cost):
        if group == "VCG stack":
            return f"M18 of {chosen['m18'].fingers} and M19 of {chosen['m19'].fingers} fingers"
        device = next(iter(chosen.values()))
        return (f"{device.width:g} um fingers, L = {device.length:g} um, {device.fingers} fingers, "
                f"{math.sqrt(cost) * 1e9:.2f} nA rms of its own")

    def score(self, sizes):
        """The output noise of a design at tt and 27 C, by which the designs of several starts are ranked."""
        nominal, _ = self.nominal(sizes)
        return noise.total(self.evaluator.noise(sizes, nominal))

    def noise_floor(self, group, costs):
        """Refuse a noise budget that the quietest candidate of one group misses on its own."""
        costs = [value for value in costs if value is not None]
        bound = self.block["budgets.noise"] * self.block.limits["output_noise.max"]
        if costs and math.sqrt(min(costs)) * 1e9 > bound:
            shortfall = search.at_most(f"output noise of the {group} alone", math.sqrt(min(costs)) * 1e9, bound,
                                       "nA", "noise")
            raise search.Infeasible(f"{shortfall} (short by {100 * shortfall.fraction:.1f}%), at the least-noise "
                                    f"size of the group", shortfall, kind="noise")

    # The bias

    def rules(self):
        block = self.block
        return (block["bias.resistor_width"], *block["bias.segment_um"], int(block["bias.segments"]))

    def vb_resistor(self, sizes):
        """R2 and C2 for the VB corner of the block, with the gates of M4 and M5 at tt and 27 C.

        C2 keeps at least the units of [drawn], and takes more only where R2 would need more
        segments than the block allows.
        """
        block = self.block
        nominal = self.evaluator.operating(sizes, "tt_27c")
        unit = mim_unit("tt", sizes["c2_w"], sizes["c2_l"])
        gates = nominal.vb_gates()
        least = int(block.sizes["c2_count"])
        for units in range(least, least + MOST_C2_UNITS + 1):
            try:
                count, length = bias.vb_resistor(block["bias.vb_corner_khz"] * 1e3, units * unit + gates, self.rules())
            except bias.BiasError as error:
                if "more than" not in str(error):
                    raise
                continue
            return {"r2_w": block["bias.resistor_width"], "r2_l": length, "r2_count": count, "c2_count": units}
        raise bias.BiasError(f"the VB low-pass of {block['bias.vb_corner_khz']:g} kHz needs more than "
                             f"{least + MOST_C2_UNITS} units of C2 beside {int(block['bias.segments'])} segments of R2")

    def bias_plan(self):
        """The copy ratio of the tail to the PTAT current, and that current at tt and 27 C.

        The bias may draw `bias.current_ua` in its branches, so the tail takes the least whole
        number of M11's units that keeps the PTAT current within it.
        """
        block = self.block
        tail = block["filter.input_peak_ua"] * 1e-6 / (2 * block["topology.modulation"])
        share = block["bias.current_ua"] * 1e-6
        ratio = math.ceil(BRANCHES * tail / share * (1 - 1e-9))
        return ratio, tail / ratio

    def size_bias(self, sizes, ratio, fingers):
        """The sizes with M14 of `ratio` units, PMOS copies of `fingers` and R1 for the planned PTAT current."""
        sizes = {**sizes, **{f"{name}_nf": fingers for name in COPIES}}
        core, changed = bias.size_core(self.library, sizes, self.target, int(ratio), self.rules()[1:],
                                       self.block["supply.vdd"], self.composition)
        return core, changed

    def first_bias(self, sizes):
        """The bias with the PMOS copies at the largest count and M14 at the largest count that R1 can be drawn for."""
        block = self.block
        failures = []
        for ratio in reversed(block["bias.ratios"]):
            try:
                return self.size_bias(sizes, ratio, int(block["bias.copy_fingers"][-1]))
            except bias.BiasError as error:
                failures.append(f"M14 of {int(ratio)} units: {error}")
        raise bias.BiasError("no count of M14's units gives an R1 that can be drawn (" + "; ".join(failures) + ")")

    def composition_line(self):
        found = self.composition
        parts = [f"{100 * share:.1f}% {bias.short_name(material)} ({1e6 * value:.0f} ppm/K)"
                 for material, share, value in zip(found.materials, found.shares, found.coefficients)]
        return f"bias: R1 is {' and '.join(parts)}, {1e6 * found.coefficient():.0f} ppm/K at 27 C"

    def bias_line(self, core):
        return (f"bias: M14 of {core.ratio} units, R1 {core.r1_text()}, m {core.slope_table:.3f} "
                f"from M14's table and {core.slope_solved:.3f} solved, PTAT current {1e6 * core.current:.4f} uA")

    def choose_bias(self, sizes):
        """The PTAT core and PMOS copies of least gate area with which the design meets every constraint.

        Both set the share of the bias in sigma(fp)/fp, so the core is sized with the largest of
        each and the bias then shrinks as far as the budget allows.
        """
        block = self.block

        def area(choice):
            ratio, fingers = choice
            core = sizes["m13_w"] * sizes["m13_l"] * sizes["m13_nf"] * (1 + ratio)
            return core + len(COPIES) * fingers * sizes["m16_w"] * sizes["m16_l"]

        choices = sorted(((int(ratio), int(fingers)) for ratio in block["bias.ratios"]
                          for fingers in block["bias.copy_fingers"]), key=lambda choice: (area(choice), choice))
        for ratio, fingers in choices:
            try:
                core, changed = self.size_bias(sizes, ratio, fingers)
            except bias.BiasError as error:
                self.report(f"bias: M14 of {ratio} units and copies of {fingers} fingers cannot be drawn, "
                            f"because {error}")
                continue
            missing = search.worst(self.check(changed))
            if missing.met:
                self.report(self.bias_line(core) + f", PMOS copies of {fingers} fingers, {area((ratio, fingers)):.0f} "
                            f"um2 of gate, the least that meets every constraint")
                return changed
            self.report(f"bias: M14 of {ratio} units and copies of {fingers} fingers miss as {missing}")
        return sizes

    def check_supply(self, sizes):
        """Refuse a tail and bias whose supply current at 125 C is past the budget before any search."""
        supply = max(self.evaluator.supply_hot(sizes, self.evaluator.operating(sizes, "tt_27c")).values()) * 1e6
        bound = self.block["budgets.supply"] * self.block.limits["supply_current.max"]
        if supply > bound:
            shortfall = search.at_most("supply current at 125 C with low R", supply, bound, "uA", "supply")
            raise search.Infeasible(f"the tail and the bias draw too much: {shortfall} "
                                    f"(short by {100 * shortfall.fraction:.1f}%)", shortfall, kind="supply")
        return supply

    def core_plan(self, core):
        """The copy ratio of a kept core's tail, and the PTAT current that gives the tail its current."""
        block = self.block
        unit = (core["m5_w"] * core["m5_nf"]) / (core["m11_w"] * core["m11_nf"])
        if (core["m5_w"], core["m5_l"]) != (core["m11_w"], core["m11_l"]) or unit != int(unit):
            raise DesignError(f"M5 must be a whole number of M11's fingers, not {unit:g} of them")
        tail = block["filter.input_peak_ua"] * 1e-6 / (2 * block["topology.modulation"])
        target = tail / unit
        if BRANCHES * target > block["bias.current_ua"] * 1e-6:
            shortfall = search.at_most("current of the bias branches at tt_27c", BRANCHES * target * 1e6,
                                       block["bias.current_ua"], "uA", "supply")
            raise search.Infeasible(f"the core's copy ratio of {unit:g} asks for {shortfall}", shortfall, kind="supply")
        return int(unit), target, tail

    def size_bias_only(self):
        """The bias of the block around the core of its core file: R1, n, the PMOS copies, R2 and C2."""
        block = self.block
        sizes = {**block.sizes, **block.core}
        unit, self.target, tail = self.core_plan(block.core)
        self.report(f"bias: the core keeps its tail of {unit:g} of M11's units, so the PTAT current is "
                    f"{1e6 * self.target:.4f} uA for {1e6 * tail:.2f} uA in M5, and the bias branches draw "
                    f"{1e6 * BRANCHES * self.target:.3f} uA")
        core, sizes = self.first_bias(sizes)
        sizes.update(self.vb_resistor(sizes))
        self.report(f"bias: R2 {sizes['r2_count']} x {sizes['r2_l']:g} um with {sizes['c2_count']} units of C2 "
                    f"for a VB corner of {block['bias.vb_corner_khz']:g} kHz")
        self.check_supply(sizes)

        # R1 is trimmed to the same PTAT current for every bias choice, so none can move the core's fp
        missing = search.worst(self.check(sizes, only=("fp",)))
        if not missing.met:
            raise search.Infeasible(f"the kept core misses as {missing} (short by {100 * missing.fraction:.2f}%), "
                                    f"and the bias cannot move fp", missing, kind="fp")
        return self.choose_bias(sizes)

    # The core

    def bias_start(self):
        """The bias for the tail, with M14 and the PMOS copies at the largest counts of the block.

        They take the least gate area that meets every constraint once the core is sized.
        """
        block = self.block
        sizes = dict(block.sizes)
        sizes.update({"m4_count": block["topology.m4_per_m5"], "m9_count": block["topology.m9_per_m8"]})
        unit, self.target = self.bias_plan()
        core, sizes = self.first_bias(sizes)
        self.report(f"bias: {unit} of M11's units in the tail for {1e6 * self.target * unit:.2f} uA, "
                    f"PTAT current {1e6 * self.target:.4f} uA, {BRANCHES} branches of the bias "
                    f"{1e6 * BRANCHES * self.target:.3f} uA")
        self.report(self.bias_line(core))
        return sizes, unit

    def start(self, sizes, unit, start):
        """A first design of the core: every group at one gm/ID, length and finger width of the start."""
        block = self.block
        ptat = bias.ptat(self.library, sizes, "tt", 27.0, block["supply.vdd"])
        sizes = dict(sizes)
        guesses = {"m0": (1.0, 0.9), "m1": (1.0, 0.9), "m2": (1.3, 0.0), "m3": (1.3, 0.0), "m6": (1.1, 0.0),
                   "m7": (1.1, 0.0), "m8": (1.3, 0.0), "m9": (1.3, 0.0)}
        length = start["length"]
        for name, (vds, vsb) in guesses.items():
            kind = CORE[name][0]
            width = start_width(block, kind, start["width"])
            table = self.library.table(kind, "tt", 27.0, width, length, True)
            low, high = table.range(length, vds, vsb)
            gm_id = min(max(start["gm_id"], low), high)
            density = table.at(gm_id, length, vds, vsb).id_per_um
            count = min(fingers(unit * ptat.current, density, width), int(block["search.most_fingers"]))
            sizes.update({f"{name}_w": width, f"{name}_l": length, f"{name}_nf": count})
        tail_width = start_width(block, "nfet", start["width"])
        for name, count in (("m4", unit), ("m5", unit), ("m11", 1)):
            sizes.update({f"{name}_w": tail_width, f"{name}_l": length, f"{name}_nf": count})
        sizes.update(self.vb_resistor(sizes))
        return sizes

    def size(self):
        self.check_target()
        if self.block.core is not None:
            sizes = self.size_bias_only()
            missing = search.worst(self.check(sizes))
            if not missing.met:
                raise search.Infeasible(f"the sized bias misses as {missing} (short by {100 * missing.fraction:.2f}%)",
                                        missing, kind=missing.kind)
            return sizes
        self.check_grid()
        sizes, unit = self.bias_start()
        self.report(f"the tail is {unit} fingers of M11's unit, for a modulation index of at most "
                    f"{self.block['topology.modulation']:g}")
        starts = {start_name(start): self.start(sizes, unit, start) for start in self.block["search.starts"]}
        self.check_supply(next(iter(starts.values())))
        finder = search.Search(self, int(self.block["search.passes"]), int(self.block["search.checks"]), self.report)
        sizes, self.reached = finder.run(starts)
        sizes = self.choose_bias(sizes)
        missing = search.worst(self.check(sizes))
        if not missing.met:
            raise search.Infeasible(f"the sized design misses as {missing} (short by {100 * missing.fraction:.2f}%)",
                                    missing, kind=missing.kind)
        return sizes


def start_width(block, kind, which):
    """The finger width of a start: the narrowest, middle or widest of the search's widths of a kind."""
    choices = widths(block, kind)
    return {"narrowest": choices[0], "middle": choices[len(choices) // 2], "widest": choices[-1]}[which]


def _gains(operating, reply, frequencies):
    """What reaches OUT of a unit noise current in each device."""
    parts = operating.parts
    transfer = reply.transfer(frequencies)
    wideband = 1 / ((1 + 1j * frequencies / reply.d0_pole_hz) * (1 + 1j * frequencies / reply.d3_pole_hz))
    lowpass = 1 / (1 + 1j * frequencies / reply.pole_hz)
    d3_only = 1 / (1 + 1j * frequencies / reply.d3_pole_hz)
    split0, split1 = reply.split
    gm = reply.gm
    gds6, gds3 = operating.small("m6")[1], operating.small("m3")[1]
    mirror3 = gm["m7"] / (gm["m6"] + gds6 + gds3)
    gains = {
        "m0": np.abs((1 - split0) * reply.a * wideband + split1 * 2 * reply.b * lowpass),
        "m1": np.abs(split0 * reply.a * wideband + (1 - split1) * 2 * reply.b * lowpass),
        "m4": np.abs(transfer),
        "m5": np.ones_like(frequencies),
        "m2": np.abs(reply.a * wideband),
        "m3": np.abs(mirror3 * d3_only),
        "m6": np.abs(mirror3 * d3_only),
        "m7": np.ones_like(frequencies),
        "m8": np.abs(2 * reply.b * lowpass),
        "m9": np.ones_like(frequencies),
    }

    # VB reaches M5 directly and M4 through the filter, after the R2 and C2 low-pass
    vb_gain = np.abs(gm["m5"] + parts["m4"].count * gm["m4"] * transfer)
    filter_gain = np.abs(1 / (1 + 1j * frequencies / operating.vb_corner_hz))
    gains["m11"] = vb_gain * filter_gain / operating.small("m11")[0]
    gains["m12"] = gains["m11"]
    gains["r2"] = vb_gain * filter_gain
    return gains
