"""res_xhigh_po temperature coefficient"""

import ast
import operator
import pathlib
import re

DEVICE = "sky130_fd_pr__res_xhigh_po"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
INSTANCE = re.compile(rf"^x\S*\s.*\s{DEVICE}(?:_\w+)?(?:\s|$)", re.I)
DIFFUSION = re.compile(r"^x\S*\s.*\s(sky130_fd_pr__res_generic_nd(?:__hv)?)(?:\s|$)", re.I)
# ngspice's own reference temperature, about which it applies a resistor card's tc1 and tc2
NGSPICE_TNOM = 27.0
LENGTH = re.compile(r"(?<![\w.])(l\s*=\s*)(\S+)", re.I)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class TempcoError(ValueError):
    """An input that the scaling cannot use"""


def evaluate(text, names):
    """Value of a SPICE parameter expression of numbers, names and + - * /."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise TempcoError(f"'{text}' uses {node.id}, which is not set")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise TempcoError(f"'{text}' is not an expression of numbers and parameters")

    try:
        return walk(ast.parse(text.strip(), mode="eval"))
    except SyntaxError:
        raise TempcoError(f"'{text}' is not an expression of numbers and parameters") from None


def logical_lines(text):
    """SPICE lines with their + continuations joined, across any comment lines between them."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def header_params(header):
    """Every .param name=value of a header whose value is a plain number."""
    params = {}
    for line in logical_lines(header):
        if line.lower().startswith(".param"):
            for name, value in re.findall(rf"(\w+)\s*=\s*({NUMBER})(?![\w.])", line):
                params[name] = float(value)
    return params


def included(header, name):
    """The path of the one file of this name that the header includes."""
    paths = [pathlib.Path(match[1].strip('"\''))
             for match in re.finditer(r"^\.include\s+(\S+)", header, re.M | re.I)]
    paths = [path for path in paths if path.name == name]
    if len(paths) != 1:
        raise TempcoError(f"the header includes {len(paths)} files named {name}, not one")
    if not paths[0].is_file():
        raise TempcoError(f"{paths[0]} is missing")
    return paths[0]


def sheet_resistance(header):
    """rs of res_xhigh_po at the corner that the header sets up, in ohm per square."""
    params = header_params(header)

    # Refuse a process Monte Carlo, whose rs is drawn inside ngspice
    if params.get("MC_PR_SWITCH", 0.0) != 0.0:
        raise TempcoError("MC_PR_SWITCH is on, so rs is drawn at run time and the coefficient cannot follow it")

    # Read the corner's sheet value from its parameter file
    names = [path for path in re.findall(r"^\.include\s+(\S+)", header, re.M | re.I)
             if re.search(r"parameters_res_\w+\.spice", path)]
    if len(names) != 1:
        raise TempcoError(f"the header includes {len(names)} resistor parameter files, not one")
    path = pathlib.Path(names[0].strip('"\''))
    if not path.is_file():
        raise TempcoError(f"{path} is missing")
    match = re.search(rf"^\.param\s+{SHEET}\s*=\s*\{{([^}}]*)\}}", path.read_text(), re.M)
    if not match:
        raise TempcoError(f"{path.name} sets no {SHEET}")
    return evaluate(match[1], params)


def model_card(models):
    """Length offset and body coefficients of res_xhigh_po from the kit's resistor models."""
    match = re.search(rf"^\.subckt\s+{DEVICE}\s(.*?)^\.ends\s+{DEVICE}\b", models, re.M | re.S)
    if not match:
        raise TempcoError(f"the resistor models hold no {DEVICE}")
    body = match[1]
    offset = re.search(rf"leff\s*=\s*\{{\s*l\s*-\s*({NUMBER})\s*\}}", body)
    card = re.search(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{([^}}]*)\}}\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})",
                     body, re.M)
    if not offset or not card:
        raise TempcoError(f"the {DEVICE} model has no leff offset or no resbody card in the expected form")
    return {"offset": float(offset[1]), "tc1": card[1], "tc2": float(card[2]), "tnom": float(card[3])}


def body_scale(temp, rs, card):
    """Body resistance at temp over its value at the model's tnom."""
    tc1 = evaluate(card["tc1"], {SHEET: rs})
    step = temp - card["tnom"]
    scale = 1 + tc1 * step + card["tc2"] * step * step
    if not scale > 0:
        raise TempcoError(f"the body scale at {temp} C is {scale:g}")
    return scale


def scale_lengths(netlist, scale, offset):
    """The netlist with every res_xhigh_po body length scaled, and the count of resistors scaled."""
    lines = []
    total = 0
    for line in logical_lines(netlist):
        if INSTANCE.match(line):
            found = LENGTH.findall(line)
            if len(found) != 1:
                raise TempcoError(f"{len(found)} lengths on the res_xhigh_po line '{line.strip()}'")
            text = found[0][1]
            if not re.fullmatch(NUMBER, text):
                raise TempcoError(f"the length '{text}' on '{line.strip()}' is not a plain number in um")
            length = float(text)
            if length <= offset:
                raise TempcoError(f"the length {text} on '{line.strip()}' is no longer than the model's offset")
            scaled = (length - offset) * scale + offset
            line = LENGTH.sub(lambda match: f"{match[1]}{scaled:.6f}", line)
            total += 1
        lines.append(line)
    if not total:
        raise TempcoError("the netlist holds no res_xhigh_po, so there is nothing to scale")
    return "\n".join(lines) + "\n", total


def model_texts(header):
    """The text of every file that the header includes, and of every file that those include."""
    texts = []
    for match in re.finditer(r"^\.include\s+(\S+)", header, re.M | re.I):
        path = pathlib.Path(match[1].strip('"\''))
        if not path.is_file():
            raise TempcoError(f"{path} is missing")
        text = path.read_text(errors="replace")
        texts.append(text)
        for inner in re.finditer(r"^\.include\s+(\S+)", text, re.M | re.I):
            nested = path.parent / inner[1].strip('"\'')
            if nested.is_file():
                texts.append(nested.read_text(errors="replace"))
    return texts


def diffusion_card(header, device):
    """tc1, tc2 and tref of a diffusion resistor's body card, as numbers from the included model files."""
    texts = model_texts(header)
    params = {}
    for text in texts:
        params.update(header_params(text))
    model = None
    for text in texts:
        found = re.search(rf"^\.subckt\s+{device}\s.*?^r\w*\s+\S+\s+\S+\s+(\w+)\s", text, re.M | re.S | re.I)
        if found:
            model = found[1]
            break
    if model is None:
        raise TempcoError(f"no included model file holds the subckt {device}")
    for text in texts:
        for line in logical_lines(text):
            match = re.match(rf"^\.model\s+{model}\s+r\s+(.*)$", line, re.I)
            if not match:
                continue
            values = dict((key.lower(), value.strip("{}")) for key, value in
                          re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[1]))
            try:
                return {key: evaluate(values[key], params) for key in ("tc1", "tc2", "tref")}
            except KeyError as error:
                raise TempcoError(f"the model {model} of {device} has no {error.args[0]}") from None
    raise TempcoError(f"no included model file holds the card {model} of {device}")


def reference_shift(temp, card, tnom=NGSPICE_TNOM):
    """The card's resistance at temp about its own tref, over what ngspice gives about tnom."""
    def scale(reference):
        step = temp - reference
        return 1 + card["tc1"] * step + card["tc2"] * step * step

    return scale(card["tref"]) / scale(tnom)


def scale_diffusion(netlist, header, temp):
    """The netlist with every n-diffusion resistor's length moved to its card's own tref, and their count.

    ngspice ignores the card's tref and applies tc1 and tc2 about its own tnom of 27 C.
    """
    lines = []
    total = 0
    cards = {}
    for line in logical_lines(netlist):
        match = DIFFUSION.match(line)
        if match:
            device = match[1].lower()
            if device not in cards:
                cards[device] = reference_shift(temp, diffusion_card(header, device))
            found = LENGTH.findall(line)
            if len(found) != 1 or not re.fullmatch(NUMBER, found[0][1]):
                raise TempcoError(f"the n-diffusion line '{line.strip()}' has no one plain length in um")
            scaled = float(found[0][1]) * cards[device]
            line = LENGTH.sub(lambda item: f"{item[1]}{scaled:.6f}", line)
            total += 1
        lines.append(line)
    return "\n".join(lines) + "\n", total, cards


def scaled_netlist(header, netlist, temp):
    """The netlist at temp, with the scale and count applied."""
    models = included(header, "models_resistors.spice").read_text()
    card = model_card(models)
    rs = sheet_resistance(header)
    scale = body_scale(temp, rs, card)
    text, total = scale_lengths(netlist, scale, card["offset"])
    return text, scale, total, rs


def scaled_diffusion(header, netlist, temp):
    """The n-diffusion part of the netlist at temp: text, count and the shift of each device."""
    if re.search(r"^\.options?\s.*\btnom\b", header, re.M | re.I):
        raise TempcoError("the header sets tnom, so ngspice's reference temperature is not its own 27 C")
    return scale_diffusion(netlist, header, temp)
