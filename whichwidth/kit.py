"""Parameters of the kit's model files"""

import ast
import functools
import re

from . import tables, tempco
from .tables import KitError

PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
SCALED = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(meg|[fpnumkgt])(?![\w.])", re.I)
SCALES = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9", "t": "e12"}


def unscaled(expression):
    """An expression with SPICE's scale suffixes on numbers written as exponents (0.017u as 0.017e-6)."""
    return SCALED.sub(lambda match: match[1] + SCALES[match[2].lower()], expression)


@functools.lru_cache(maxsize=None)
def _definitions(root, corner):
    """Every .param definition that the corner's library section reads, the last one winning."""
    library = root.joinpath(*tables.LIBRARY)
    found = {}
    for path in tables.model_files(library, corner):
        text = path.read_text(errors="replace")
        if path == library.resolve():
            text = _section(text, corner)
        for line in tempco.logical_lines(text):
            if line.lower().startswith(".param"):
                for name, value in PARAM.findall(line[6:]):
                    found[name.lower()] = value.strip("{}'")
    return found


def _section(text, corner):
    lines = []
    active = False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            active = words[1].lower() == corner
            continue
        if words and words[0].lower() == ".endl":
            active = False
            continue
        if active:
            lines.append(line)
    return "\n".join(lines)


@functools.lru_cache(maxsize=None)
def _checked(root, corner):
    tables.check_corners(root, [corner])
    return root


def parameter(corner, name, pdk_root=None, fixed=None):
    """The value of a kit parameter at a corner, with Monte Carlo switched off and nominal passives."""
    if fixed is None:
        return _parameter(corner, name, pdk_root)
    return _resolve(corner, name, pdk_root, fixed)


@functools.lru_cache(maxsize=None)
def _parameter(corner, name, pdk_root):
    return _resolve(corner, name, pdk_root, None)


def _resolve(corner, name, pdk_root, fixed):
    root = _checked(tables.kit_root(pdk_root), corner)
    definitions = _definitions(root, corner)
    values = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 0.0, **(fixed or {})}

    def resolve(key, depth):
        key = key.lower()
        if key in values:
            return values[key]
        if key not in definitions:
            raise KitError(f"the kit's {corner} section sets no parameter {key}")
        if depth > 20:
            raise KitError(f"the kit's parameter {key} refers to itself")
        expression = unscaled(definitions[key])
        names = {word: None for word in re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression)}
        for word in names:
            names[word] = resolve(word, depth + 1)
        try:
            values[key] = tempco.evaluate(expression, names)
        except tempco.TempcoError as error:
            raise KitError(f"the kit's parameter {key} = {expression} cannot be read ({error})") from None
        return values[key]

    return resolve(name, 0)


@functools.lru_cache(maxsize=None)
def corner_factor(corner, pdk_root=None):
    """The corner's own factor, which parameter() otherwise holds at zero."""
    root = _checked(tables.kit_root(pdk_root), corner)
    return tempco.evaluate(_definitions(root, corner).get("corner_factor", "1"), {})


PASSIVES = ("low", "nom", "high")


@functools.lru_cache(maxsize=None)
def passives(res="nom", cap="nom", pdk_root=None):
    """The resistor and capacitor parameters of a passive corner, as the kit's parameter files set them.

    The corner's factor is one, as in every library section, and Monte Carlo terms are left out.
    """
    root = tables.kit_root(pdk_root)
    folder = root.joinpath(*tables.LIBRARY).parent / "continuous"
    found = {}
    for kind, corner in (("res", res), ("cap", cap)):
        if corner not in PASSIVES:
            raise KitError(f"unknown {kind} corner '{corner}': the kit has {', '.join(PASSIVES)}")
        path = folder / f"parameters_{kind}_{corner}.spice"
        if not path.is_file():
            raise KitError(f"the kit has no {path.name}")
        for line in tempco.logical_lines(path.read_text(errors="replace")):
            if not line.lower().startswith(".param"):
                continue
            for name, value in PARAM.findall(line[6:]):
                if not value.startswith("{"):
                    continue
                try:
                    found[name.lower()] = tempco.evaluate(value.strip("{}"), {"corner_factor": 1.0})
                except tempco.TempcoError as error:
                    raise KitError(f"{path.name}: {name} cannot be read ({error})") from None
    return found


def _switched_off(node):
    """Whether a product holds a Monte Carlo switch, which is zero outside Monte Carlo runs."""
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Mult, ast.Div)):
        return _switched_off(node.left) or (isinstance(node.op, ast.Mult) and _switched_off(node.right))
    return isinstance(node, ast.Name) and node.id.lower() in ("mc_mm_switch", "mc_pr_switch")


def _drop_switched(node):
    """The expression without its Monte Carlo terms, whose functions the evaluator does not know."""
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub)):
        left, right = _drop_switched(node.left), _drop_switched(node.right)
        if right is None:
            return left
        if left is None:
            return right if isinstance(node.op, ast.Add) else ast.UnaryOp(ast.USub(), right)
        return ast.BinOp(left, node.op, right)
    return None if _switched_off(node) else node


@functools.lru_cache(maxsize=None)
def vth_shift(corner, model, length, width, pdk_root=None):
    """The corner's threshold shift (V, as delvto) of one instance of a device that is `width` um wide in all.

    The kit scales the shift by the instance's whole width and length, so a device of several
    fingers is shifted less than the one-finger device of a table.
    """
    found = _delvto(corner, model, pdk_root)
    if found is None:
        return 0.0
    expression, kept, names = found
    try:
        return tempco.evaluate(kept, {**names, "l": float(length), "w": float(width)})
    except tempco.TempcoError as error:
        raise KitError(f"the delvto of {model}, {expression}, cannot be read ({error})") from None


@functools.lru_cache(maxsize=None)
def _subckt(corner, model, pdk_root):
    """The logical lines of a device's subckt in the first of the corner's model files that holds it."""
    root = tables.kit_root(pdk_root)
    opening = re.compile(rf"^\.subckt\s+{model}\s", re.M)
    for path in tables.model_files(root.joinpath(*tables.LIBRARY), corner):
        text = path.read_text(errors="replace")
        found = opening.search(text)
        if not found:
            continue
        end = text.find(".ends", found.start())
        if end < 0:
            raise KitError(f"the subckt {model} has no .ends")
        return "\n".join(tempco.logical_lines(text[found.start():end]))
    raise KitError(f"the kit's {corner} section has no subckt {model}")


@functools.lru_cache(maxsize=None)
def _delvto(corner, model, pdk_root):
    """The delvto expression of a device without its Monte Carlo terms, and its kit parameters at a corner."""
    body = _subckt(corner, model, pdk_root)
    expressions = set(re.findall(r"\bdelvto\s*=\s*(\{[^}]*\}|\S+)", body))
    if len(expressions) != 1:
        raise KitError(f"{model} gives {len(expressions)} expressions for delvto, not one")
    expression = expressions.pop().strip("{}")
    try:
        tree = _drop_switched(ast.parse(expression.strip(), mode="eval").body)
    except SyntaxError:
        raise KitError(f"the delvto of {model}, {expression}, cannot be read") from None
    if tree is None:
        return None
    kept = ast.unparse(tree)
    factor = {"corner_factor": corner_factor(corner, pdk_root)}
    names = {}
    for word in re.findall(r"(?<![\w.])[A-Za-z_]\w*", kept):
        if word not in ("l", "w") and word not in names:
            names[word] = parameter(corner, word, pdk_root, fixed=factor)
    return expression, kept, names


@functools.lru_cache(maxsize=None)
def width_bins(model, pdk_root=None):
    """The kit's bins of finger width (um) of a device, each (wmin, wmax), selected as wmin <= W < wmax.

    They are read from the binned models that the device's subckt names in the typical section.
    """
    body = _subckt("tt", model, pdk_root)
    names = set(re.findall(rf"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", body, re.M | re.I))
    if len(names) != 1:
        raise KitError(f"the subckt {model} names {len(names)} models for its device, not one")
    name = names.pop()
    bins = set()
    for line in body.splitlines():
        if not re.match(rf"^\.model\s+{re.escape(name)}\.\d+\s", line, re.I):
            continue
        values = dict((key.lower(), value) for key, value in PARAM.findall(line))
        try:
            bins.add((round(float(values["wmin"]) * 1e6, 6), round(float(values["wmax"]) * 1e6, 6)))
        except (KeyError, ValueError):
            raise KitError(f"a binned model {name} of {model} gives no readable wmin and wmax") from None
    if not bins:
        raise KitError(f"the subckt {model} holds no binned models of {name}")
    return tuple(sorted(bins))


def width_bin(kind, width, pdk_root=None):
    """The kit's bin (wmin, wmax) in um that holds a finger width strictly inside, or None."""
    for low, high in width_bins(tables.DEVICES[kind], pdk_root):
        if low < width < high:
            return (low, high)
    return None
