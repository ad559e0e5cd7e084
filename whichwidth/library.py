"""Tables that a block's devices read"""

import copy
import dataclasses
import re

from . import kit, lookup, tables

# Progress lines of each sweep, which a sizing run leaves out
PROGRESS = re.compile(r"dc sweep \d+ of|noise analyses so far")
# Operating points that a library keeps before it starts afresh, about 1 kB each
POINTS_KEPT = 50000


@dataclasses.dataclass(frozen=True)
class Device:
    """One drawn device: finger width and length in um, fingers, and repeated instances."""

    kind: str
    width: float
    length: float
    fingers: int
    count: int = 1

    @property
    def total_width(self):
        return self.width * self.fingers


class Library:
    """The tables of a design, each swept at the finger width and length that it reads.

    A width in `full_widths` is swept over every length of the full sweep, so a search can read
    it at any of them. Its noise analyses cover every length only at the corners of `full_noise`,
    because they cost several times the dc sweeps. Any other table is swept at the one length
    that the device draws.
    """

    full_noise = {("tt", 27.0)}

    def __init__(self, folder="build/tables", jobs=1, pdk_root=None, report=print, full_widths=None):
        self.folder = folder
        self.jobs = jobs
        self.pdk_root = pdk_root
        self.report = lambda line: None if PROGRESS.search(line) else report(line)
        self.full_widths = full_widths or {"nfet": (tables.FULL.width,), "pfet": (tables.FULL.width,)}
        self.requests = []
        self.loaded = {}
        self.found = {}
        self.digests = {}
        self.fresh = set()
        self.apart = False
        self.points = {}
        self.copies = {}
        self.shifts = {}

    def layout(self):
        """The same tables read as the extracted layout has its devices: every finger an instance of its own.

        Magic writes each finger of the layout as its own device, so the kit's shift of the threshold
        is that of one finger there, which is what the tables hold.
        """
        view = copy.copy(self)
        view.apart = True
        view.points, view.copies, view.shifts = {}, {}, {}
        return view

    def sweep(self, kind, width, length, noise, corner=None, temperature=None):
        full = length in tables.FULL.lengths and width in self.full_widths.get(kind, ())
        if full and (not noise or (corner, None if temperature is None else float(temperature)) in self.full_noise):
            return tables.sized(width, noise=noise)
        return tables.sized(width, [length], noise=noise)

    def need(self, kind, corner, temperature, width, length, noise=False):
        request = (kind, corner, float(temperature), self.sweep(kind, width, length, noise, corner, temperature))
        if request not in self.requests:
            self.requests.append(request)

    def build(self, command="whichwidth"):
        """Build every table asked for that is not built yet."""
        wanted = []
        for kind, corner, temperature, sweep in self.requests:
            if not sweep.noise:
                noisy = tables.sized(sweep.width, None if sweep.lengths == tables.FULL.lengths else sweep.lengths)
                if (self.current(kind, corner, temperature, noisy)
                        or (kind, corner, temperature, noisy) in self.requests):
                    continue
            wanted.append((kind, corner, temperature, sweep))
        tables.ensure(wanted, self.folder, self.jobs, self.pdk_root, self.report, command)
        self.requests = []

    def current(self, kind, corner, temperature, sweep):
        """Whether the folder holds a table as it would be built now, with the kit's digest kept per corner.

        A table found current is taken as current for the rest of the run, because its check reads
        the deck and the kit again.
        """
        key = (kind, corner, float(temperature), sweep)
        if key in self.fresh:
            return True
        if corner not in self.digests:
            self.digests[corner] = tables.kit_digest(tables.kit_root(self.pdk_root), corner)
        if tables.current(self.folder, kind, corner, temperature, sweep, self.pdk_root, self.digests[corner]):
            self.fresh.add(key)
            return True
        return False

    def table(self, kind, corner, temperature, width, length, noise=False):
        """The table of a device; one with noise serves a request without it."""
        key = (kind, corner, float(temperature), float(width), float(length), noise)
        if key not in self.found:
            self.found[key] = self._table(kind, corner, temperature, width, length, noise)
        return self.found[key]

    def _table(self, kind, corner, temperature, width, length, noise):
        choices = [self.sweep(kind, width, length, True, corner, temperature)]
        if not noise:
            choices.append(self.sweep(kind, width, length, False, corner, temperature))
        for sweep in choices:
            key = (kind, corner, float(temperature), sweep)
            if key in self.loaded:
                return self.loaded[key]
            if self.current(kind, corner, temperature, sweep):
                self.loaded[key] = lookup.find(kind, corner, temperature, self.folder, sweep)
                return self.loaded[key]
        return lookup.find(kind, corner, temperature, self.folder, choices[-1])

    def point(self, device, corner, temperature, current, vds, vsb=0.0, noise=False):
        """The operating point of a device that carries `current` (A) in each instance.

        Points are kept by their exact request, because the diodes of the bias and of the core
        repeat their iterations for every design that shares them.
        """
        key = (device, corner, temperature, current, vds, vsb, noise)
        found = self.points.get(key)
        if found is None:
            table = self.table(device.kind, corner, temperature, device.width, device.length, noise)
            found = table.at_current(current / device.total_width, device.length, vds, vsb,
                                     self.shift(device, corner))
            _keep(self.points, key, found)
        return found

    def copy(self, device, corner, temperature, vgs, vds, vsb=0.0, noise=False):
        """The current (A) of each instance and the point of a device whose gate voltage is set elsewhere."""
        key = (device, corner, temperature, vgs, vds, vsb, noise)
        found = self.copies.get(key)
        if found is None:
            table = self.table(device.kind, corner, temperature, device.width, device.length, noise)
            point = table.at_vgs(vgs, device.length, vds, vsb, self.shift(device, corner))
            found = _keep(self.copies, key, (point.id_per_um * device.total_width, point))
        return found

    def shift(self, device, corner):
        """The gate voltage (V, magnitude) that a device of several fingers needs beyond the table's one finger.

        The kit shifts the threshold of each corner by an amount that follows the instance's whole
        width, which a table swept at one finger does not see.
        """
        if self.apart:
            return 0.0
        key = (device.kind, device.width, device.length, device.total_width, corner)
        if key not in self.shifts:
            model = tables.DEVICES[device.kind]
            moved = (kit.vth_shift(corner, model, device.length, device.total_width, self.pdk_root)
                     - kit.vth_shift(corner, model, device.length, device.width, self.pdk_root))
            self.shifts[key] = moved if device.kind == "nfet" else -moved
        return self.shifts[key]


def _keep(kept, key, value):
    # start afresh when full, since a search seldom returns to old requests
    if len(kept) >= POINTS_KEPT:
        kept.clear()
    kept[key] = value
    return value
