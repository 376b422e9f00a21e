import csv
from dataclasses import dataclass
from pathlib import Path

from ..errors import InputError

COLUMNS = ("library", "corner", "cell", "figure", "error", "reason")


@dataclass(frozen=True)
class Miss:
    library: str
    corner: str
    cell: str
    line: int
    figure: str = ""
    error: str = ""


def read_misses(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, None, "missing misses file, an empty one needs its header row")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, None, f"cannot read: {error}")
    rows = list(csv.reader(text.splitlines()))
    if not rows:
        raise InputError(path, 1, "no header row")
    header = rows[0]
    for column in COLUMNS:
        if column not in header:
            raise InputError(path, 1, f"missing column {column}")
    misses = []
    for line, values in enumerate(rows[1:], start=2):
        if len(values) != len(header):
            raise InputError(path, line, f"{len(values)} fields where the header has {len(header)}")
        row = dict(zip(header, values))
        for column in ("library", "corner", "cell"):
            if not row[column].strip():
                raise InputError(path, line, f"empty value in column {column}")
        misses.append(Miss(row["library"].strip(), row["corner"].strip(), row["cell"].strip(), line,
                           row["figure"].strip(), row["error"].strip()))
    return misses
