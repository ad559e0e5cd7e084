"""The reference paper's example, recomputed"""

import dataclasses
import math
import pathlib
import tomllib

from . import apf, bias

PAPER_FILE = "blocks/apf_paper.toml"
FIGURES = ("capacitance_pf", "supply_v", "sigma_fp_khz", "sigma_fp_percent", "ptat_low_na", "ptat_low_c",
           "ptat_high_na", "ptat_high_c", "power_mw", "lowpass_factor", "m8_w_um", "m8_l_um", "m9_w_um",
           "m9_l_um", "m4_w_um", "m4_l_um", "m5_w_um", "m5_l_um")
# Figures that may be zero or negative
SIGNED = ("ptat_low_c", "ptat_high_c")
COLUMNS = ("temperature_c", "fp_khz", "gmp_ua_v", "current_ua")
TYPICAL_C = 27.0

# Verdicts on a figure outside the tolerance
# A figure that the tool recomputes through a model is only compared; one that is plain arithmetic
# on the paper's own figures is inconsistent.
MODEL = "compared only"
ARITHMETIC = "inconsistent"
AGREES = "agrees"


class PaperError(ValueError):
    """A paper file that cannot be read."""


@dataclasses.dataclass
class Row:
    figure: str
    where: str
    recomputed: float
    quoted: float
    unit: str
    digits: int
    outside: str
    verdict: str = ""
    basis: float = None

    @property
    def difference(self):
        return self.recomputed / self.quoted - 1


@dataclasses.dataclass
class Paper:
    title: str
    published: str
    agrees: float
    figures: dict
    where: dict
    temperatures: dict
    table_where: str


def load(path):
    """Read and check a paper file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PaperError(f"the paper file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PaperError(f"the paper file {path} is not valid TOML ({error})") from None

    # check the keys
    unknown = set(data) - {"title", "published", "agrees", "figures", "temperatures"}
    if unknown:
        raise PaperError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("title", "published"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise PaperError(f"{path}: '{key}' must be the paper's {key}")
    agrees = _number(path, "agrees", data.get("agrees"))
    if not 0 < agrees < 1:
        raise PaperError(f"{path}: 'agrees' is {agrees:g}, which must lie between 0 and 1")

    # read every figure with its place in the paper
    table = data.get("figures")
    if not isinstance(table, dict):
        raise PaperError(f"{path}: the section [figures] is missing")
    extra = set(table) - set(FIGURES)
    if extra:
        raise PaperError(f"{path}: [figures] has unknown figures {', '.join(sorted(extra))}")
    figures, where = {}, {}
    for name in FIGURES:
        entry = table.get(name)
        if not isinstance(entry, dict) or set(entry) != {"value", "where"}:
            raise PaperError(f"{path}: [figures] {name} must be {{ value = NUMBER, where = \"SECTION\" }}")
        figures[name] = _number(path, f"[figures] {name}", entry["value"], signed=name in SIGNED)
        where[name] = _where(path, f"[figures] {name}", entry["where"])
    if figures["ptat_high_c"] <= figures["ptat_low_c"]:
        raise PaperError(f"{path}: [figures] ptat_high_c must be above ptat_low_c")

    # read the temperature table by columns
    rows = data.get("temperatures")
    if not isinstance(rows, dict):
        raise PaperError(f"{path}: the section [temperatures] is missing")
    extra = set(rows) - {*COLUMNS, "where"}
    if extra:
        raise PaperError(f"{path}: [temperatures] has unknown keys {', '.join(sorted(extra))}")
    temperatures = {}
    for name in COLUMNS:
        column = rows.get(name)
        if not isinstance(column, list) or not column:
            raise PaperError(f"{path}: [temperatures] {name} must be a list of numbers")
        temperatures[name] = [_number(path, f"[temperatures] {name}", value, signed=name == "temperature_c")
                              for value in column]
    if len({len(column) for column in temperatures.values()}) != 1:
        raise PaperError(f"{path}: the columns of [temperatures] differ in length")
    if len(set(temperatures["temperature_c"])) != len(temperatures["temperature_c"]):
        raise PaperError(f"{path}: [temperatures] repeats a temperature")
    if TYPICAL_C not in temperatures["temperature_c"]:
        raise PaperError(f"{path}: [temperatures] has no row at {TYPICAL_C:g} C, where the paper quotes its sigma")
    table_where = _where(path, "[temperatures]", rows.get("where"))
    return Paper(data["title"].strip(), data["published"].strip(), agrees, figures, where, temperatures, table_where)


def _number(path, name, value, signed=False):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise PaperError(f"{path}: {name} is '{value}', not a number")
    if not signed and value <= 0:
        raise PaperError(f"{path}: {name} is {value:g}, which must be positive")
    return float(value)


def _where(path, name, value):
    if not isinstance(value, str) or not value.strip():
        raise PaperError(f"{path}: {name} must say where in the paper it stands")
    return value.strip()


def recompute(paper):
    """Every figure of the example that follows from the paper's own figures, beside the quoted one."""
    figures, where = paper.figures, paper.where
    rows = []
    capacitance = figures["capacitance_pf"] * 1e-12

    # pole frequency from gmp and C through the first-order response
    temperatures = paper.temperatures
    for temperature, fp_khz, gmp in zip(temperatures["temperature_c"], temperatures["fp_khz"],
                                        temperatures["gmp_ua_v"]):
        response = apf.first_order(gmp * 1e-6, gmp * 1e-6, capacitance)
        rows.append(Row(f"fp at {temperature:g} C from gmp/(2 pi C)", paper.table_where, response.fp() / 1e3,
                        fp_khz, "kHz", 2, MODEL))

    # mismatch as a share of fp
    typical = temperatures["temperature_c"].index(TYPICAL_C)
    fp_typical = temperatures["fp_khz"][typical]
    rows.append(Row(f"1 sigma of fp as a share of {fp_typical:g} kHz", where["sigma_fp_percent"],
                    100 * figures["sigma_fp_khz"] / fp_typical, figures["sigma_fp_percent"], "%", 2, ARITHMETIC,
                    basis=fp_typical))

    # PTAT current over temperature, with m, n and R1 fixed
    low, high = figures["ptat_low_c"], figures["ptat_high_c"]
    rows.append(Row(f"PTAT current at {high:g} C over {low:g} C", where["ptat_high_na"],
                    bias.thermal_voltage(high) / bias.thermal_voltage(low),
                    figures["ptat_high_na"] / figures["ptat_low_na"], "", 3, MODEL))

    # power from the supply and each row's current
    # Tab. 1 does not say at which temperature its power holds, so no row of Tab. 3 is taken as its own.
    for temperature, current in zip(temperatures["temperature_c"], temperatures["current_ua"]):
        rows.append(Row(f"power at {temperature:g} C from {current:g} uA", where["power_mw"],
                        figures["supply_v"] * current / 1e3, figures["power_mw"], "mW", 3, MODEL))

    # aspect ratio of M9 to M8 against the factor of the low-pass path
    rows.append(Row("M9 over M8 in W/L", f"{where['m9_w_um']} against {where['lowpass_factor']}",
                    aspect(figures, "m9") / aspect(figures, "m8"),
                    figures["lowpass_factor"], "", 2, ARITHMETIC))

    for row in rows:
        row.verdict = AGREES if abs(row.difference) <= paper.agrees else row.outside
    return rows


def aspect(figures, name):
    return figures[f"{name}_w_um"] / figures[f"{name}_l_um"]


def ptat_at_high(paper):
    """The current at the upper temperature that a PTAT law gives from the lower one, in nA."""
    figures = paper.figures
    return figures["ptat_low_na"] * bias.thermal_voltage(figures["ptat_high_c"]) / bias.thermal_voltage(
        figures["ptat_low_c"])


def inconsistencies(paper, rows):
    """Plain sentences for every figure that the paper's own arithmetic does not give."""
    lines = []
    figures = paper.figures
    for row in rows:
        if row.verdict != ARITHMETIC:
            continue
        if row.basis is not None:
            sigma, share = figures["sigma_fp_khz"], figures["sigma_fp_percent"]
            lines.append(f"{row.where} gives 1 sigma = {sigma:g} kHz as about {share:g}%, but {sigma:g} kHz is "
                         f"{row.recomputed:.2f}% of {row.basis:g} kHz, and {share:g}% of {row.basis:g} kHz is "
                         f"{share * row.basis / 100:.2f} kHz")
        else:
            lines.append(f"{row.where} gives {row.figure} as {row.quoted:g}, but its own figures give "
                         f"{row.recomputed:.{row.digits}f}")
    return lines


def block_ratios(paper, block):
    """The block's topology ratios beside the aspect ratios of the paper's devices."""
    found = []
    for key, upper, lower in (("topology.m9_per_m8", "m9", "m8"), ("topology.m4_per_m5", "m4", "m5")):
        ratio = aspect(paper.figures, upper) / aspect(paper.figures, lower)
        found.append((key.split(".")[1], block[key], ratio, abs(block[key] / ratio - 1) <= paper.agrees))
    return found


def format_rows(rows):
    """The rows as a table of fixed columns."""
    def value(number, row):
        return f"{number:.{row.digits}f} {row.unit}".rstrip()

    header = ("figure", "recomputed", "quoted", "difference", "verdict", "where")
    table = [header] + [(row.figure, value(row.recomputed, row), value(row.quoted, row),
                         f"{100 * row.difference:+.2f}%", row.verdict, row.where) for row in rows]
    widths = [max(len(line[column]) for line in table) for column in range(len(header) - 1)]
    lines = []
    for line in table:
        cells = [line[0].ljust(widths[0])] + [line[column].rjust(widths[column]) for column in (1, 2, 3)]
        cells += [line[4].ljust(widths[4]), line[5]]
        lines.append("  ".join(cells))
    return lines


def report(paper, rows, ratios, say=print):
    say(f"paper: {paper.title} ({paper.published})")
    say(f"paper: a recomputed figure within {100 * paper.agrees:g}% of the quoted one agrees; outside it, a "
        f"figure recomputed through the tool's equations is {MODEL}, and one that is arithmetic on the paper's "
        f"own figures is {ARITHMETIC}")
    say("")
    for line in format_rows(rows):
        say(line)
    say("")
    fp_row = next(row for row in rows if row.figure.startswith(f"fp at {TYPICAL_C:g} C"))
    say(f"paper: the quoted fp of {fp_row.quoted:g} kHz at {TYPICAL_C:g} C is {fp_row.verdict}, since gmp over "
        f"2 pi C gives {fp_row.recomputed:.2f} kHz")
    say(f"paper: a PTAT law with a fixed R1 gives {ptat_at_high(paper):.1f} nA at {paper.figures['ptat_high_c']:g} C "
        f"from {paper.figures['ptat_low_na']:g} nA at {paper.figures['ptat_low_c']:g} C, against the quoted "
        f"{paper.figures['ptat_high_na']:g} nA")
    for line in inconsistencies(paper, rows):
        say(f"paper: inconsistent: {line}")
    for name, used, ratio, same in ratios:
        say(f"paper: the block's {name} of {used:g} {'agrees with' if same else 'differs from'} {ratio:.2f}, "
            f"the aspect ratio of Tab. 2")
