import ast
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from ufcellpower import cli
from ufcellpower.errors import InputError, MeasurementError
from ufcellpower.qa import proofs, records

from test_imports import GRAPH

ROOT = Path(__file__).resolve().parents[2]
CELL, LIBRARY, CORNER = "ufc_inv_svt_1", "own1v8", "nominal-bench"
WRITTEN = Path("liberty") / CORNER / LIBRARY / f"{CELL}.lib"
RECORD = WRITTEN.with_suffix(".proof.json")
PROVE = ["prove", "--library", LIBRARY, "--corner", CORNER, CELL]


@pytest.fixture
def project(tmp_path, monkeypatch):
    folder = tmp_path / "project"
    for name in ("inputs", "decks", "cells", "spec"):
        shutil.copytree(ROOT / name, folder / name)
    for name in records.PROOF_CODE:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    (folder / WRITTEN).parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "qa" / f"{CELL}.lib", folder / WRITTEN)
    monkeypatch.chdir(folder)
    return folder


def comparison(share, figure="energy rise"):
    direct, limit = 100e-15, 5e-15
    return proofs.Comparison(CELL, "Y/A", figure, 1e-10, 1e-14, direct + share * limit, direct, limit, "draw")


def fake_proofs(monkeypatch, shares):
    found = {name: [comparison(share)] for name, share in zip(proofs.PER_CELL, shares)}
    monkeypatch.setattr(proofs, "per_cell", lambda *args: found)


def prove(project, monkeypatch, shares=(0.2, 0.4, 0.6, 0.1)):
    fake_proofs(monkeypatch, shares)
    return records.prove(project, CELL, LIBRARY, CORNER, Path("liberty"), project / "build" / "run")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def append(path, line):
    path.write_text(path.read_text() + line)


def moved_netlist(root):
    # The same netlist under another name changes the cell's entry alone
    shutil.copy(root / "cells" / f"{CELL}.spice", root / "cells" / f"{CELL}_moved.spice")
    edit(root / "inputs" / "cells.toml", f'netlist = "cells/{CELL}.spice"', f'netlist = "cells/{CELL}_moved.spice"')


# One edit for each input that a record digests
EDITS = {
    "written file": ("written_file", lambda root: append(root / WRITTEN, "/* edited */\n")),
    "netlist": ("cell_inputs", lambda root: append(root / "cells" / f"{CELL}.spice", "* edited\n")),
    "cell list entry": ("cell_inputs", lambda root: moved_netlist(root)),
    "corner": ("cell_inputs", lambda root: edit(root / "inputs" / "corners.toml",
                                                "temperature = 25.0", "temperature = 27.0")),
    "deck template": ("deck_templates", lambda root: append(root / "decks" / "arcs.sp", "* edited\n")),
    "transient settings": ("transient_settings", lambda root: edit(root / "inputs" / "transient.toml",
                                                                   "reltol = 0.0005", "reltol = 0.001")),
    "accuracy bounds": ("accuracy_bounds", lambda root: edit(root / "spec" / "accuracy.toml",
                                                             "points_per_arc = 8", "points_per_arc = 9")),
    "proof code": ("proof_code", lambda root: append(root / "src" / "ufcellpower" / "qa" / "proofs.py", "# edited\n")),
}


# WRITING A RECORD

@pytest.mark.parametrize("shares", [(0.3, 0.9), (0.9, 0.3)])
def test_the_worst_share_is_the_greatest_in_either_order(shares):
    found = {name: [comparison(share) for share in shares] for name in proofs.PER_CELL}
    summary = records.summary(found)
    assert summary["worst_share"] == pytest.approx(0.9)
    assert all(part["worst_share"] == pytest.approx(0.9) for part in summary["proofs"].values())


@pytest.mark.parametrize("shares", [(0.3, 0.9, 0.1, 0.2), (0.9, 0.3, 0.2, 0.1)])
def test_the_record_takes_the_worst_proof_in_either_order(shares):
    summary = records.summary({name: [comparison(share)] for name, share in zip(proofs.PER_CELL, shares)})
    assert summary["worst_share"] == pytest.approx(0.9)
    assert summary["comparisons"] == len(proofs.PER_CELL)


def test_a_passing_proof_writes_its_record_and_exits_0(project, monkeypatch, capsys):
    fake_proofs(monkeypatch, (0.2, 0.4, 0.6, 0.1))
    assert cli.main(PROVE) == 0
    record = json.loads((project / RECORD).read_text())
    assert record["verdict"] == "pass"
    assert record["generator"] == f"ufcellpower prove --liberty liberty --library {LIBRARY} --corner {CORNER} {CELL}"
    assert record["worst_share"] == pytest.approx(0.6)
    assert sorted(record["digests"]) == sorted(records.DIGESTS)
    assert f"wrote {RECORD} with verdict pass" in capsys.readouterr().out


def test_a_failing_proof_writes_verdict_fail_and_exits_1(project, monkeypatch):
    fake_proofs(monkeypatch, (0.2, 1.5, 0.6, 0.1))
    assert cli.main(PROVE) == 1
    record = json.loads((project / RECORD).read_text())
    assert record["verdict"] == "fail"
    assert record["proofs"]["edge_points"]["verdict"] == "fail"
    assert record["proofs"]["energy_points"]["verdict"] == "pass"


def test_a_rerun_gives_the_same_bytes_with_sorted_keys(project, monkeypatch):
    path, _ = prove(project, monkeypatch)
    first = path.read_bytes()
    prove(project, monkeypatch)
    assert path.read_bytes() == first
    assert first.endswith(b"}\n") and not first.endswith(b"\n\n")
    assert list(json.loads(first)) == sorted(json.loads(first))


def test_a_proof_that_stops_writes_no_record(project, monkeypatch):
    def stopped(*args):
        raise MeasurementError("bench arcs failed")
    monkeypatch.setattr(proofs, "per_cell", stopped)
    assert cli.main(PROVE) == 1
    assert not (project / RECORD).exists()
    assert not list((project / "build").rglob(records.COMPARISONS))


def test_a_file_changed_while_the_proof_ran_writes_no_record(project, monkeypatch):
    def changing(*args):
        append(project / WRITTEN, "/* rewritten */\n")
        return {name: [comparison(0.1)] for name in proofs.PER_CELL}
    monkeypatch.setattr(proofs, "per_cell", changing)
    with pytest.raises(InputError, match="the written file changed while the proof ran"):
        records.prove(project, CELL, LIBRARY, CORNER, Path("liberty"), project / "build" / "run")
    assert not (project / RECORD).exists()


# COMPARISONS OF THE UNSEEN POINTS

def test_prove_keeps_the_comparisons_of_energy_points_in_its_run_folder(project, monkeypatch):
    _, record = prove(project, monkeypatch)
    compared = records.read_comparisons(project / "build" / "run" / records.COMPARISONS)
    assert compared.digests == record["digests"]
    assert compared.generator == record["generator"]
    assert compared.where == "outside a git checkout"
    assert [row.share for row in compared.rows] == pytest.approx([0.2])
    assert (compared.rows[0].group, compared.rows[0].figure, compared.rows[0].origin) == ("Y/A", "energy rise", "draw")


def test_a_failing_proof_keeps_its_comparisons_too(project, monkeypatch):
    fake_proofs(monkeypatch, (1.5, 0.4, 0.6, 0.1))
    assert cli.main(PROVE) == 1
    compared = records.read_comparisons(Path("build/run/proof") / LIBRARY / CORNER / CELL / records.COMPARISONS)
    assert [row.share for row in compared.rows] == pytest.approx([1.5])


@pytest.fixture
def compared(project, monkeypatch):
    prove(project, monkeypatch)
    return project / "build" / "run" / records.COMPARISONS


@pytest.mark.parametrize("old, new, line, said", [
    ("# Generated by", "# Made by", 1, "generator"),
    ("# digest cell_inputs", "# digest deck_templates", 3, "expected the digest cell_inputs"),
    ("group,figure,origin", "figure,group,origin", 8, "header row"),
    (",energy rise,draw,", ",,draw,", 9, "empty figure"),
    ("1e-10,", "1e-10s,", 9, "slew_s is not a number: '1e-10s'"),
    ("1e-10,", "inf,", 9, "slew_s is inf"),
    (",5e-15\n", ",0.0\n", 9, "allowed_j is not positive"),
    (",5e-15\n", ",5e-15,1\n", 9, "9 fields"),
])
def test_a_garbled_comparisons_file_is_refused(compared, old, new, line, said):
    edit(compared, old, new)
    with pytest.raises(InputError) as caught:
        records.read_comparisons(compared)
    assert (caught.value.path, caught.value.line) == (str(compared), line)
    assert said in caught.value.message


def test_a_comparisons_file_without_rows_is_refused(compared):
    compared.write_text("".join(compared.read_text().splitlines(keepends=True)[:8]))
    with pytest.raises(InputError, match="no comparison below the header row"):
        records.read_comparisons(compared)


def test_a_missing_comparisons_file_is_refused(tmp_path):
    with pytest.raises(InputError, match="no comparisons of energy_points; prove the cell with make records"):
        records.read_comparisons(tmp_path / records.COMPARISONS)


@pytest.mark.parametrize("edit_of", sorted(EDITS))
def test_each_input_changes_its_own_digest(project, edit_of):
    name, change = EDITS[edit_of]
    before = records.digests(project, WRITTEN, CELL, LIBRARY, CORNER)
    change(project)
    assert records.changed(before, records.digests(project, WRITTEN, CELL, LIBRARY, CORNER)) == [name]


def test_the_proof_code_holds_every_module_that_the_proofs_import():
    imported = {"src/" + module.replace(".", "/") + ".py" for module in GRAPH["ufcellpower.qa.proofs"]}
    assert imported - set(records.PROOF_CODE) == set()
    assert all((ROOT / name).is_file() for name in records.PROOF_CODE)


def test_the_record_covers_every_per_cell_proof_of_the_library_tests():
    tree = ast.parse((ROOT / "tests" / "proof" / "test_library.py").read_text())
    per_cell = {node.name for node in tree.body if isinstance(node, ast.FunctionDef)
                and node.name.startswith("test_") and "cell" in [argument.arg for argument in node.args.args]}
    assert per_cell == {f"test_{name}" for name in proofs.PER_CELL}
    spec = importlib.util.spec_from_file_location("proof_conftest", ROOT / "tests" / "proof" / "conftest.py")
    shares = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(shares)
    assert set(shares.SIMULATED) <= per_cell


def test_a_missing_proof_source_stops_the_digest(project):
    (project / records.PROOF_CODE[-1]).unlink()
    with pytest.raises(InputError, match="missing source of the proof"):
        records.code_digest(project)


# THE CHECK OF COMMITTED FILES

def only_finding(project):
    findings = records.check(project, Path("liberty"))
    assert len(findings) == 1
    return findings[0]


def test_a_matching_record_passes(project, monkeypatch, capsys):
    prove(project, monkeypatch)
    finding = only_finding(project)
    assert finding.passed, finding.describe()
    assert finding.describe() == f"{WRITTEN}: proof record passed, worst share 0.6 of the bound, every digest matches"
    assert cli.main(["qa", "records"]) == 0
    assert "1 of 1 per-cell libraries carry a passing proof record" in capsys.readouterr().out


def test_a_missing_record_is_refused(project, capsys):
    finding = only_finding(project)
    assert not finding.passed
    assert finding.describe() == (f"{WRITTEN}: no proof record {RECORD}; prove the file with make lib or "
                                  "ufcellpower prove")
    assert cli.main(["qa", "records"]) == 1
    assert f"{WRITTEN}: no proof record" in capsys.readouterr().out


def test_a_record_with_verdict_fail_is_refused(project, monkeypatch):
    prove(project, monkeypatch, shares=(0.2, 0.4, 1.5, 0.1))
    finding = only_finding(project)
    assert not finding.passed
    assert str(WRITTEN) in finding.describe()
    assert "holds verdict fail, worst share 1.5 of the bound in leakage_against_lower_gmin" in finding.describe()


@pytest.mark.parametrize("edit_of", sorted(EDITS))
def test_a_stale_record_names_the_file_and_the_digest(project, monkeypatch, edit_of):
    name, change = EDITS[edit_of]
    prove(project, monkeypatch)
    change(project)
    finding = only_finding(project)
    assert not finding.passed
    assert finding.describe() == (f"{WRITTEN}: {RECORD} is stale, digest {name} differs: {records.DIGESTS[name]} "
                                  "changed since the proof")


def test_an_edited_digest_in_the_record_is_refused(project, monkeypatch):
    path, record = prove(project, monkeypatch)
    record["digests"]["proof_code"] = "0" * 64
    records.write_record(path, record)
    assert "digest proof_code differs" in only_finding(project).describe()


def test_a_garbled_record_is_refused(project, monkeypatch):
    path, _ = prove(project, monkeypatch)
    path.write_text(path.read_text()[:-20])
    finding = only_finding(project)
    assert not finding.passed
    assert finding.describe().startswith(f"{WRITTEN}: {RECORD}:")
    assert "not JSON" in finding.describe()


@pytest.mark.parametrize("field", records.FIELDS)
def test_a_record_missing_a_field_is_refused(project, monkeypatch, field):
    path, record = prove(project, monkeypatch)
    del record[field]
    records.write_record(path, record)
    finding = only_finding(project)
    assert not finding.passed
    assert f"{RECORD}: the record lacks the field {field}" in finding.describe()


@pytest.mark.parametrize("part, field", [("digests", "written_file"), ("proofs", "energy_points")])
def test_a_record_missing_a_nested_field_is_refused(project, monkeypatch, part, field):
    path, record = prove(project, monkeypatch)
    del record[part][field]
    records.write_record(path, record)
    assert f"{part} lacks the field {field}" in only_finding(project).describe()


def test_a_record_that_passes_beyond_the_bound_is_refused(project, monkeypatch):
    path, record = prove(project, monkeypatch)
    record["proofs"]["edge_points"]["worst_share"] = 1.2
    records.write_record(path, record)
    assert "proof edge_points passed with a worst share of 1.2, beyond the bound" in only_finding(project).describe()


def test_a_record_of_another_cell_is_refused(project, monkeypatch):
    path, record = prove(project, monkeypatch)
    record["cell"] = "ufc_inv_lvt_1"
    records.write_record(path, record)
    assert f"{RECORD} is the record of ufc_inv_lvt_1 of {LIBRARY} at {CORNER}" in only_finding(project).describe()


def test_a_record_without_its_library_file_is_refused(project, monkeypatch):
    path, _ = prove(project, monkeypatch)
    other = project / "liberty" / CORNER / "own3v3" / "ufc_inv_g5v_1.proof.json"
    other.parent.mkdir(parents=True)
    shutil.copy(path, other)
    findings = records.check(project, Path("liberty"))
    assert [finding.passed for finding in findings] == [True, False]
    assert findings[1].describe().endswith("a proof record without its library file; remove it")


def test_no_library_to_check_fails(project):
    (project / WRITTEN).unlink()
    with pytest.raises(InputError, match="no per-cell library to check"):
        records.check(project, Path("liberty"))
    assert cli.main(["qa", "records"]) == 1


def test_named_files_are_checked_alone(project, monkeypatch):
    prove(project, monkeypatch)
    findings = records.check(project, Path("liberty"), [WRITTEN])
    assert [finding.path for finding in findings] == [WRITTEN]
