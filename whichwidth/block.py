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
    "search": ("gm_id", "lengths", "nfet_widths", "pfet_widths", "most_fingers", "passes", "checks", "starts"),
    "bias": ("current_ua", "ratios", "copy_fingers", "resistor_width", "segment_um", "segments", "vb_corner_khz",
             "r1_materials", "r1_widths"),
}
# Keys that a section may leave out
OPTIONAL = {("bias", "r1_coefficient_ppm")}
# Sizes that the tool takes as drawn, each a positive number
DRAWN = ("c_w", "c_l", "c_count", "m13_w", "m13_l", "m13_nf", "m14_w", "m14_l", "m14_nf", "m15_w", "m15_l",
         "m15_nf", "m16_w", "m16_l", "m16_nf", "m12_w", "m12_l", "m12_nf", "c2_w", "c2_l", "c2_count",
         "m17_w", "m17_l", "m17_nf", "m18_w", "m18_l", "m18_nf", "m19_w", "m19_l", "m19_nf", "c3_w", "c3_l",
         "c3_count", "m20_w", "m20_l", "m20_nf", "m21_w", "m21_l", "m21_nf", "m22_w", "m22_l", "m22_nf")
WHOLE = ("_nf", "_count")
# Sizes of a core file, which the sizer then keeps and sizes only the bias around
CORE_SIZES = (*(f"{name}_{suffix}" for name in ("m0", "m1", "m4", "m5", "m2", "m3", "m6", "m7", "m8", "m9", "m11")
                for suffix in ("w", "l", "nf")), "m4_count", "m9_count")
TEXTS = {("headroom", "corners"): "a corner name", ("mirrors", "pole_corner"): "a corner name",
         ("bias", "r1_materials"): "a resistor of the kit"}
LISTS = {("headroom", "corners"), ("search", "gm_id"), ("search", "lengths"), ("search", "nfet_widths"),
         ("search", "pfet_widths"), ("bias", "ratios"), ("bias", "copy_fingers"),
         ("bias", "segment_um"), ("bias", "r1_materials"), ("bias", "r1_widths")}
# Numbers that may take either sign
SIGNED = {("bias", "r1_coefficient_ppm")}
# Keys of a start of the search, and the finger widths that it may name
START_KEYS = ("gm_id", "length", "width")
START_WIDTHS = ("narrowest", "middle", "widest")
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
    template_path: pathlib.Path
    sizes: dict
    limits: dict
    corners: dict
    mismatch_corners: list
    values: dict
    core: dict = None
    pending_path: pathlib.Path = None
    variant: bool = False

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


def _variant(path, root, data):
    """A variant's block: its base block file with the variant's keys in place of the base's.

    A variant names its base and changes keys of the base's sections, or names a core file.
    """
    base = data.get("base")
    if not isinstance(base, str):
        raise BlockError(f"{path}: 'base' must name a block file")
    found = _read_toml(root / base, "the base block file")
    if "base" in found:
        raise BlockError(f"{path}: the base {base} is itself a variant")
    unknown = set(data) - {"base", "core", *SECTIONS}
    if unknown:
        raise BlockError(f"{path}: a variant may change only the sections {', '.join(SECTIONS)} and 'core', "
                         f"not {', '.join(sorted(unknown))}")
    for section, table in data.items():
        if section in ("base", "core"):
            continue
        if not isinstance(table, dict):
            raise BlockError(f"{path}: [{section}] must be a table")
        allowed = {*SECTIONS[section], *(key for (name, key) in OPTIONAL if name == section)}
        extra = set(table) - allowed
        if extra:
            raise BlockError(f"{path}: [{section}] has unknown keys {', '.join(sorted(extra))}")
        merged = {**found.get(section, {}), **table}

        # A coefficient belongs to the materials it shares, so new materials drop the base's
        if section == "bias" and "r1_materials" in table and "r1_coefficient_ppm" not in table:
            merged.pop("r1_coefficient_ppm", None)
        found[section] = merged
    if "core" in data:
        found["core"] = data["core"]
    return found


def load(path, root="."):
    """Read and check a block file or a variant of one; its paths are relative to the project's root."""
    path = pathlib.Path(path)
    root = pathlib.Path(root)
    data = _read_toml(path, "the block file")
    variant = "base" in data
    if variant:
        data = _variant(path, root, data)

    # check every section and key
    unknown = set(data) - set(SECTIONS) - {"limits", "pending", "sizes", "template", "drawn", "core"}
    if unknown:
        raise BlockError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("limits", "pending", "sizes", "template"):
        if not isinstance(data.get(key), str):
            raise BlockError(f"{path}: '{key}' must name a file")
    values = {}
    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise BlockError(f"{path}: the section [{section}] is missing")
        optional = [key for (name, key) in OPTIONAL if name == section]
        extra = set(table) - set(keys) - set(optional)
        if extra:
            raise BlockError(f"{path}: [{section}] has unknown keys {', '.join(sorted(extra))}")
        for key in keys:
            if key not in table:
                raise BlockError(f"{path}: [{section}] has no {key}")
            if (section, key) == ("search", "starts"):
                continue
            values[f"{section}.{key}"] = _value(path, section, key, table[key])
        for key in optional:
            values[f"{section}.{key}"] = _value(path, section, key, table[key]) if key in table else None

    # read what the block refers to
    limits, corners, spread = _limits(root / data["limits"])
    sizes = _drawn(path, data.get("drawn"))
    core = None
    if "core" in data:
        if not isinstance(data["core"], str):
            raise BlockError(f"{path}: 'core' must name a file")
        try:
            found = sizes_file.read(root / data["core"])
        except sizes_file.SizesError as error:
            raise BlockError(str(error)) from None
        missing = [key for key in CORE_SIZES if key not in found]
        if missing:
            raise BlockError(f"{root / data['core']} has no {', '.join(missing)}")
        core = {key: found[key] for key in CORE_SIZES}
    for corner in [*values["headroom.corners"], values["mirrors.pole_corner"]]:
        if corner not in corners:
            raise BlockError(f"{path}: the corner '{corner}' is not in {data['limits']}")
    low, high, step = values["search.gm_id"] if len(values["search.gm_id"]) == 3 else (0, 0, 0)
    if not (0 < low < high and step > 0):
        raise BlockError(f"{path}: [search] gm_id must be [lowest, highest, step] in 1/V")
    for key in ("most_fingers", "passes", "checks"):
        if values[f"search.{key}"] != int(values[f"search.{key}"]):
            raise BlockError(f"{path}: [search] {key} must be a whole count of at least 1")
    values["search.starts"] = _starts(path, data["search"]["starts"], values)
    if not 0 < values["topology.split"] < 1:
        raise BlockError(f"{path}: [topology] split must lie between 0 and 1")
    ratios = values["bias.ratios"]
    if any(ratio != int(ratio) or ratio < 2 for ratio in ratios) or ratios != sorted(set(ratios)):
        raise BlockError(f"{path}: [bias] ratios must be whole counts of at least 2, rising")
    fingers = values["bias.copy_fingers"]
    if any(count != int(count) or count < 1 for count in fingers) or fingers != sorted(set(fingers)):
        raise BlockError(f"{path}: [bias] copy_fingers must be whole counts of at least 1, rising")
    shortest, longest = values["bias.segment_um"] if len(values["bias.segment_um"]) == 2 else (0, 0)
    if not 0 < shortest < longest:
        raise BlockError(f"{path}: [bias] segment_um must be [shortest, longest] in um")
    if values["bias.segments"] != int(values["bias.segments"]):
        raise BlockError(f"{path}: [bias] segments must be a whole count")
    if len(values["bias.r1_materials"]) != len(values["bias.r1_widths"]):
        raise BlockError(f"{path}: [bias] r1_widths must give one width for each of r1_materials")
    return Block(path.stem, path, root, root / data["sizes"], root / data["template"], sizes, limits, corners,
                 spread, values, core, root / data["pending"], variant)


def _starts(path, starts, values):
    """The fixed starts of the search, each a gm/ID and a length of its grid and a finger width."""
    where = f"{path}: [search] starts"
    if not isinstance(starts, list) or not starts:
        raise BlockError(f"{where} must be a list of starts, each with {', '.join(START_KEYS)}")
    low, high, _ = values["search.gm_id"]
    found = []
    for index, start in enumerate(starts, 1):
        if not isinstance(start, dict) or set(start) != set(START_KEYS):
            raise BlockError(f"{where}: start {index} must have exactly the keys {', '.join(START_KEYS)}")
        gm_id, length = (_value(path, "search", f"starts {index} {key}", start[key]) for key in ("gm_id", "length"))
        if not low <= gm_id <= high:
            raise BlockError(f"{where}: start {index} has gm/ID {gm_id:g} /V, outside the search's {low:g} to "
                             f"{high:g} /V")
        if length not in values["search.lengths"]:
            raise BlockError(f"{where}: start {index} has L {length:g} um, which is not one of the search's lengths")
        if start["width"] not in START_WIDTHS:
            raise BlockError(f"{where}: start {index} has the width '{start['width']}', not one of "
                             f"{', '.join(START_WIDTHS)}")
        found.append({"gm_id": gm_id, "length": length, "width": start["width"]})
    if len({(start["gm_id"], start["length"], start["width"]) for start in found}) != len(found):
        raise BlockError(f"{where} holds one start twice")
    return found


def start_name(start):
    return f"gm/ID {start['gm_id']:g}, L {start['length']:g} um, {start['width']} fingers"


def _drawn(path, table):
    """The sizes of [drawn], which the tool takes as they are."""
    if not isinstance(table, dict):
        raise BlockError(f"{path}: the section [drawn] is missing")
    extra = set(table) - set(DRAWN)
    if extra:
        raise BlockError(f"{path}: [drawn] has unknown keys {', '.join(sorted(extra))}")
    sizes = {}
    for key in DRAWN:
        if key not in table:
            raise BlockError(f"{path}: [drawn] has no {key}")
        value = _value(path, "drawn", key, table[key])
        if key.endswith(WHOLE) and value != int(value):
            raise BlockError(f"{path}: [drawn] {key} is {value:g}, not a whole count")
        sizes[key] = value
    return sizes


def _value(path, section, key, value):
    where = f"{path}: [{section}] {key}"
    if (section, key) in LISTS:
        if not isinstance(value, list) or not value:
            raise BlockError(f"{where} must be a list")
        return [_value(path, section, key + "[]", item) if (section, key) not in TEXTS
                else _text(where, item, TEXTS[(section, key)]) for item in value]
    if (section, key) in TEXTS:
        return _text(where, value, TEXTS[(section, key)])
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BlockError(f"{where} is '{value}', not a number")
    if (section, key) in SIGNED:
        return float(value)
    if value < 0 or (value == 0 and (section, key) not in ZERO):
        raise BlockError(f"{where} is {value}, which must be positive")
    return float(value)


def _text(where, value, what="a corner name"):
    if not isinstance(value, str) or not value:
        raise BlockError(f"{where} must be {what}")
    return value


# Corners beyond the specification's, with their passives
CROSSING_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
PASSIVE_CORNERS = ("low", "nom", "high")


def crossings(path):
    """The corners of a crossings file: name to (process, temp, vdd, res, cap), passives nominal unless named."""
    path = pathlib.Path(path)
    data = _read_toml(path, "the crossings file")
    found = {}
    for corner in data.get("corner", []):
        if not isinstance(corner, dict) or set(corner) - CROSSING_KEYS:
            raise BlockError(f"{path} has a corner with a key other than {', '.join(sorted(CROSSING_KEYS))}")
        try:
            name, process = str(corner["name"]), corner["process"]
            temperature, vdd = float(corner["temp"]), float(corner["vdd"])
        except (KeyError, TypeError, ValueError):
            raise BlockError(f"{path} has a corner without a name, process, temp and vdd") from None
        if process not in tables.CORNERS:
            raise BlockError(f"{path}: the corner {name} has the process '{process}', which the kit's tables "
                             f"do not cover ({', '.join(tables.CORNERS)})")
        res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
        if res not in PASSIVE_CORNERS or cap not in PASSIVE_CORNERS:
            raise BlockError(f"{path}: the corner {name} has res '{res}' and cap '{cap}', each of which must be "
                             f"one of {', '.join(PASSIVE_CORNERS)}")
        if not (math.isfinite(temperature) and math.isfinite(vdd) and vdd > 0):
            raise BlockError(f"{path}: the corner {name} has a temperature or supply that is not a number")
        found[name] = (process, temperature, vdd, res, cap)
    if not found:
        raise BlockError(f"{path} has no corners")
    return found
