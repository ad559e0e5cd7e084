"""Block files"""

import dataclasses
import math
import pathlib
import tomllib

from . import sizes as sizes_file
from . import tables

SECTIONS = {
    "filter": ("fp_khz", "fp_tolerance", "capacitance_pf", "extraction_pf", "input_peak_ua", "output_v", "low_hz", "high_hz"),
    "supply": ("vdd", "lowest_vdd"),
    "topology": ("m9_per_m8", "m4_per_m5", "split", "modulation"),
    "budgets": ("noise", "supply", "mismatch", "gain_db"),
    "headroom": ("margin_v", "corners"),
    "mirrors": ("pole_mhz", "pole_corner", "d0_wiring_ff", "d3_wiring_ff"),
    "search": ("gm_id", "lengths", "nfet_widths", "pfet_widths"),
}
TEXTS = {("headroom", "corners"), ("mirrors", "pole_corner")}
LISTS = {("headroom", "corners"), ("search", "gm_id"), ("search", "lengths"), ("search", "nfet_widths"),
         ("search", "pfet_widths")}
ZERO = {("filter", "extraction_pf"), ("mirrors", "d0_wiring_ff"), ("mirrors", "d3_wiring_ff")}
ROWS = {"fp": ("min", "max"), "gain_flatness": ("max",), "supply_current": ("max",), "output_noise": ("max",),
        "fp_mismatch": ("max",), "thd": ("max",)}


class BlockError(ValueError):
    """A block file that cannot be used."""


@dataclasses.dataclass
class Block:
    name: str
    path: pathlib.Path
    root: pathlib.Path
    sizes_path: pathlib.Path
    sizes: dict
    limits: dict
    corners: dict
    mismatch_corners: list
    values: dict

    def __getitem__(self, key):
        return self.values[key]


def _read_toml(path, what):
    if not path.is_file():
        raise BlockError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlockError(f"{what} {path} is not valid TOML ({error})") from None


def _limits(path):
    """The specification's rows that the block's equations use, and its corners."""
    data = _read_toml(path, "the limits file")
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    limits = {}
    for name, bounds in ROWS.items():
        if name not in rows:
            raise BlockError(f"{path} has no spec row '{name}'")
        for bound in bounds:
            value = rows[name].get(bound)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise BlockError(f"{path}: the row '{name}' has no {bound}")
            limits[f"{name}.{bound}"] = float(value)
    corners = {}
    for corner in data.get("corner", []):
        try:
            corners[corner["name"]] = (corner["process"], float(corner["temp"]), float(corner["vdd"]))
        except (KeyError, TypeError, ValueError):
            raise BlockError(f"{path} has a corner without a name, process, temp and vdd") from None
    if not corners:
        raise BlockError(f"{path} has no corners")
    for name, (process, _, _) in corners.items():
        if process not in tables.CORNERS:
            raise BlockError(f"{path}: the corner {name} has the process '{process}', which the kit's tables "
                             f"do not cover ({', '.join(tables.CORNERS)})")
    spread = rows["fp_mismatch"].get("corners", list(corners))
    if not isinstance(spread, list) or not spread or any(name not in corners for name in spread):
        raise BlockError(f"{path}: the row 'fp_mismatch' names corners that the file does not define")
    return limits, corners, spread


def load(path, root="."):
    """Read and check a block file; its paths are relative to the project's root."""
    path = pathlib.Path(path)
    root = pathlib.Path(root)
    data = _read_toml(path, "the block file")

    # check every section and key
    unknown = set(data) - set(SECTIONS) - {"limits", "sizes"}
    if unknown:
        raise BlockError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("limits", "sizes"):
        if not isinstance(data.get(key), str):
            raise BlockError(f"{path}: '{key}' must name a file")
    values = {}
    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise BlockError(f"{path}: the section [{section}] is missing")
        extra = set(table) - set(keys)
        if extra:
            raise BlockError(f"{path}: [{section}] has unknown keys {', '.join(sorted(extra))}")
        for key in keys:
            if key not in table:
                raise BlockError(f"{path}: [{section}] has no {key}")
            values[f"{section}.{key}"] = _value(path, section, key, table[key])

    # read what the block refers to
    limits, corners, spread = _limits(root / data["limits"])
    sizes_path = root / data["sizes"]
    try:
        sizes = sizes_file.read(sizes_path)
    except sizes_file.SizesError as error:
        raise BlockError(str(error)) from None
    for corner in [*values["headroom.corners"], values["mirrors.pole_corner"]]:
        if corner not in corners:
            raise BlockError(f"{path}: the corner '{corner}' is not in {data['limits']}")
    low, high, step = values["search.gm_id"] if len(values["search.gm_id"]) == 3 else (0, 0, 0)
    if not (0 < low < high and step > 0):
        raise BlockError(f"{path}: [search] gm_id must be [lowest, highest, step] in 1/V")
    if not 0 < values["topology.split"] < 1:
        raise BlockError(f"{path}: [topology] split must lie between 0 and 1")
    return Block(path.stem, path, root, sizes_path, sizes, limits, corners, spread, values)


def _value(path, section, key, value):
    where = f"{path}: [{section}] {key}"
    if (section, key) in LISTS:
        if not isinstance(value, list) or not value:
            raise BlockError(f"{where} must be a list")
        return [_value(path, section, key + "[]", item) if (section, key) not in TEXTS else _text(where, item)
                for item in value]
    if (section, key) in TEXTS:
        return _text(where, value)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BlockError(f"{where} is '{value}', not a number")
    if value < 0 or (value == 0 and (section, key) not in ZERO):
        raise BlockError(f"{where} is {value}, which must be positive")
    return float(value)


def _text(where, value):
    if not isinstance(value, str) or not value:
        raise BlockError(f"{where} must be a corner name")
    return value
