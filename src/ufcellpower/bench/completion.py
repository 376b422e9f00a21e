import hashlib
import json
import math
from pathlib import Path

from ..errors import InputError

RECORD_FILE = "completion.json"
PARTS = ("cell_entry", "netlist", "deck_templates", "corner", "transient_settings")
MEASURED = "measured"
MISS = "miss"
PART_NAMES = {
    "cell_entry": "the cell's entry in the cell list",
    "netlist": "the netlist",
    "deck_templates": "the deck templates",
    "corner": "the corner",
    "transient_settings": "the transient settings",
}


# DIGEST OF WHAT MADE THE RAW RESULTS

def text_digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def canonical(value):
    return json.dumps(value, sort_keys=True, separators=(",", ":"), allow_nan=False)


def templates_digest(paths):
    digest = hashlib.sha256()
    for path in sorted(Path(path) for path in paths):
        try:
            text = path.read_bytes()
        except OSError:
            raise InputError(path, None, "missing deck template") from None
        digest.update(path.name.encode() + b"\0" + text + b"\0")
    return digest.hexdigest()


def digest(cell, kit_name, supply, netlist, decks, corner, transient):
    entry = dict(kit=kit_name, name=cell.name, library=cell.library, supply=supply, netlist=cell.netlist,
                 ports=list(cell.ports), function=dict(cell.function))
    corner_entry = dict(name=corner.name, process=corner.process, temperature=corner.temperature,
                        supply=dict(corner.supply), header=corner.header,
                        outside_model_range=corner.outside_model_range)
    settings = dict(step_s=transient.step, step_per_ramp=transient.step_per_ramp, reltol=transient.reltol,
                    method=transient.method)
    try:
        netlist_text = Path(netlist).read_bytes()
    except OSError as error:
        raise InputError(netlist, None, f"cannot read the netlist: {error}") from error
    return {
        "cell_entry": text_digest(canonical(entry)),
        "netlist": hashlib.sha256(netlist_text).hexdigest(),
        "deck_templates": templates_digest(decks),
        "corner": text_digest(canonical(corner_entry)),
        "transient_settings": text_digest(canonical(settings)),
    }


def changed_parts(recorded, current):
    return [part for part in PARTS if recorded.get(part) != current[part]]


# COMPLETION RECORD

def write_record(folder, digest_parts, slews_s, loads_f, passes, verdict, misses=()):
    record = {
        "verdict": verdict,
        "misses": list(misses),
        "passes": passes,
        "slews_s": list(slews_s),
        "loads_f": list(loads_f),
        "digest": {part: digest_parts[part] for part in PARTS},
    }
    path = Path(folder) / RECORD_FILE
    path.write_text(json.dumps(record, indent=2, allow_nan=False) + "\n")
    return path


def read_record(folder):
    path = Path(folder) / RECORD_FILE
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, None, "no completion record, so the characterisation that made these raw "
                         "results did not finish; run characterise again") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, None, f"cannot read: {error}") from error
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(path, error.lineno, f"not JSON: {error.msg}") from None
    if not isinstance(record, dict):
        raise InputError(path, 1, "not a JSON object")
    expected = ("verdict", "misses", "passes", "slews_s", "loads_f", "digest")
    missing = [key for key in expected if key not in record]
    unknown = [key for key in record if key not in expected]
    if missing or unknown:
        raise InputError(path, None, f"lacks {missing} and has unknown {unknown}")
    if record["verdict"] not in (MEASURED, MISS):
        raise InputError(path, None, f"verdict is {record['verdict']!r}, neither {MEASURED} nor {MISS}")
    misses = record["misses"]
    if not isinstance(misses, list) or not all(isinstance(miss, str) and miss for miss in misses):
        raise InputError(path, None, "misses is not a list of descriptions")
    if (record["verdict"] == MISS) != bool(misses):
        raise InputError(path, None, f"verdict {record['verdict']} with {len(misses)} misses")
    passes = record["passes"]
    if not isinstance(passes, int) or isinstance(passes, bool) or passes < 1:
        raise InputError(path, None, f"passes is not a whole number of at least 1: {passes!r}")
    for key in ("slews_s", "loads_f"):
        values = record[key]
        if (not isinstance(values, list) or not values
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                           and math.isfinite(value) and value > 0 for value in values)):
            raise InputError(path, None, f"{key} is not a list of positive numbers")
    parts = record["digest"]
    if not isinstance(parts, dict) or sorted(parts) != sorted(PARTS) \
            or not all(isinstance(value, str) and len(value) == 64 for value in parts.values()):
        raise InputError(path, None, f"digest does not hold the five parts {', '.join(PARTS)}")
    return record


def check_record(record, folder, raw, current):
    path = Path(folder) / RECORD_FILE
    if tuple(record["slews_s"]) != tuple(raw.slews_s) or tuple(record["loads_f"]) != tuple(raw.loads_f):
        raise InputError(path, None, "the final grid differs from the grid of the raw results")
    changed = changed_parts(record["digest"], current)
    if changed:
        names = ", ".join(PART_NAMES[part] for part in changed)
        raise InputError(path, None, f"the raw results were made before a change to {names}; run characterise again")
    return record
