"""Lookup in the gm/ID tables"""

import dataclasses
import json
import math
import pathlib
import zipfile

import numpy as np

from . import tables
from .tables import ARRAYS, FORMAT, TableError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Below 0.1 nA/um the drain current is set by junction leakage rather than the channel, and
# gm/ID there no longer describes the device, so these points are left out of every lookup.
CURRENT_FLOOR = 1e-10
NOISE = ("log_white", "log_flicker", "log_flicker_high")


class OutOfTable(ValueError):
    """A request that lies outside what the table holds."""

    def __init__(self, message, low, high):
        super().__init__(message)
        self.low = low
        self.high = high


@dataclasses.dataclass(frozen=True)
class Point:
    """One bias point of a device, per micron of width and per microamp of drain current.

    Voltages are magnitudes, so a pfet reads like an nfet. `white_per_ua` is the thermal
    drain-current noise density and `flicker_per_ua` the 1/f density at `flicker_frequency`,
    both in A^2/Hz per uA of drain current. The drain-current noise density of a device that
    carries I uA is then I * (white_per_ua + flicker_per_ua * (flicker_frequency / f) ** flicker_slope).
    `gamma` is the thermal density over 4kT*gm. The noise fields are NaN where the table holds
    no noise (outside saturation), and `saturated` is then False.
    """

    device: str
    gm_id: float
    length: float
    vds: float
    vsb: float
    vgs: float
    id_per_um: float
    gm_gds: float
    ft: float
    vdsat: float
    gmbs_gm: float
    cgd_cgg: float
    cdg_cgg: float
    cgdo_cgg: float
    white_per_ua: float
    flicker_per_ua: float
    flicker_frequency: float
    flicker_slope: float
    gamma: float
    saturated: bool

    def noise_per_ua(self, frequency):
        """Drain-current noise density at `frequency` in A^2/Hz per uA of drain current."""
        return self.white_per_ua + self.flicker_per_ua * (self.flicker_frequency / frequency) ** self.flicker_slope


class Curve:
    """One VGS sweep of the table, cut to the branch where gm/ID falls with VGS."""

    def __init__(self, table, where, weak=False):
        current = table.arrays["id"][where]
        gm = table.arrays["gm"][where]
        usable = np.isfinite(current) & np.isfinite(gm) & (current >= CURRENT_FLOOR) & (gm > 0)
        ratio = np.where(usable, gm / np.where(usable, current, 1.0), np.nan)

        # walk down from the top of the sweep while gm/ID keeps rising
        top = len(ratio) - 1
        while top > 0 and usable[top - 1] and ratio[top - 1] > ratio[top]:
            top -= 1
        if not usable[top] or top == len(ratio) - 1:
            self.vgs = None
            return

        # A device held at a current, such as a PTAT core, may sit below the peak of gm/ID, so
        # that branch goes on down while the current keeps falling.
        if weak:
            while top > 0 and usable[top - 1] and current[top - 1] < current[top]:
                top -= 1
        branch = slice(top, None)
        self.vgs = table.vgs[branch]
        self.gm_id = ratio[branch]
        self.log_current = np.log(current[branch])
        self.log_gds = np.log(table.arrays["gds"][where][branch] / current[branch])
        self.log_cgg = np.log(table.arrays["cgg"][where][branch] / current[branch])
        self.gmbs = table.arrays["gmbs"][where][branch] / current[branch]
        cgg = table.arrays["cgg"][where][branch]
        self.cgd = table.arrays["cgd"][where][branch] / cgg
        self.cdg = table.arrays["cdg"][where][branch] / cgg
        self.cgdo = table.arrays["cgdo"][where][branch] / cgg
        self.vdsat = table.arrays["vdsat"][where][branch]
        with np.errstate(invalid="ignore", divide="ignore"):
            high = table.arrays["noise_high"][where][branch]
            flicker_high = table.arrays["flicker_high"][where][branch]
            self.log_white = np.log((high - flicker_high) / current[branch])
            self.log_flicker = np.log(table.arrays["flicker_low"][where][branch] / current[branch])
            self.log_flicker_high = np.log(flicker_high / current[branch])
        self.slopes = {name: _pchip_slopes(self.vgs, getattr(self, name)).tolist()
                       for name in ("gm_id", "log_gds", "log_cgg", "gmbs", "cgd", "cdg", "cgdo", "vdsat")}

        # plain lists for the point-by-point arithmetic, which numpy scalars slow down
        self.lists = {name: getattr(self, name).tolist()
                      for name in ("vgs", "gm_id", "log_current", "log_gds", "log_cgg", "gmbs", "cgd", "cdg", "cgdo",
                                   "vdsat",
                                   "log_white", "log_flicker", "log_flicker_high")}

    @property
    def range(self):
        return (float(self.gm_id[-1]), float(self.gm_id[0]))

    def at(self, gm_id):
        """Quantities at the VGS where gm/ID equals `gm_id`, which must lie on the branch."""
        index = int(np.searchsorted(-self.gm_id, -gm_id, side="right")) - 1
        index = min(max(index, 0), len(self.vgs) - 2)
        low, high = self.vgs[index], self.vgs[index + 1]

        # solve for VGS on the monotone cubic through gm/ID
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self._cubic("gm_id", index, middle) > gm_id:
                low = middle
            else:
                high = middle
        return self._values(index, 0.5 * (low + high))

    @property
    def current_range(self):
        return (float(self.log_current[0]), float(self.log_current[-1]))

    def at_current(self, log_current):
        """Quantities at the VGS where ln ID (A/um) equals `log_current`, which must lie on the branch."""
        index = int(np.searchsorted(self.log_current, log_current, side="right")) - 1
        index = min(max(index, 0), len(self.vgs) - 2)
        low, high = self.vgs[index], self.vgs[index + 1]

        # solve for VGS on the cubic of ln ID, which rises with VGS: Newton steps kept inside
        # the bracket, and a halving wherever a step would leave it
        vgs = 0.5 * (low + high)
        for _ in range(60):
            error = self._log_current(index, vgs) - log_current
            if abs(error) < 1e-13 or high - low < 1e-12:
                break
            if error < 0:
                low = vgs
            else:
                high = vgs
            slope = self._log_current_slope(index, vgs)
            step = vgs - error / slope if slope > 0 else math.nan
            vgs = step if low < step < high else 0.5 * (low + high)
        values = self._values(index, vgs)
        values["gm_id"] = self._cubic("gm_id", index, values["vgs"])
        return values

    def at_vgs(self, vgs):
        """Quantities at a gate voltage, which must lie on the branch."""
        index = int(np.searchsorted(self.vgs, vgs, side="right")) - 1
        index = min(max(index, 0), len(self.vgs) - 2)
        values = self._values(index, vgs)
        values["gm_id"] = self._cubic("gm_id", index, vgs)
        return values

    def _log_current(self, index, vgs):
        # follow ln ID on the cubic whose slopes are gm/ID
        grid, current, gm_id = self.lists["vgs"], self.lists["log_current"], self.lists["gm_id"]
        width = grid[index + 1] - grid[index]
        s = (vgs - grid[index]) / width
        return (_h00(s) * current[index] + _h10(s) * width * gm_id[index]
                + _h01(s) * current[index + 1] + _h11(s) * width * gm_id[index + 1])

    def _log_current_slope(self, index, vgs):
        # the derivative of that cubic in VGS
        grid, current, gm_id = self.lists["vgs"], self.lists["log_current"], self.lists["gm_id"]
        width = grid[index + 1] - grid[index]
        s = (vgs - grid[index]) / width
        return ((6 * s * s - 6 * s) * (current[index] - current[index + 1]) / width
                + (3 * s * s - 4 * s + 1) * gm_id[index] + (3 * s * s - 2 * s) * gm_id[index + 1])

    def _values(self, index, vgs):
        # interpolate noise per microamp on a straight line in its logarithm, since it is smooth in VGS
        grid = self.lists["vgs"]
        s = (vgs - grid[index]) / (grid[index + 1] - grid[index])
        values = {
            "vgs": vgs,
            "log_current": self._log_current(index, vgs),
            "log_gds": self._cubic("log_gds", index, vgs),
            "log_cgg": self._cubic("log_cgg", index, vgs),
            "gmbs": self._cubic("gmbs", index, vgs),
            "cgd": self._cubic("cgd", index, vgs),
            "cdg": self._cubic("cdg", index, vgs),
            "cgdo": self._cubic("cgdo", index, vgs),
            "vdsat": self._cubic("vdsat", index, vgs),
        }
        for name in ("log_white", "log_flicker", "log_flicker_high"):
            array = self.lists[name]
            values[name] = array[index] + s * (array[index + 1] - array[index])
        return values

    def _cubic(self, name, index, vgs):
        values = self.lists[name]
        slopes = self.slopes[name]
        grid = self.lists["vgs"]
        width = grid[index + 1] - grid[index]
        s = (vgs - grid[index]) / width
        return (_h00(s) * values[index] + _h10(s) * width * slopes[index]
                + _h01(s) * values[index + 1] + _h11(s) * width * slopes[index + 1])


class Table:
    """A gm/ID table of one device at one corner and temperature."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            named = tables.parse_name(self.path.name)
            builds = f"; `{tables.build_command(*named, self.path.parent)}` builds it" if named else ""
            raise TableError(f"no table file {self.path}{builds}")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                contents = {name: data[name] for name in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{self.path} is not a readable table ({error})") from None

        # check the format first, since a table of another format lacks arrays that this one has
        if "meta" not in contents:
            raise TableError(f"{self.path} is not a table: it has no meta")
        try:
            self.meta = json.loads(str(contents["meta"]))
        except ValueError:
            raise TableError(f"{self.path} has garbled metadata") from None
        if not isinstance(self.meta, dict) or self.meta.get("format") != FORMAT:
            found = self.meta.get("format") if isinstance(self.meta, dict) else None
            raise TableError(f"{self.path} has table format {found}, this tool reads {FORMAT}; "
                             "rebuild it with `whichwidth tables`")
        missing = [name for name in ("length", "vds", "vsb", "vgs", *ARRAYS) if name not in contents]
        if missing:
            raise TableError(f"{self.path} is not a table: it has no {', '.join(missing)}")
        self.lengths = np.asarray(contents["length"], dtype=float)
        self.vds = np.asarray(contents["vds"], dtype=float)
        self.vsb = np.asarray(contents["vsb"], dtype=float)
        self.vgs = np.asarray(contents["vgs"], dtype=float)
        shape = (len(self.lengths), len(self.vds), len(self.vsb), len(self.vgs))
        self.arrays = {}
        for name in ARRAYS:
            array = np.asarray(contents[name], dtype=float)
            if array.shape != shape:
                raise TableError(f"{self.path} is garbled: {name} has shape {array.shape}, the axes give {shape}")
            self.arrays[name] = array
        for name, axis in (("length", self.lengths), ("vds", self.vds), ("vsb", self.vsb), ("vgs", self.vgs)):
            if len(axis) == 0 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"{self.path} is garbled: its {name} axis does not rise")
        try:
            self.device = self.meta["device"]
            self.corner = self.meta["corner"]
            self.temperature = float(self.meta["temperature"])
            self.low_frequency = float(self.meta["sweep"]["low_frequency"])
            self.high_frequency = float(self.meta["sweep"]["high_frequency"])
            self.margin = float(self.meta["sweep"]["margin"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{self.path} has incomplete metadata") from None
        self.curves = {}

    def __repr__(self):
        return f"Table({self.device} {self.corner} {self.temperature:g} C, {self.path})"

    def curve(self, where, weak=False):
        if (where, weak) not in self.curves:
            self.curves[(where, weak)] = Curve(self, where, weak)
        return self.curves[(where, weak)]

    def weights(self, length, vds, vsb):
        """The grid nodes around a request and their weights."""
        per_axis = []
        for name, value, axis, unit, logarithmic in (("L", length, self.lengths, "um", True),
                                                     ("VDS", vds, self.vds, "V", False),
                                                     ("VSB", vsb, self.vsb, "V", False)):
            low, high = axis[0], axis[-1]
            tolerance = 1e-9 * max(1.0, abs(high))
            if not (low - tolerance <= value <= high + tolerance):
                raise OutOfTable(f"{name} = {value:g} {unit} is outside the {self.device} table "
                                 f"({self.corner} {self.temperature:g} C), which covers {name} "
                                 f"{low:g} to {high:g} {unit}", low, high)
            index = int(np.searchsorted(axis, value, side="right")) - 1
            index = min(max(index, 0), len(axis) - 1)
            if abs(value - axis[index]) <= tolerance or index == len(axis) - 1:
                per_axis.append([(index, 1.0)])
                continue
            if logarithmic:
                fraction = math.log(value / axis[index]) / math.log(axis[index + 1] / axis[index])
            else:
                fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
            per_axis.append([(index, 1.0 - fraction), (index + 1, fraction)])
        nodes = []
        for length_index, length_weight in per_axis[0]:
            for vds_index, vds_weight in per_axis[1]:
                for vsb_index, vsb_weight in per_axis[2]:
                    weight = length_weight * vds_weight * vsb_weight
                    if weight > 0:
                        nodes.append(((length_index, vds_index, vsb_index), weight))
        return nodes

    def range(self, length, vds, vsb=0.0):
        """The gm/ID range (1/V) that the table reaches at this length and bias."""
        low, high = -math.inf, math.inf
        for where, _ in self.weights(length, vds, vsb):
            curve = self.curve(where)
            if curve.vgs is None:
                return (math.nan, math.nan)
            low = max(low, curve.range[0])
            high = min(high, curve.range[1])
        return (low, high)

    def at(self, gm_id, length, vds, vsb=0.0):
        """The device at gm/ID (1/V), L (um), VDS and VSB (V, magnitudes).

        Between swept values the table is interpolated, L in its logarithm. The kit's length bins
        make gm/gds step between swept lengths, so a length that a design uses should be swept.
        """
        nodes = self.weights(length, vds, vsb)
        low, high = self.range(length, vds, vsb)
        if not (low <= gm_id <= high):
            reach = "nothing" if math.isnan(low) else f"{low:.3g} to {high:.3g} /V"
            raise self._outside(f"gm/ID = {gm_id:g} /V", reach, length, vds, vsb, low, high)

        # blend the nodes, positive figures in their logarithm
        total = self._blend(nodes, lambda where: self.curve(where).at(gm_id), vds)
        return self._point(total, gm_id, length, vds, vsb)

    def _outside(self, what, reach, length, vds, vsb, low, high):
        return OutOfTable(f"{what} is outside the {self.device} table ({self.corner} {self.temperature:g} C) at "
                          f"L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V, which reaches {reach}", low, high)

    def _blend(self, nodes, solve, vds):
        """Blend the nodes' figures, the noise only from the nodes that hold it.

        A grid node below the request in VDS may lie outside saturation and hold no noise while the
        request is saturated, so the noise is taken from the other nodes, whose noise per microamp
        hardly moves with VDS. A request within the sweep's margin of VDSAT has none.
        """
        total, noisy, held = {}, {}, 0.0
        for where, weight in nodes:
            values = solve(where)
            for name, value in values.items():
                if name not in NOISE:
                    total[name] = total.get(name, 0.0) + weight * value
            if all(math.isfinite(values[name]) for name in NOISE):
                held += weight
                for name in NOISE:
                    noisy[name] = noisy.get(name, 0.0) + weight * values[name]
        saturated = held > 0 and vds - total["vdsat"] >= self.margin
        for name in NOISE:
            total[name] = noisy[name] / held if saturated else math.nan
        return total

    def at_current(self, id_per_um, length, vds, vsb=0.0):
        """The device that carries `id_per_um` (A/um) at L (um), VDS and VSB (V, magnitudes).

        The inverse of `at`, for a device whose width and current are both fixed. The grid nodes
        are blended at equal current density, so gm/ID is interpolated like every other figure.
        """
        nodes = self.weights(length, vds, vsb)
        if not (math.isfinite(id_per_um) and id_per_um > 0):
            raise OutOfTable(f"a drain current of {id_per_um:g} A/um is not a current", math.nan, math.nan)
        log_current = math.log(id_per_um)
        low, high = self._reach(nodes, lambda curve: curve.current_range)
        if not (low <= log_current <= high):
            reach = "nothing" if math.isnan(low) else f"{math.exp(low):.3g} to {math.exp(high):.3g} A/um"
            raise self._outside(f"ID = {id_per_um:.4g} A/um", reach, length, vds, vsb, low, high)
        total = self._blend(nodes, lambda where: self.curve(where, weak=True).at_current(log_current), vds)
        return self._point(total, total["gm_id"], length, vds, vsb)

    def _reach(self, nodes, bounds):
        """The range that the weak-inversion curve of every node reaches, NaN where one reaches nothing."""
        low, high = -math.inf, math.inf
        for where, _ in nodes:
            curve = self.curve(where, weak=True)
            if curve.vgs is None:
                return math.nan, math.nan
            first, last = bounds(curve)
            low, high = max(low, first), min(high, last)
        return low, high

    def at_vgs(self, vgs, length, vds, vsb=0.0):
        """The device at a gate voltage (V, magnitude), for a copy whose gate another device sets."""
        nodes = self.weights(length, vds, vsb)
        low, high = self._reach(nodes, lambda curve: (float(curve.vgs[0]), float(curve.vgs[-1])))
        if not (low <= vgs <= high):
            reach = "nothing" if math.isnan(low) else f"VGS {low:.3g} to {high:.3g} V"
            raise self._outside(f"VGS = {vgs:.4g} V", reach, length, vds, vsb, low, high)
        total = self._blend(nodes, lambda where: self.curve(where, weak=True).at_vgs(vgs), vds)
        return self._point(total, total["gm_id"], length, vds, vsb)

    def _point(self, total, gm_id, length, vds, vsb):
        current = math.exp(total["log_current"])
        thermal = math.exp(total["log_white"]) if math.isfinite(total["log_white"]) else math.nan
        flicker = math.exp(total["log_flicker"]) if math.isfinite(total["log_flicker"]) else math.nan
        flicker_high = math.exp(total["log_flicker_high"]) if math.isfinite(total["log_flicker_high"]) else math.nan
        saturated = all(math.isfinite(value) for value in (thermal, flicker, flicker_high))
        slope = math.log(flicker / flicker_high) / math.log(self.high_frequency / self.low_frequency) \
            if saturated else math.nan
        kt = BOLTZMANN * (self.temperature + KELVIN)
        return Point(
            device=self.device,
            gm_id=float(gm_id),
            length=float(length),
            vds=float(vds),
            vsb=float(vsb),
            vgs=float(total["vgs"]),
            id_per_um=current,
            gm_gds=float(gm_id / math.exp(total["log_gds"])),
            ft=float(gm_id / math.exp(total["log_cgg"]) / (2 * math.pi)),
            vdsat=float(total["vdsat"]),
            gmbs_gm=float(total["gmbs"] / gm_id),
            cgd_cgg=float(total["cgd"]),
            cdg_cgg=float(total["cdg"]),
            cgdo_cgg=float(total["cgdo"]),
            white_per_ua=thermal * 1e-6,
            flicker_per_ua=flicker * 1e-6,
            flicker_frequency=self.low_frequency,
            flicker_slope=float(slope),
            gamma=float(thermal / (4 * kt * gm_id)),
            saturated=saturated,
        )


def load(path):
    return Table(path)


def find(device, corner, temperature, folder="build/tables", sweep=None):
    """The table of a device at a corner and temperature from a folder of built tables."""
    path = pathlib.Path(folder) / tables.table_name(device, corner, temperature, sweep)
    if not path.is_file():
        fingers = "" if sweep is None or sweep.name in tables.SWEEPS else f" with {sweep.width:g} um fingers"
        raise TableError(f"no table for {device} at {corner} {temperature:g} C{fingers} in {folder}; "
                         f"`{tables.build_command(device, corner, temperature, sweep, folder)}` builds it")
    table = Table(path)

    # refuse a file that holds another device, corner or temperature than its name says
    if (table.device, table.corner, table.temperature) != (device, corner, float(temperature)):
        raise TableError(f"{path} holds {table.device} at {table.corner} {table.temperature:g} C, not {device} at "
                         f"{corner} {float(temperature):g} C; `{tables.build_command(device, corner, temperature, sweep, folder)}` "
                         "builds it")
    return table


# Cubic Hermite pieces

def _h00(s):
    return (1 + 2 * s) * (1 - s) ** 2


def _h10(s):
    return s * (1 - s) ** 2


def _h01(s):
    return s * s * (3 - 2 * s)


def _h11(s):
    return s * s * (s - 1)


def _pchip_slopes(x, y):
    """Slopes of the monotone cubic through the points (Fritsch and Carlson)."""
    width = np.diff(x)
    secant = np.diff(y) / width
    slopes = np.zeros_like(y)
    if len(y) < 3:
        slopes[:] = secant[0] if len(secant) else 0.0
        return slopes
    same_sign = secant[:-1] * secant[1:] > 0
    w1 = 2 * width[1:] + width[:-1]
    w2 = width[1:] + 2 * width[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (w1 + w2) / (w1 / secant[:-1] + w2 / secant[1:])
    slopes[1:-1] = np.where(same_sign, mean, 0.0)
    slopes[0] = _edge_slope(width[0], width[1], secant[0], secant[1])
    slopes[-1] = _edge_slope(width[-1], width[-2], secant[-1], secant[-2])
    return np.where(np.isfinite(slopes), slopes, 0.0)


def _edge_slope(width0, width1, secant0, secant1):
    slope = ((2 * width0 + width1) * secant0 - width0 * secant1) / (width0 + width1)
    if np.sign(slope) != np.sign(secant0):
        return 0.0
    if np.sign(secant0) != np.sign(secant1) and abs(slope) > abs(3 * secant0):
        return 3 * secant0
    return slope
