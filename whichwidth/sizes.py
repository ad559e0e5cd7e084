"""Sizes files"""

import math
import pathlib
import re

LINE = re.compile(r"^set\s+(\w+)\s+(\S+)$")


class SizesError(ValueError):
    """A sizes file that cannot be read."""


def parse(text, source="sizes"):
    """The sizes of a file of Tcl `set name value` lines, each a positive number."""
    values = {}
    lines = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = LINE.match(stripped)
        if not match:
            raise SizesError(f"{source}, line {number}: '{stripped}' is not a 'set name value' line")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SizesError(f"{source}, line {number}: {name} is '{word}', not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise SizesError(f"{source}, line {number}: {name} is {word}, which is not a size")
        if name in values:
            raise SizesError(f"{source}, line {number}: {name} is set twice")
        values[name] = value
        lines[name] = number
    if not values:
        raise SizesError(f"{source} sets no size")

    # Allow zero only for a count, and for the width and length of a part counted zero
    for name, value in values.items():
        part = name.rsplit("_", 1)[0]
        if value == 0 and not name.endswith("_count") and values.get(f"{part}_count") != 0:
            raise SizesError(f"{source}, line {lines[name]}: {name} is 0, which is not a positive size")
    return values


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizesError(f"{path} is missing")
    return parse(path.read_text(), str(path))


def number(value):
    return f"{value:.6g}" if value != int(value) else str(int(value))
