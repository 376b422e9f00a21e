import os
import re
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import LibertyParserError, parse_liberty

from conftest import ROOT

# The CI sample that `make sample` writes just before `make qa` runs the proofs
SAMPLE_LIBERTY = ROOT / "build" / "liberty" / "nominal-bench"
LIBRARIES = (
    SAMPLE_LIBERTY / "hd-plain" / "sky130_fd_sc_hd__inv_4.lib",
    SAMPLE_LIBERTY / "own1v8" / "ufc_inv_svt_1.lib",
)
CASES = ROOT / "tests" / "cases" / "report_power"
DESIGN = CASES / "chain.v"
SCRIPT = CASES / "report_power.tcl"
INSTANCES = ("stage1", "stage2", "stage3", "stage4")
DONE = "report_power done"
TIMEOUT_S = 120

DEFINE_GROUP = re.compile(r"^[ \t]*define_group\s*\(\s*short_circuit_power\s*,\s*internal_power\s*\)\s*;[ \t]*\n", re.M)
GROUP_START = re.compile(r"^[ \t]*short_circuit_power\s*\(\s*\)\s*\{", re.M)
INTERNAL_POWER = re.compile(r"\binternal_power\s*\(\s*\)\s*\{")
WARNING = re.compile(r"\bwarning", re.I)
NUMBER = r"(-?\d+\.\d+e[+-]\d+)"
TOTAL_ROW = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%$", re.M)
INSTANCE_ROW = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(\S+)$", re.M)


# TOOLS AND FILES

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the libraries cannot be checked with it")
    return path


def written(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make sample` writes it before the proofs run")
    return path


def run(command, log, env=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, env=env)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(map(str, command))} did not end within {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"{command[0]} exited with {result.returncode}, see {log}"
    return result.stdout + result.stderr


# REMOVING THE SHORT-CIRCUIT GROUPS

def closing_brace(text, opening):
    depth = 0
    position = opening
    while position < len(text):
        character = text[position]
        if character == '"':
            # Skip the string, escapes included, so that a brace inside quotes is not counted
            position += 1
            while position < len(text) and text[position] != '"':
                position += 2 if text[position] == "\\" else 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise ValueError(f"comment opened at character {position} is never closed")
            position = end + 1
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position
        position += 1
    raise ValueError(f"group opened at character {opening} is never closed")


def without_short_circuit(text):
    declarations = DEFINE_GROUP.findall(text)
    if len(declarations) != 1:
        raise ValueError(f"{len(declarations)} define_group lines for short_circuit_power where one is written")
    text = DEFINE_GROUP.sub("", text)
    kept = []
    position = 0
    removed = 0
    for match in GROUP_START.finditer(text):
        if match.start() < position:
            raise ValueError(f"short_circuit_power group at character {match.start()} lies inside another")
        closing = closing_brace(text, match.end() - 1)
        line_end = text.find("\n", closing)
        line_end = len(text) if line_end < 0 else line_end + 1
        if text[closing + 1:line_end].strip():
            raise ValueError(f"text follows the closing brace at character {closing}")
        kept.append(text[position:match.start()])
        position = line_end
        removed += 1
    kept.append(text[position:])
    return "".join(kept), removed


def parsed(text, path):
    try:
        return parse_liberty(text)
    except LibertyParserError as error:
        pytest.fail(f"{path} does not parse: {error}")


def internal_power_tables(library):
    tables = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("internal_power"):
                for name in ("rise_power", "fall_power"):
                    for table in group.get_groups(name):
                        tables.append(np.asarray(table.get_array("values"), dtype=float))
    return tables


def stripped_copies(folder):
    copies = []
    for path in LIBRARIES:
        text, _ = without_short_circuit(written(path).read_text())
        copy = folder / "without_short_circuit" / path.parent.name / path.name
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(text)
        copies.append(copy)
    return copies


# OPENSTA

def report_power(libraries, log):
    environment = dict(os.environ, REPORT_POWER_DESIGN=str(DESIGN),
                       REPORT_POWER_LIBERTY=" ".join(f"{{{path}}}" for path in libraries))
    output = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(SCRIPT)], log, environment)
    assert DONE in output, f"the script stopped before its end, see {log}"
    return output


def total_internal_power(report, log):
    rows = TOTAL_ROW.findall(report)
    assert len(rows) == 1, f"{len(rows)} Total rows in the design report, see {log}"
    return float(rows[0][0])


def instance_internal_power(report, log):
    powers = {row[4]: float(row[0]) for row in INSTANCE_ROW.findall(report) if row[4] in INSTANCES}
    assert sorted(powers) == sorted(INSTANCES), f"instance rows {sorted(powers)}, see {log}"
    return powers


# TESTS

@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_copy_without_short_circuit_groups(path):
    text = written(path).read_text()
    groups = len(INTERNAL_POWER.findall(text))
    stripped, removed = without_short_circuit(text)
    assert groups > 0, f"{path} holds no internal_power group"
    assert removed == groups, f"{path}: {removed} short_circuit_power groups for {groups} internal_power groups"
    assert "short_circuit_power" not in stripped
    before = internal_power_tables(parsed(text, path))
    after = internal_power_tables(parsed(stripped, f"{path} without short_circuit_power"))
    assert len(after) == 2 * groups
    assert len(before) == len(after)
    for table, kept in zip(before, after):
        assert np.array_equal(table, kept)


def test_report_power_same_without_short_circuit_groups(run_folder):
    as_written = report_power([written(path) for path in LIBRARIES], run_folder / "as_written.log")
    stripped = report_power(stripped_copies(run_folder), run_folder / "without_short_circuit.log")
    assert not WARNING.search(as_written), f"OpenSTA warns on the written libraries, see {run_folder / 'as_written.log'}"
    assert not WARNING.search(stripped), f"OpenSTA warns on the copies, see {run_folder / 'without_short_circuit.log'}"
    assert as_written == stripped
    assert total_internal_power(as_written, run_folder / "as_written.log") > 0
    powers = instance_internal_power(as_written, run_folder / "as_written.log")
    assert all(power != 0 for power in powers.values()), powers


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_yosys_reads_without_warning(path, run_folder):
    log = run_folder / "yosys.log"
    output = run([tool("yosys"), "-p", f'read_liberty -lib "{written(path)}"'], log)
    assert "Imported 1 cell types" in output, f"yosys did not import the cell, see {log}"
    assert not WARNING.search(output), f"yosys warns on {path}, see {log}"
