import csv
import hashlib
import io
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import header as headers
from ..bench import completion
from ..bench.session import input_digest
from ..bench.settings import read_transient
from ..device.sweep import field as number_field
from ..errors import InputError
from ..reporting import commit
from . import proofs

SUFFIX = ".proof.json"
PASS = "pass"
FAIL = "fail"

# The proof module and the modules whose numbers it uses, read from the clone. A change to any of them
# leaves every record stale, so the list holds only code that the proofs' figures pass through.
PROOF_CODE = (
    "src/ufcellpower/qa/proofs.py",
    "src/ufcellpower/liberty/reader.py",
    "src/ufcellpower/bench/interpolate.py",
    "src/ufcellpower/liberty/energy.py",
    "src/ufcellpower/bounds.py",
    "src/ufcellpower/bench/session.py",
    "src/ufcellpower/bench/arcs.py",
    "src/ufcellpower/bench/input_power.py",
    "src/ufcellpower/bench/leakage.py",
    "src/ufcellpower/bench/rules.py",
    "src/ufcellpower/bench/settings.py",
    "src/ufcellpower/bench/ngspice.py",
    "src/ufcellpower/bench/run_folder.py",
    "src/ufcellpower/stages.py",
    "src/ufcellpower/header.py",
    "src/ufcellpower/logic.py",
    "src/ufcellpower/errors.py",
)

DIGESTS = {
    "written_file": "the written file",
    "cell_inputs": "the cell's entry in the cell list, its netlist or its corner",
    "deck_templates": "the deck templates",
    "transient_settings": "the transient settings",
    "accuracy_bounds": "spec/accuracy.toml",
    "proof_code": "the proof's code",
}
# The parts of the raw results' input digest that belong to the cell, joined into one
CELL_PARTS = ("cell_entry", "netlist", "corner")

FIELDS = ("cell", "library", "corner", "generator", "verdict", "worst_share", "comparisons", "proofs", "digests")
PROOF_FIELDS = ("verdict", "worst_share", "comparisons", "worst")
SHA256 = re.compile(r"[0-9a-f]{64}")


def record_path(library_file):
    return Path(library_file).with_suffix(SUFFIX)


def library_file(liberty_root, corner, library, cell):
    return Path(liberty_root) / corner / library / f"{cell}.lib"


# DIGESTS

def file_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise InputError(path, None, f"cannot read: {error.strerror}") from None


def code_digest(root):
    digest = hashlib.sha256()
    for name in PROOF_CODE:
        path = Path(root) / name
        try:
            text = path.read_bytes()
        except OSError:
            raise InputError(path, None, "missing source of the proof") from None
        digest.update(name.encode() + b"\0" + text + b"\0")
    return digest.hexdigest()


def digests(root, path, cell, library, corner):
    root = Path(root)
    target = headers.load_target(root, cell, library, corner)
    parts = input_digest(root, target, read_transient(root / "inputs" / "transient.toml"))
    return {
        "written_file": file_digest(path),
        "cell_inputs": completion.text_digest(completion.canonical({part: parts[part] for part in CELL_PARTS})),
        "deck_templates": parts["deck_templates"],
        "transient_settings": parts["transient_settings"],
        "accuracy_bounds": file_digest(root / "spec" / "accuracy.toml"),
        "proof_code": code_digest(root),
    }


def changed(recorded, current):
    return [name for name in DIGESTS if recorded[name] != current[name]]


# WRITING A RECORD

def describe(comparison):
    name = " ".join(filter(None, (comparison.group, comparison.origin, comparison.figure)))
    where = f" at slew {comparison.slew_s:.4g} s, load {comparison.load_f:.4g} F" if comparison.load_f else ""
    return (f"{name}{where}: table {comparison.table:.5g}, direct {comparison.direct:.5g}, "
            f"allowed {comparison.limit:.3g}")


def verdict(comparisons):
    return PASS if all(comparison.passed for comparison in comparisons) else FAIL


def summary(found):
    """Verdict, worst share of the bound and count of comparisons of each proof and of all of them."""
    every = [comparison for name in proofs.PER_CELL for comparison in found[name]]
    parts = {}
    for name in proofs.PER_CELL:
        worst = proofs.worst(found[name])
        parts[name] = dict(verdict=verdict(found[name]), worst_share=worst.share, comparisons=len(found[name]),
                           worst=describe(worst))
    return dict(verdict=PASS if all(part["verdict"] == PASS for part in parts.values()) else FAIL,
                worst_share=proofs.worst(every).share, comparisons=len(every), proofs=parts)


def generator(liberty_root, cell, library, corner):
    return f"ufcellpower prove --liberty {liberty_root} --library {library} --corner {corner} {cell}"


def write_record(path, record):
    # Sorted keys and one trailing newline, so that a rerun of an unchanged proof gives the same bytes.
    # The text goes to a side file first, so that an interrupted write leaves no half record.
    path = Path(path)
    text = json.dumps(record, sort_keys=True, indent=2, allow_nan=False) + "\n"
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def prove(root, cell, library, corner, liberty_root, run_folder, out=None):
    """Runs every per-cell proof on one written file and writes its record, verdict fail included, with the
    comparisons of energy_points beside the proof's runs. Nothing is written when a proof stops before its
    end or an input changes while it runs."""
    path = library_file(liberty_root, corner, library, cell)
    before = digests(root, path, cell, library, corner)
    found = proofs.per_cell(root, cell, library, corner, liberty_root, run_folder)
    moved = changed(before, digests(root, path, cell, library, corner))
    if moved:
        raise InputError(path, None, f"{', '.join(DIGESTS[name] for name in moved)} changed while the proof "
                         "ran, so no record was written; prove it again")
    command = generator(liberty_root, cell, library, corner)
    record = dict(cell=cell, library=library, corner=corner, generator=command, digests=before, **summary(found))
    write_comparisons(comparisons_path(run_folder), found["energy_points"], command, commit(root), before)
    return write_record(out or record_path(path), record), record


# COMPARISONS OF THE UNSEEN POINTS

COMPARISONS = "energy_points.csv"
COMPARISON_COLUMNS = ("group", "figure", "origin", "slew_s", "load_f", "table_j", "direct_j", "allowed_j")
STATEMENT = re.compile(r"# Generated by (.+) (at commit \S+(?: with uncommitted changes in the working tree)?"
                       r"|outside a git checkout)\. Do not edit\.")
DIGEST_LINE = re.compile(r"# digest (\w+) ([0-9a-f]{64})")


@dataclass(frozen=True)
class Compared:
    group: str
    figure: str
    origin: str
    slew_s: float
    load_f: float
    table_j: float
    direct_j: float
    allowed_j: float
    line: int

    @property
    def share(self):
        """The table less the direct run over the allowed error, sign kept."""
        return (self.table_j - self.direct_j) / self.allowed_j


@dataclass(frozen=True)
class Comparisons:
    path: Path
    generator: str
    where: str
    digests: dict
    rows: list


def comparisons_path(run_folder):
    return Path(run_folder) / COMPARISONS


def comparisons_text(comparisons, command, revision, recorded):
    buffer = io.StringIO()
    where = f"at commit {revision}" if revision else "outside a git checkout"
    buffer.write(f"# Generated by {command} {where}. Do not edit.\n")
    for name in DIGESTS:
        buffer.write(f"# digest {name} {recorded[name]}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COMPARISON_COLUMNS)
    for comparison in comparisons:
        writer.writerow([comparison.group, comparison.figure, comparison.origin, repr(float(comparison.slew_s)),
                         repr(float(comparison.load_f)), repr(float(comparison.table)),
                         repr(float(comparison.direct)), repr(float(comparison.limit))])
    return buffer.getvalue()


def write_comparisons(path, comparisons, command, revision, recorded):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(comparisons_text(comparisons, command, revision, recorded))
    os.replace(partial, path)
    return path


def read_comparisons(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(path, None, "no comparisons of energy_points; prove the cell with make records") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, None, f"cannot read: {error}") from None
    statement = STATEMENT.fullmatch(lines[0]) if lines else None
    if not statement:
        raise InputError(path, 1, "the first line does not name the file's generator")
    found = {}
    for number, name in enumerate(DIGESTS, start=2):
        match = DIGEST_LINE.fullmatch(lines[number - 1]) if number <= len(lines) else None
        if not match or match.group(1) != name:
            raise InputError(path, number, f"expected the digest {name}")
        found[name] = match.group(2)
    number = len(DIGESTS) + 2
    if number > len(lines) or next(csv.reader([lines[number - 1]]), []) != list(COMPARISON_COLUMNS):
        raise InputError(path, number, f"the header row is not {','.join(COMPARISON_COLUMNS)}")
    rows = []
    for line in range(number + 1, len(lines) + 1):
        values = next(csv.reader([lines[line - 1]]), [])
        if len(values) != len(COMPARISON_COLUMNS):
            raise InputError(path, line, f"{len(values)} fields where the header has {len(COMPARISON_COLUMNS)}")
        names = dict(zip(COMPARISON_COLUMNS[:3], values[:3]))
        for column, value in names.items():
            if not value:
                raise InputError(path, line, f"empty {column}")
        numbers = {column: number_field(path, line, column, text)
                   for column, text in zip(COMPARISON_COLUMNS[3:], values[3:])}
        if numbers["allowed_j"] <= 0:
            raise InputError(path, line, "allowed_j is not positive")
        rows.append(Compared(**names, **numbers, line=line))
    if not rows:
        raise InputError(path, number, "no comparison below the header row")
    return Comparisons(path, statement.group(1), statement.group(2), found, rows)


# READING A RECORD

def share(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value > 0


def exact_keys(path, value, expected, what):
    if not isinstance(value, dict):
        raise InputError(path, None, f"{what} is not a JSON object")
    missing = [key for key in expected if key not in value]
    unknown = sorted(key for key in value if key not in expected)
    if missing:
        raise InputError(path, None, f"{what} lacks the field {', '.join(missing)}")
    if unknown:
        raise InputError(path, None, f"{what} has the unknown field {', '.join(unknown)}")


def check_summary(path, part, what):
    if part["verdict"] not in (PASS, FAIL):
        raise InputError(path, None, f"{what} has verdict {part['verdict']!r}, neither {PASS} nor {FAIL}")
    if not share(part["worst_share"]):
        raise InputError(path, None, f"{what} has a worst share that is not a number of at least 0")
    if not count(part["comparisons"]):
        raise InputError(path, None, f"{what} has a count of comparisons that is not a whole number above 0")
    if part["verdict"] == PASS and part["worst_share"] > 1:
        raise InputError(path, None, f"{what} passed with a worst share of {part['worst_share']:.4g}, beyond the bound")


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, None, f"cannot read: {error.strerror}") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(path, error.lineno, f"not JSON: {error.msg}") from None
    exact_keys(path, record, FIELDS, "the record")
    for key in ("cell", "library", "corner", "generator"):
        if not isinstance(record[key], str) or not record[key]:
            raise InputError(path, None, f"{key} is not a name")
    check_summary(path, record, "the record")
    exact_keys(path, record["proofs"], proofs.PER_CELL, "proofs")
    for name in proofs.PER_CELL:
        exact_keys(path, record["proofs"][name], PROOF_FIELDS, f"proof {name}")
        check_summary(path, record["proofs"][name], f"proof {name}")
    if record["verdict"] != (PASS if all(part["verdict"] == PASS for part in record["proofs"].values()) else FAIL):
        raise InputError(path, None, f"verdict {record['verdict']} disagrees with the verdicts of its proofs")
    exact_keys(path, record["digests"], DIGESTS, "digests")
    for name, value in record["digests"].items():
        if not isinstance(value, str) or not SHA256.fullmatch(value):
            raise InputError(path, None, f"digest {name} is not a SHA-256 in hexadecimal")
    return record


# THE CHECK OF COMMITTED FILES

@dataclass
class Finding:
    path: Path
    reasons: list
    worst_share: float = None

    @property
    def passed(self):
        return not self.reasons

    def describe(self):
        if self.passed:
            return f"{self.path}: proof record passed, worst share {self.worst_share:.3g} of the bound, every digest matches"
        return f"{self.path}: {'; '.join(self.reasons)}"


def check_file(root, path):
    path = Path(path)
    corner, library, cell = path.parts[-3], path.parts[-2], path.stem
    record_file = record_path(path)
    if not record_file.exists():
        return Finding(path, [f"no proof record {record_file}; prove the file with make lib or ufcellpower prove"])
    try:
        record = read_record(record_file)
        if (record["cell"], record["library"], record["corner"]) != (cell, library, corner):
            return Finding(path, [f"{record_file} is the record of {record['cell']} of {record['library']} "
                                  f"at {record['corner']}"])
        current = digests(root, path, cell, library, corner)
    except InputError as error:
        return Finding(path, [str(error)])
    reasons = []
    if record["verdict"] != PASS:
        worst = max(record["proofs"], key=lambda name: record["proofs"][name]["worst_share"])
        reasons.append(f"{record_file} holds verdict {record['verdict']}, worst share "
                       f"{record['worst_share']:.3g} of the bound in {worst}")
    reasons += [f"{record_file} is stale, digest {name} differs: {DIGESTS[name]} changed since the proof"
                for name in changed(record["digests"], current)]
    return Finding(path, reasons, record["worst_share"])


def check(root, liberty_root, files=()):
    """A finding per per-cell library, the ones named or every one under the root, and one per record
    under the root whose library file is gone."""
    liberty_root = Path(liberty_root)
    paths = sorted(Path(path) for path in files) or sorted(liberty_root.glob("*/*/*.lib"))
    if not paths:
        raise InputError(liberty_root, None, "no per-cell library to check")
    findings = [check_file(root, path) for path in paths]
    if not files:
        for record_file in sorted(liberty_root.glob(f"*/*/*{SUFFIX}")):
            if not record_file.with_name(record_file.name[:-len(SUFFIX)] + ".lib").exists():
                findings.append(Finding(record_file, ["a proof record without its library file; remove it"]))
    return findings
