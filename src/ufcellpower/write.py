from pathlib import Path

from . import header as headers
from . import characterise, completion, liberty, merge, raw
from .errors import InputError


def write_cell(root, cell_name, library, corner_name, raw_root, out_root):
    target = headers.load_target(root, cell_name, library, corner_name)
    folder = Path(raw_root) / library / corner_name / cell_name
    record = completion.read_record(folder)
    results = raw.read_raw(folder)
    settings = characterise.read_transient(Path(root) / "inputs" / "transient.toml")
    completion.check_record(record, folder, results, characterise.input_digest(root, target, settings))
    out = Path(out_root) / corner_name / library / f"{cell_name}.lib"
    generator = f"ufcellpower write --library {library} --corner {corner_name} {cell_name}"
    liberty.write_library(results, target.header, target.corner, target.library, out, generator)
    return out


def merge_library(root, library, corner_name, liberty_root, out_root, misses_csv):
    folder = Path(liberty_root) / corner_name / library
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise InputError(folder, None, "no per-cell library to merge")
    out = Path(out_root) / corner_name / f"ufcellpower_{library}.lib"
    merge.merge(files, out, Path(misses_csv))
    return out
