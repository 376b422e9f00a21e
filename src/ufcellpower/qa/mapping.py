import os
import re
import shutil
import signal
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from .. import logic
from ..errors import UfcError
from ..liberty.merge import merged_path
from ..liberty.reader import text_of
from .coverage import read_pending

SYNTH = Path("synth")
PENDING = Path("signoff/pending")
PENDING_KEY = "ufcellpower:mapping:{library}"
SCRIPT = "map.tcl"
OUT = Path("build/synth")
TIME_LIMIT_S = 300

# ABC's own lines that say why it stopped, before Yosys's closing ERROR line
ABC_REASONS = ("Assertion", "cannot be used", "Could not match")

HEADER = re.compile(r"^=== (.+) ===$")
COUNT = re.compile(r"^(\d+)\s+(?:([-+0-9.eE]+)\s+)?(\S.*)$")
DECORATION = ("+", "|", "Chip area for module", "of which used for sequential")
TOTALS = ("wires", "wire bits", "public wires", "public wire bits", "ports", "port bits",
          "memories", "memory bits", "processes", "cells")


class MappingError(UfcError):
    pass


@dataclass(frozen=True)
class Stat:
    module: str
    cells: dict


@dataclass(frozen=True)
class Mapping:
    library: str
    liberty: Path
    design: Path
    cells: dict
    seconds: float

    def describe(self):
        return (f"{self.library}: {self.design.name} mapped to {sum(self.cells.values())} cells of "
                f"{self.liberty.name} ({listing(self.cells)}) in {self.seconds:.1f} s")


# LIBRARY FUNCTIONS

def read_cells(path):
    """Each cell of a Liberty file with its input pins and its output functions."""
    try:
        library = parse_liberty(Path(path).read_text())
    except (LibertyParserError, OSError, UnicodeDecodeError) as error:
        raise MappingError(f"cannot read {path}: {error}") from None
    cells = {}
    for cell in library.get_groups("cell"):
        pins = cell.get_groups("pin")
        inputs = [text_of(pin.args[0]) for pin in pins if text_of(pin.get("direction")) == "input"]
        functions = []
        for pin in pins:
            if text_of(pin.get("direction")) == "output" and pin.get("function") is not None:
                try:
                    functions.append(logic.parse(text_of(pin.get("function"))))
                except ValueError as error:
                    raise MappingError(f"{path}: cell {text_of(cell.args[0])}: {error}") from None
        cells[text_of(cell.args[0])] = (inputs, functions)
    return cells


def outputs(expr, inputs):
    return [value for _, value in logic.truth_table(expr, inputs)]


def is_inverter(inputs, expr):
    return len(inputs) == 1 and outputs(expr, inputs) == [True, False]


def is_two_input_and(inputs, expr):
    # AND, NAND, OR and NOR, with either input inverted or not: one row of four differs from the rest
    return len(inputs) == 2 and sum(outputs(expr, inputs)) in (1, 3)


def choose_design(cells, synth=SYNTH):
    """ABC's mappers need a two-input AND in some phase for every AND node of the design. A library
    without one can only map inverters."""
    functions = [(inputs, expr) for inputs, exprs in cells.values() for expr in exprs]
    if any(is_two_input_and(inputs, expr) for inputs, expr in functions):
        return synth / "gates.v"
    if any(is_inverter(inputs, expr) for inputs, expr in functions):
        return synth / "inverters.v"
    return None


# STAT

def read_stat(stat):
    lines = stat.splitlines()
    headers = [number for number, line in enumerate(lines) if HEADER.match(line.strip())]
    if not headers:
        raise MappingError("the stat section names no module")
    if len(headers) > 1:
        raise MappingError(f"the stat section names {len(headers)} modules where the design has one")
    module = HEADER.match(lines[headers[0]].strip()).group(1)
    totals, cells = {}, {}
    for number, line in enumerate(lines[headers[0] + 1:], headers[0] + 2):
        stripped = line.strip()
        if not stripped or stripped.startswith(DECORATION):
            continue
        match = COUNT.match(stripped)
        if not match:
            raise MappingError(f"stat line {number} is not a count: {stripped!r}")
        count, _, label = match.groups()
        if label in TOTALS:
            totals[label] = int(count)
        elif "cells" in totals:
            cells[label] = cells.get(label, 0) + int(count)
        else:
            raise MappingError(f"stat line {number} counts {label!r} before the cells")
    if sum(cells.values()) != totals.get("cells", 0):
        raise MappingError(f"the stat section counts {totals.get('cells', 0)} cells in all and "
                           f"{sum(cells.values())} by type")
    return Stat(module, cells)


def listing(cells):
    return ", ".join(f"{count} {cell}" for cell, count in sorted(cells.items()))


def judge(stat, library_cells, name):
    ours = {cell: count for cell, count in stat.cells.items() if cell in library_cells}
    others = {cell: count for cell, count in stat.cells.items() if cell not in library_cells}
    if not ours:
        raise MappingError(f"the mapped design holds no cell of {name}" + (f", only {listing(others)}" if others else ""))
    if others:
        raise MappingError(f"the mapped design holds cells outside {name}: {listing(others)}")
    return ours


# YOSYS

def reason(log_text):
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]
    for line in lines:
        if any(marker in line for marker in ABC_REASONS):
            return line
    errors = [line for line in lines if line.startswith("ERROR:")]
    return errors[-1] if errors else (lines[-1] if lines else "no output")


def run_yosys(script, design, liberty, log, stat):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")
    # Yosys's abc hangs where TMPDIR is long (45 characters here) and TERM is dumb or unset, as in CI. It
    # also keeps ABC's reading of each Liberty file under TMPDIR keyed by the file's path, and here took a
    # stale one after an edit that kept the size. So each run gets a short folder of its own under /tmp.
    with tempfile.TemporaryDirectory(prefix="ufc-map-", dir="/tmp") as scratch:
        environment = dict(os.environ, TMPDIR=scratch, DESIGN=str(design), TOP=design.stem,
                           LIBERTY=str(liberty), STAT=str(stat))
        with open(log, "w") as handle:
            process = subprocess.Popen([yosys, "-c", str(script)], cwd=scratch, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                       start_new_session=True)
            try:
                status = process.wait(timeout=TIME_LIMIT_S)
            except subprocess.TimeoutExpired:
                raise MappingError(f"yosys did not finish within {TIME_LIMIT_S} s (log {log})") from None
            finally:
                if process.poll() is None:
                    os.killpg(process.pid, signal.SIGKILL)
                    process.wait()
    if status < 0:
        raise MappingError(f"yosys ended by {signal.Signals(-status).name}: {reason(log.read_text())} (log {log})")
    if status:
        raise MappingError(f"yosys exited {status}: {reason(log.read_text())} (log {log})")


def map_design(script, design, liberty, cells, log):
    """Map one design with one Liberty file of the cells given and return the counts of its cells, or fail."""
    log = Path(log)
    stat = log.resolve().with_suffix(".stat")
    log.parent.mkdir(parents=True, exist_ok=True)
    stat.unlink(missing_ok=True)
    run_yosys(Path(script).resolve(), Path(design).resolve(), Path(liberty).resolve(), log, stat)
    if not stat.is_file() or not stat.read_text().strip():
        raise MappingError(f"yosys wrote no stat section (log {log})")
    return judge(read_stat(stat.read_text()), cells, Path(liberty).name)


def map_library(root, library, corner, merged, out=OUT):
    root = Path(root)
    liberty = merged_path(merged, corner, library)
    if not (root / liberty).is_file():
        raise MappingError(f"{liberty} does not exist; make merge writes it")
    cells = read_cells(root / liberty)
    design = choose_design(cells, root / SYNTH)
    if design is None:
        raise MappingError(f"no design under {SYNTH} is covered by {liberty.name}, which holds neither an "
                           "inverter nor a two-input AND or OR gate")
    started = time.monotonic()
    counts = map_design(root / SYNTH / SCRIPT, design, root / liberty, cells, Path(out) / corner / f"{library}.log")
    return Mapping(library, liberty, design, counts, time.monotonic() - started)


# PENDING LIST

def listed_libraries(root):
    path = Path(root) / PENDING
    if not path.is_file():
        raise MappingError(f"{path} does not exist, so no listed mapping can be told from a new failure")
    prefix = PENDING_KEY.format(library="")
    return {key[len(prefix):] for key, _, _ in read_pending(path) if key.startswith(prefix)}


def map_libraries(root, libraries, corner, merged, out=OUT):
    """Maps each library and returns its lines and the count of failures. A library whose mapping stands
    on the pending list still runs, and its failure is printed but not counted. Its success is counted,
    because the row must then leave the list."""
    listed = listed_libraries(root)
    lines, failures = [], 0
    for library in libraries:
        key = PENDING_KEY.format(library=library)
        try:
            mapping = map_library(root, library, corner, merged, out)
        except MappingError as error:
            if library in listed:
                lines.append(f"{library}: listed as {key}, fails: {error}")
            else:
                lines.append(f"{library}: FAILS: {error}")
                failures += 1
            continue
        if library in listed:
            lines.append(f"{mapping.describe()}; FAILS: {key} stands on the pending list, remove the row")
            failures += 1
        else:
            lines.append(mapping.describe())
    return lines, failures
