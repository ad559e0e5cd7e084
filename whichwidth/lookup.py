"""Lookup in the gm/ID tables"""

import bisect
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
# Substrate current over drain current below which a table's figure is taken as this floor
ISUB_FLOOR = 1e-30

# Figures of a point on a curve, in the order that a curve's solutions hold them
CUBICS = ("log_current", "log_gds", "log_cgg", "gmbs", "cgd", "cdg", "cgdo", "vdsat", "log_isub", "gm_id")
FIELDS = ("vgs", *CUBICS, *NOISE)
GM_ID = CUBICS.index("gm_id")
SMOOTH = len(FIELDS) - len(NOISE)
VDSAT = FIELDS.index("vdsat")
BLENDED_GM_ID = FIELDS.index("gm_id")
# Solutions that each curve keeps before it starts afresh
SOLUTIONS_KEPT = 512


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
    `isub_id` is the substrate current of impact ionisation over the drain current.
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
    isub_id: float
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
    """One VGS sweep of the table, cut to the branch where gm/ID falls with VGS.

    Each segment between swept gate voltages holds its cubics in powers of the fraction s of the
    segment, so that a point costs a few multiplications. The solutions of a curve are kept by
    their exact request, because the iterations of the bias and of the node voltages ask for the
    same current and gate voltage again.
    """

    def __init__(self, table, where, weak=False):
        current = table.arrays["id"][where]
        gm = table.arrays["gm"][where]
        usable = np.isfinite(current) & np.isfinite(gm) & (current >= CURRENT_FLOOR) & (gm > 0)
        ratio = np.where(usable, gm / np.where(usable, current, 1.0), np.nan)
        self.vgs = None
        self.range = self.current_range = self.vgs_range = None

        # walk down from the top of the sweep while gm/ID keeps rising
        top = len(ratio) - 1
        while top > 0 and usable[top - 1] and ratio[top - 1] > ratio[top]:
            top -= 1
        if not usable[top] or top == len(ratio) - 1:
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
        # the substrate current rises about exponentially with VDS, so it is blended in its logarithm
        self.log_isub = np.log(np.maximum(table.arrays["isub"][where][branch] / current[branch], ISUB_FLOOR))
        with np.errstate(invalid="ignore", divide="ignore"):
            high = table.arrays["noise_high"][where][branch]
            flicker_high = table.arrays["flicker_high"][where][branch]
            self.log_white = np.log((high - flicker_high) / current[branch])
            self.log_flicker = np.log(table.arrays["flicker_low"][where][branch] / current[branch])
            self.log_flicker_high = np.log(flicker_high / current[branch])
        self.range = (float(self.gm_id[-1]), float(self.gm_id[0]))
        self.current_range = (float(self.log_current[0]), float(self.log_current[-1]))
        self.vgs_range = (float(self.vgs[0]), float(self.vgs[-1]))

        # fit ln ID with the cubic whose slopes are gm/ID, every other figure with a monotone cubic,
        # and the noise per microamp with a straight line in its logarithm, since it is smooth in VGS
        width = np.diff(self.vgs)
        cubics = [_power_cubic(width, self.log_current, self.gm_id)]
        cubics += [_power_cubic(width, getattr(self, name), _pchip_slopes(self.vgs, getattr(self, name)))
                   for name in CUBICS[1:]]
        self.cubics = np.stack([np.stack(cubic, axis=-1) for cubic in cubics], axis=1)
        with np.errstate(invalid="ignore"):
            self.lines = np.stack([np.stack((getattr(self, name)[:-1], np.diff(getattr(self, name))), axis=-1)
                                   for name in NOISE], axis=1)
        self.currents = self.log_current.tolist()
        self.falling = (-self.gm_id).tolist()
        self.grid = self.vgs.tolist()
        self.last = len(self.grid) - 2
        self.pieces = {}
        self.by_gm_id, self.by_current, self.by_vgs = {}, {}, {}

    def at(self, gm_id):
        """Quantities at the VGS where gm/ID equals `gm_id`, which must lie on the branch."""
        return dict(zip(FIELDS, self.solve(gm_id)))

    def at_current(self, log_current):
        """Quantities at the VGS where ln ID (A/um) equals `log_current`, which must lie on the branch."""
        return dict(zip(FIELDS, self.solve_current(log_current)))

    def at_vgs(self, vgs):
        """Quantities at a gate voltage, which must lie on the branch."""
        return dict(zip(FIELDS, self.solve_vgs(vgs)))

    def solve(self, gm_id):
        """The figures in the order of FIELDS where gm/ID equals `gm_id`."""
        if gm_id in self.by_gm_id:
            return self.by_gm_id[gm_id]
        piece = self._piece(bisect.bisect_right(self.falling, -gm_id) - 1)
        first, second, third, fourth = piece[2][GM_ID]

        # take Newton steps on the falling cubic of gm/ID, from the straight line through the segment
        fall = -(second + third + fourth)
        s = _root(lambda s: gm_id - (first + s * (second + s * (third + s * fourth))),
                  lambda s: -(second + s * (2 * third + 3 * s * fourth)),
                  (first - gm_id) / fall if fall > 0 else 0.5, 1e-12, 1e-12 / piece[1])
        return _keep(self.by_gm_id, gm_id, self._figures(piece, s))

    def solve_current(self, log_current):
        """The figures in the order of FIELDS where ln ID (A/um) equals `log_current`."""
        if log_current in self.by_current:
            return self.by_current[log_current]
        piece = self._piece(bisect.bisect_right(self.currents, log_current) - 1)
        first, second, third, fourth = piece[2][0]

        # take Newton steps on the rising cubic of ln ID, from the straight line through the segment
        target = log_current - first
        rise = second + third + fourth
        s = _root(lambda s: s * (second + s * (third + s * fourth)) - target,
                  lambda s: second + s * (2 * third + 3 * s * fourth),
                  target / rise if rise > 0 else 0.5, 1e-13, 1e-12 / piece[1])
        return _keep(self.by_current, log_current, self._figures(piece, s))

    def solve_vgs(self, vgs):
        """The figures in the order of FIELDS at a gate voltage."""
        if vgs in self.by_vgs:
            return self.by_vgs[vgs]
        piece = self._piece(bisect.bisect_right(self.grid, vgs) - 1)
        return _keep(self.by_vgs, vgs, self._figures(piece, (vgs - piece[0]) / piece[1], vgs))

    def _piece(self, index):
        """The start, width, cubics and lines of one segment, as plain numbers.

        Plain numbers make the arithmetic of one point fast, and only the segments that are read
        are held so, to keep a curve small.
        """
        index = min(max(index, 0), self.last)
        piece = self.pieces.get(index)
        if piece is None:
            piece = self.pieces[index] = (self.grid[index], self.grid[index + 1] - self.grid[index],
                                          tuple(map(tuple, self.cubics[index].tolist())),
                                          tuple(map(tuple, self.lines[index].tolist())))
        return piece

    @staticmethod
    def _figures(piece, s, vgs=None):
        square, cube = s * s, s * s * s
        return (piece[0] + s * piece[1] if vgs is None else vgs,
                *[first + second * s + third * square + fourth * cube for first, second, third, fourth in piece[2]],
                *[start + s * rise for start, rise in piece[3]])

    def _log_current(self, index, vgs):
        # evaluate ln ID on the cubic of one segment
        start, width, cubics, _ = self._piece(index)
        s = (vgs - start) / width
        first, second, third, fourth = cubics[0]
        return first + second * s + third * s * s + fourth * s * s * s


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
        self.axes = [(name, axis.tolist(), unit, logarithmic, 1e-9 * max(1.0, abs(axis[-1])))
                     for name, axis, unit, logarithmic in (("L", self.lengths, "um", True),
                                                           ("VDS", self.vds, "V", False),
                                                           ("VSB", self.vsb, "V", False))]
        self.span = math.log(self.high_frequency / self.low_frequency)
        self.kt = BOLTZMANN * (self.temperature + KELVIN)

    def __repr__(self):
        return f"Table({self.device} {self.corner} {self.temperature:g} C, {self.path})"

    def curve(self, where, weak=False):
        found = self.curves.get((where, weak))
        if found is None:
            found = self.curves[(where, weak)] = Curve(self, where, weak)
        return found

    def weights(self, length, vds, vsb):
        """The grid nodes around a request and their weights."""
        lengths = self._axis(0, length)
        voltages = self._axis(1, vds)
        bodies = self._axis(2, vsb)
        nodes = []
        for length_index, length_weight in lengths:
            for vds_index, vds_weight in voltages:
                for vsb_index, vsb_weight in bodies:
                    weight = length_weight * vds_weight * vsb_weight
                    if weight > 0:
                        nodes.append(((length_index, vds_index, vsb_index), weight))
        return nodes

    def _axis(self, which, value):
        # find the one or two grid values of an axis around a request, L in its logarithm
        name, axis, unit, logarithmic, tolerance = self.axes[which]
        low, high = axis[0], axis[-1]
        if not (low - tolerance <= value <= high + tolerance):
            raise OutOfTable(f"{name} = {value:g} {unit} is outside the {self.device} table "
                             f"({self.corner} {self.temperature:g} C), which covers {name} "
                             f"{low:g} to {high:g} {unit}", low, high)
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 1)
        if abs(value - axis[index]) <= tolerance or index == len(axis) - 1:
            return ((index, 1.0),)
        if logarithmic:
            fraction = math.log(value / axis[index]) / math.log(axis[index + 1] / axis[index])
        else:
            fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return ((index, 1.0 - fraction), (index + 1, fraction))

    def range(self, length, vds, vsb=0.0):
        """The gm/ID range (1/V) that the table reaches at this length and bias."""
        return _reach(self._curves(self.weights(length, vds, vsb), False), "range")

    def _curves(self, nodes, weak):
        return [(self.curve(where, weak), weight) for where, weight in nodes]

    def at(self, gm_id, length, vds, vsb=0.0):
        """The device at gm/ID (1/V), L (um), VDS and VSB (V, magnitudes).

        Between swept values the table is interpolated, L in its logarithm. The kit's length bins
        make gm/gds step between swept lengths, so a length that a design uses should be swept.
        """
        curves = self._curves(self.weights(length, vds, vsb), False)
        low, high = _reach(curves, "range")
        if not (low <= gm_id <= high):
            reach = "nothing" if math.isnan(low) else f"{low:.3g} to {high:.3g} /V"
            raise self._outside(f"gm/ID = {gm_id:g} /V", reach, length, vds, vsb, low, high)

        # blend the nodes, positive figures in their logarithm
        total = self._blend([(curve.solve(gm_id), weight) for curve, weight in curves], vds)
        return self._point(total, gm_id, length, vds, vsb, total[0])

    def _outside(self, what, reach, length, vds, vsb, low, high):
        return OutOfTable(f"{what} is outside the {self.device} table ({self.corner} {self.temperature:g} C) at "
                          f"L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V, which reaches {reach}", low, high)

    def _blend(self, solved, vds):
        """Blend the figures of the nodes, the noise only from the nodes that hold it.

        A grid node below the request in VDS may lie outside saturation and hold no noise while the
        request is saturated, so the noise is taken from the other nodes, whose noise per microamp
        hardly moves with VDS. A request within the sweep's margin of VDSAT has none.
        """
        total, noisy, held = [0.0] * SMOOTH, [0.0] * len(NOISE), 0.0
        for figures, weight in solved:
            total = [part + weight * value for part, value in zip(total, figures)]
            noise = figures[SMOOTH:]
            if math.isfinite(noise[0]) and math.isfinite(noise[1]) and math.isfinite(noise[2]):
                held += weight
                noisy = [part + weight * value for part, value in zip(noisy, noise)]
        if held > 0 and vds - total[VDSAT] >= self.margin:
            return total + [part / held for part in noisy]
        return total + [math.nan] * len(NOISE)

    def at_current(self, id_per_um, length, vds, vsb=0.0, shift=0.0):
        """The device that carries `id_per_um` (A/um) at L (um), VDS and VSB (V, magnitudes).

        The inverse of `at`, for a device whose width and current are both fixed. The grid nodes
        are blended at equal current density, so gm/ID is interpolated like every other figure.
        `shift` (V) adds to the point's VGS, for a threshold that the table does not hold.
        """
        curves = self._curves(self.weights(length, vds, vsb), True)
        if not (math.isfinite(id_per_um) and id_per_um > 0):
            raise OutOfTable(f"a drain current of {id_per_um:g} A/um is not a current", math.nan, math.nan)
        log_current = math.log(id_per_um)
        low, high = _reach(curves, "current_range")
        if not (low <= log_current <= high):
            reach = "nothing" if math.isnan(low) else f"{math.exp(low):.3g} to {math.exp(high):.3g} A/um"
            raise self._outside(f"ID = {id_per_um:.4g} A/um", reach, length, vds, vsb, low, high)
        total = self._blend([(curve.solve_current(log_current), weight) for curve, weight in curves], vds)
        return self._point(total, total[BLENDED_GM_ID], length, vds, vsb, total[0] + shift)

    def at_vgs(self, vgs, length, vds, vsb=0.0, shift=0.0):
        """The device at a gate voltage (V, magnitude), for a copy whose gate another device sets.

        The table is read at `vgs` less `shift` (V), the part of VGS that it does not hold, and the
        point keeps `vgs`.
        """
        curves = self._curves(self.weights(length, vds, vsb), True)
        read = vgs - shift
        low, high = _reach(curves, "vgs_range")
        if not (low <= read <= high):
            reach = "nothing" if math.isnan(low) else f"VGS {low:.3g} to {high:.3g} V"
            raise self._outside(f"VGS = {read:.4g} V", reach, length, vds, vsb, low, high)
        total = self._blend([(curve.solve_vgs(read), weight) for curve, weight in curves], vds)
        return self._point(total, total[BLENDED_GM_ID], length, vds, vsb, vgs)

    def _point(self, total, gm_id, length, vds, vsb, vgs):
        _, log_current, log_gds, log_cgg, gmbs, cgd, cdg, cgdo, vdsat, log_isub, _, *noise = total
        log_white, log_flicker, log_flicker_high = noise
        thermal = math.exp(log_white) if math.isfinite(log_white) else math.nan
        flicker = math.exp(log_flicker) if math.isfinite(log_flicker) else math.nan
        flicker_high = math.exp(log_flicker_high) if math.isfinite(log_flicker_high) else math.nan
        saturated = math.isfinite(thermal) and math.isfinite(flicker) and math.isfinite(flicker_high)
        slope = math.log(flicker / flicker_high) / self.span if saturated else math.nan
        return Point(
            device=self.device,
            gm_id=float(gm_id),
            length=float(length),
            vds=float(vds),
            vsb=float(vsb),
            vgs=float(vgs),
            id_per_um=math.exp(log_current),
            gm_gds=float(gm_id / math.exp(log_gds)),
            ft=float(gm_id / math.exp(log_cgg) / (2 * math.pi)),
            vdsat=float(vdsat),
            gmbs_gm=float(gmbs / gm_id),
            cgd_cgg=float(cgd),
            cdg_cgg=float(cdg),
            cgdo_cgg=float(cgdo),
            isub_id=math.exp(log_isub),
            white_per_ua=thermal * 1e-6,
            flicker_per_ua=flicker * 1e-6,
            flicker_frequency=self.low_frequency,
            flicker_slope=float(slope),
            gamma=float(thermal / (4 * self.kt * gm_id)),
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


# Nodes of a request

def _reach(curves, bounds):
    """The range named `bounds` that every curve reaches, NaN where one reaches nothing."""
    low, high = -math.inf, math.inf
    for curve, _ in curves:
        reach = getattr(curve, bounds)
        if reach is None:
            return math.nan, math.nan
        low, high = max(low, reach[0]), min(high, reach[1])
    return low, high


# Solutions on one segment

def _root(error_of, slope_of, s, tolerance, smallest):
    """The fraction s of a segment where a rising error crosses zero.

    Newton steps are kept inside the bracket, and a halving is taken wherever a step would leave it.
    """
    low, high = 0.0, 1.0
    if not low < s < high:
        s = 0.5
    for _ in range(60):
        error = error_of(s)
        if abs(error) < tolerance or high - low < smallest:
            break
        if error < 0:
            low = s
        else:
            high = s
        slope = slope_of(s)
        step = s - error / slope if slope > 0 else math.nan
        s = step if low < step < high else 0.5 * (low + high)
    return s


def _keep(solutions, key, figures):
    # start afresh when full, since a search seldom returns to old requests
    if len(solutions) >= SOLUTIONS_KEPT:
        solutions.clear()
    solutions[key] = figures
    return figures


# Cubic Hermite pieces

def _power_cubic(width, values, slopes):
    """Coefficients of s^0 to s^3 of the Hermite cubic on each segment, s running from 0 to 1 across it."""
    start, end = values[:-1], values[1:]
    first, last = width * slopes[:-1], width * slopes[1:]
    return start, first, 3 * (end - start) - 2 * first - last, 2 * (start - end) + first + last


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
