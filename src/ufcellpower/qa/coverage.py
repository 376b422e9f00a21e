import re
from pathlib import Path

from ..errors import InputError
from ..inputs import load_cells, load_corners
from ..liberty.misses import read_misses

KEY = re.compile(r"^(\S+)\s+(\S.*)$")
SIGNOFF_CONFIGS = {"hd-plain": "hd", "hd-extracted": "hd", "own1v8": "own1v8", "own3v3": "own3v3"}


def read_pending(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = KEY.match(stripped)
        if not match or len(match.group(2).split()) < 3:
            raise InputError(path, number, "a row is a key and a reason of three words or more")
        rows.append((match.group(1), match.group(2), number))
    return rows


def pending_covers(keys, library, corner, cell):
    config = SIGNOFF_CONFIGS[library]
    wanted = {
        f"ufcellpower:miss:{library}/{corner}/{cell}",
        f"ufcellpower:cell:{library}/{cell}",
        f"ufcellpower:corner:{library}/{corner}",
        f"ufcellpower:library:{library}",
        f"{config}:liberty:{cell}/{corner}/present",
        f"{config}:liberty:{corner}/present",
    }
    return bool(wanted & set(keys))


def check(root):
    """Every cell of every library at every corner has a committed per-cell library or a pending row,
    never both, and every listed miss has its pending row."""
    root = Path(root)
    cells = load_cells(root / "inputs" / "cells.toml", root)
    corners = load_corners(root / "inputs" / "corners.toml", cells)
    pending = read_pending(root / "signoff" / "pending")
    keys = [key for key, _, _ in pending]
    misses = read_misses(root / "reports" / "misses.csv")
    problems = []
    for corner in corners:
        for cell in cells:
            written = (root / "liberty" / corner.name / cell.library / f"{cell.name}.lib").exists()
            listed = pending_covers(keys, cell.library, corner.name, cell.name)
            if written and listed:
                problems.append(f"{cell.library}/{corner.name}/{cell.name} is both written and pending")
            if not written and not listed:
                problems.append(f"{cell.library}/{corner.name}/{cell.name} is neither written nor pending")
    for miss in misses:
        if f"ufcellpower:miss:{miss.library}/{miss.corner}/{miss.cell}" not in keys:
            problems.append(f"reports/misses.csv line {miss.line}: {miss.library}/{miss.corner}/{miss.cell} "
                            "has no ufcellpower:miss row")
    for key in keys:
        if key.startswith("ufcellpower:miss:"):
            library, corner, cell = key.split(":", 2)[2].split("/")
            if not any((m.library, m.corner, m.cell) == (library, corner, cell) for m in misses):
                problems.append(f"{key} has no row in reports/misses.csv")
    for path in sorted((root / "liberty").glob("*/*/*.lib")):
        corner, library, cell = path.parts[-3], path.parts[-2], path.stem
        if not any(c.name == cell and c.library == library for c in cells) or corner not in [c.name for c in corners]:
            problems.append(f"{path.relative_to(root)} is not a cell and corner of the specification")
    return problems
