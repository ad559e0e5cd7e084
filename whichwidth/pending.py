"""Open items of the pending list"""

import dataclasses
import pathlib
import re

# NAME:CHECK or NAME:CHECK:ITEM, with * in any part
KEY = re.compile(r"[\w.*-]+(?::[\w.*-]+)+")


class PendingError(ValueError):
    """A pending list that cannot be read."""


@dataclasses.dataclass
class Row:
    key: str
    reason: str
    line: int

    def covers(self, key):
        """Whether this row carries an item: * matches anything, and NAME:CHECK carries every item of the check."""
        pattern = ".*".join(re.escape(part) for part in self.key.split("*"))
        return re.fullmatch(pattern + "(?::.*)?", key) is not None


def read(path):
    """The rows of a pending list, each a key and its reason."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PendingError(f"the pending list {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise PendingError(f"the pending list {path} is not text") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split(None, 1)
        if len(words) < 2 or not KEY.fullmatch(words[0]):
            raise PendingError(f"{path}, line {number}: '{stripped[:60]}' is not a key (NAME:CHECK or "
                               f"NAME:CHECK:ITEM) followed by its reason")
        rows.append(Row(words[0], words[1], number))
    return rows


def carrier(rows, key):
    """The first row that carries an item, or None."""
    return next((row for row in rows if row.covers(key)), None)
