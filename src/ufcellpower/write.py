from pathlib import Path

from . import header as headers
from . import inputs, liberty, merge, raw
from . import kit as kits
from .errors import InputError


def write_cell(root, cell_name, library, corner_name, raw_root, out_root):
    root = Path(root)
    cells = inputs.load_cells(root / "inputs" / "cells.toml", root)
    corners = inputs.load_corners(root / "inputs" / "corners.toml", cells)
    cell = cells.get(cell_name, library)
    corner = corners.corner(corner_name)
    kit = kits.load_kit(cells.kit)
    header = headers.read_header(kit, corner, [cell.name])
    results = raw.read_raw(Path(raw_root) / library / corner_name / cell_name)
    out = Path(out_root) / corner_name / library / f"{cell_name}.lib"
    generator = f"ufcellpower write --library {library} --corner {corner_name} {cell_name}"
    liberty.write_library(results, header, corner, cells.libraries[library], out, generator)
    return out


def merge_library(root, library, corner_name, liberty_root, out_root, misses_csv):
    folder = Path(liberty_root) / corner_name / library
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise InputError(folder, None, "no per-cell library to merge")
    out = Path(out_root) / corner_name / f"ufcellpower_{library}.lib"
    merge.merge(files, out, Path(misses_csv))
    return out
