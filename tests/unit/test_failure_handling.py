import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ufcellpower import cli
from ufcellpower.bench import completion, ngspice, run_folder, session, settings
from ufcellpower.errors import InputError
from ufcellpower.header import load_target

ROOT = Path(__file__).resolve().parents[2]
XNOR2_RAW = ROOT / "tests" / "cases" / "liberty" / "raw" / "hd-plain" / "nominal-bench" / "sky130_fd_sc_hd__xnor2_1"
CELL = ["--library", "own1v8", "--corner", "nominal-bench", "ufc_inv_svt_1"]
OLD_LIBRARY = "library (old) { }\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    folder = tmp_path / "project"
    for name in ("inputs", "decks", "cells", "spec"):
        shutil.copytree(ROOT / name, folder / name)
    committed = folder / "liberty" / "nominal-bench" / "own1v8" / "ufc_inv_svt_1.lib"
    committed.parent.mkdir(parents=True)
    committed.write_text(OLD_LIBRARY)
    monkeypatch.chdir(folder)
    return folder


def committed_kept(project):
    return (project / "liberty" / "nominal-bench" / "own1v8" / "ufc_inv_svt_1.lib").read_text() == OLD_LIBRARY


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def fake_ngspice(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return folder


# INPUT ERRORS KEEP THE COMMITTED LIBRARY

INVERTER = '''name = "ufc_inv_svt_1"
library = "own1v8"
netlist = "cells/ufc_inv_svt_1.spice"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
function = { Y = "!A" }'''


def unclosed_string(project):
    edit(project / "inputs" / "cells.toml", 'function = { Y = "!A" }', 'function = { Y = "!A }')


def garbled_corners(project):
    edit(project / "inputs" / "corners.toml", "[[corner]]", "[[corner]")


def unknown_library_elsewhere(project):
    edit(project / "inputs" / "cells.toml", 'library = "hd-plain"', 'library = "hd-nothing"')


def wrong_kit(project):
    edit(project / "inputs" / "cells.toml", 'kit = "sky130"', 'kit = "nokit"')


def netlist_without_ends(project):
    edit(project / "cells" / "ufc_inv_svt_1.spice", ".ends ufc_inv_svt_1\n", "")


def ports_out_of_order(project):
    edit(project / "cells" / "ufc_inv_svt_1.spice", ".subckt ufc_inv_svt_1 A VGND VNB VPB VPWR Y",
         ".subckt ufc_inv_svt_1 Y VGND VNB VPB VPWR A")


def missing_header(project):
    edit(project / "inputs" / "corners.toml", 'header = "sky130_fd_sc_hd__tt_025C_1v80"',
         'header = "sky130_fd_sc_hd__missing_header"')


def supply_of_zero(project):
    edit(project / "inputs" / "corners.toml", "supply = { 1v8 = 1.80,", "supply = { 1v8 = 0.0,")


@pytest.mark.parametrize("mistake, named", [
    (unclosed_string, "cells.toml"),
    (garbled_corners, "corners.toml"),
    (unknown_library_elsewhere, "cells.toml"),
    (wrong_kit, "nokit"),
    (netlist_without_ends, "ufc_inv_svt_1"),
    (ports_out_of_order, "ports"),
    (missing_header, "sky130_fd_sc_hd__missing_header"),
    (supply_of_zero, "corners.toml"),
])
def test_an_input_error_changes_no_committed_file(project, capsys, mistake, named):
    assert INVERTER in (project / "inputs" / "cells.toml").read_text()
    mistake(project)
    assert cli.main(["characterise", *CELL]) == 1
    error = capsys.readouterr().err
    assert named in error and "removed" not in error
    assert committed_kept(project)
    assert not (project / "build" / "raw").exists()


def test_a_function_that_disagrees_with_the_netlist_keeps_the_library(project, capsys):
    edit(project / "inputs" / "cells.toml", INVERTER, INVERTER.replace('Y = "!A"', 'Y = "A"'))
    assert cli.main(["characterise", *CELL]) == 1
    error = capsys.readouterr().err
    assert "disagrees with its function" in error and "removed" not in error
    assert committed_kept(project)
    assert not (project / "build" / "raw").exists()
    log = (project / "build" / "run" / "own1v8" / "nominal-bench" / "ufc_inv_svt_1" / "session.log").read_text()
    assert "TRUTH TABLE MISMATCH" in log
    assert "BENCH max_capacitance" not in log and "No. of Data Rows" not in log.split("TRUTH TABLE MISMATCH")[0].split("BENCH truth")[0]


def test_an_unknown_device_reports_the_ngspice_line_and_keeps_the_library(project, capsys):
    edit(project / "cells" / "ufc_inv_svt_1.spice", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v9")
    assert cli.main(["characterise", *CELL]) == 1
    error = capsys.readouterr().err
    assert "unknown subckt" in error and "nfet_01v9" in error
    assert committed_kept(project)


def test_a_missing_ngspice_keeps_the_library(project, capsys, monkeypatch, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert cli.main(["characterise", *CELL]) == 1
    error = capsys.readouterr().err
    assert "ngspice is not on PATH" in error and "removed" not in error
    assert committed_kept(project)


TRUTH_SECTION = "BENCH truth\nPOINT 0\nout_y = 1.8\nEND\nPOINT 1\nout_y = 0.0\nEND\n"


def test_a_bench_that_failed_leaves_no_raw_results_and_removes_the_library(project, capsys, monkeypatch):
    raw = project / "build" / "raw" / "own1v8" / "nominal-bench" / "ufc_inv_svt_1"
    raw.mkdir(parents=True)
    (raw / "arcs.csv").write_text("old\n")
    text = TRUTH_SECTION + "BENCH max_capacitance\nError: no such vector rising\nngspice-45 done\n"
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: ngspice.parse(text, name))
    assert cli.main(["characterise", *CELL]) == 1
    error = capsys.readouterr().err
    assert "bench max_capacitance failed, ngspice line 9: Error: no such vector rising" in error
    assert "removed" in error
    assert not (project / "liberty" / "nominal-bench" / "own1v8" / "ufc_inv_svt_1.lib").exists()
    assert not raw.exists()


# NGSPICE'S OWN ERROR LINE

def test_a_failed_ngspice_names_its_error_line_and_the_run_folder_is_emptied(project, capsys, monkeypatch, tmp_path):
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'Error: unknown subckt: xdut.xmn y a vgnd vnb nfet_x'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    run = project / "build" / "run" / "own1v8" / "nominal-bench" / "ufc_inv_svt_1"
    run.mkdir(parents=True)
    (run / "sessions.csv").write_text("session,seconds,peak_memory_kb\narcs,1.0,1\n")
    (run / "arcs.log").write_text("old\n")
    assert cli.main(["characterise", *CELL]) == 1
    error = capsys.readouterr().err
    assert "does not simulate its truth table" in error
    assert "failed before the first bench, line 1: Error: unknown subckt: xdut.xmn" in error
    assert sorted(path.name for path in run.iterdir()) == ["session.log", "session.sp", "sessions.csv",
                                                             "ufc_inv_svt_1.stages.spice"]
    assert committed_kept(project)


def test_an_exit_without_an_error_line_says_so(tmp_path, monkeypatch):
    from ufcellpower.errors import SimulationError
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'no such thing'\nexit 3\n")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    run = ngspice.run("* deck\n", tmp_path / "run", "deck")
    with pytest.raises(SimulationError, match="exited with 3, no error line"):
        run.bench("truth")


# RUN FOLDER LOCK

def test_a_second_run_of_the_same_cell_is_refused(project, capsys):
    run = project / "build" / "run" / "own1v8" / "nominal-bench" / "ufc_inv_svt_1"
    with run_folder.claim(run):
        (run / "arcs.log").write_text("first run\n")
        assert cli.main(["characterise", *CELL]) == 1
        error = capsys.readouterr().err
        assert "in use by process" in error
        assert (run / "arcs.log").read_text() == "first run\n"
    assert committed_kept(project)


def test_a_claim_empties_the_folder_and_frees_it_afterwards(tmp_path):
    folder = tmp_path / "run" / "cell"
    folder.mkdir(parents=True)
    (folder / "old.log").write_text("old\n")
    with run_folder.claim(folder):
        assert list(folder.iterdir()) == []
    with run_folder.claim(folder):
        pass


# SIGNALS

def ended(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return True
    return stat.rsplit(")", 1)[1].split()[0] == "Z"


def wait_for(path, tries=400):
    for _ in range(tries):
        if path.exists() and path.read_text().strip():
            return int(path.read_text())
        time.sleep(0.05)
    raise AssertionError(f"{path} never appeared")


@pytest.mark.parametrize("number, status", [(signal.SIGTERM, 143), (signal.SIGINT, 130)])
def test_a_signal_ends_ngspice_and_exits_with_one_line(project, tmp_path, number, status):
    pids = tmp_path / "pids"
    pids.mkdir()
    bin_folder = fake_ngspice(tmp_path / "bin", f'echo $$ > {pids}/ngspice.tmp\nmv {pids}/ngspice.tmp {pids}/ngspice\n'
                              f'sleep 300 &\necho $! > {pids}/child.tmp\nmv {pids}/child.tmp {pids}/child\nwait\n')
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}",
                       PYTHONPATH=str(ROOT / "src"))
    # A runner started in the background hands its children SIGINT ignored, and Python then keeps it
    # ignored, so the child takes the default action back before it starts.
    process = subprocess.Popen([sys.executable, "-m", "ufcellpower.cli", "characterise", *CELL], cwd=project,
                               env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        simulator = wait_for(pids / "ngspice")
        child = wait_for(pids / "child")
        process.send_signal(number)
        out, error = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            process.kill()
    assert process.returncode == status
    assert error.count("\n") == 1 and f"stopped by {signal.Signals(number).name}" in error
    assert "Traceback" not in error and out == ""
    for _ in range(100):
        if ended(simulator) and ended(child):
            break
        time.sleep(0.05)
    assert ended(simulator) and ended(child)
    assert committed_kept(project)


# DIGEST AND COMPLETION RECORD

def xnor2_raw(project, digest=None):
    folder = project / "build" / "raw" / "hd-plain" / "nominal-bench" / "sky130_fd_sc_hd__xnor2_1"
    shutil.copytree(XNOR2_RAW, folder)
    if digest is None:
        target = load_target(project, "sky130_fd_sc_hd__xnor2_1", "hd-plain", "nominal-bench")
        digest = session.input_digest(project, target, settings.read_transient(project / "inputs" / "transient.toml"))
    completion.write_record(folder, digest, [1e-11, 1e-10, 1e-09], [1e-15, 1e-14, 1e-13], 1, completion.MEASURED)
    return folder


XNOR2 = ["--library", "hd-plain", "--corner", "nominal-bench", "sky130_fd_sc_hd__xnor2_1"]


def test_raw_results_with_a_current_record_are_written(project):
    xnor2_raw(project)
    assert cli.main(["write", *XNOR2]) == 0
    assert (project / "liberty" / "nominal-bench" / "hd-plain" / "sky130_fd_sc_hd__xnor2_1.lib").exists()


def test_a_changed_function_is_not_written_from_old_raw_results(project, capsys):
    xnor2_raw(project)
    edit(project / "inputs" / "cells.toml", 'function = { Y = "(!A & !B) | (A & B)" }',
         'function = { Y = "(!A & B) | (A & !B)" }')
    assert cli.main(["write", *XNOR2]) == 1
    assert "change to the cell's entry in the cell list" in capsys.readouterr().err
    assert not (project / "liberty" / "nominal-bench" / "hd-plain").exists()


def test_raw_results_without_a_record_are_refused(project, capsys):
    folder = xnor2_raw(project)
    (folder / completion.RECORD_FILE).unlink()
    assert cli.main(["write", *XNOR2]) == 1
    assert "no completion record" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("{", "not JSON"),
    ("[]", "not a JSON object"),
    ('{"verdict": "measured"}', "lacks"),
])
def test_a_garbled_record_is_refused(tmp_path, text, message):
    (tmp_path / completion.RECORD_FILE).write_text(text)
    with pytest.raises(InputError, match=message):
        completion.read_record(tmp_path)


def test_a_record_of_another_grid_or_verdict_is_refused(project, capsys):
    folder = xnor2_raw(project)
    record = (folder / completion.RECORD_FILE).read_text()
    (folder / completion.RECORD_FILE).write_text(record.replace("1e-13", "2e-13"))
    assert cli.main(["write", *XNOR2]) == 1
    assert "final grid differs" in capsys.readouterr().err
    (folder / completion.RECORD_FILE).write_text(record.replace('"measured"', '"interrupted"'))
    assert cli.main(["write", *XNOR2]) == 1
    assert "verdict is 'interrupted', neither measured nor miss" in capsys.readouterr().err


def test_a_run_killed_in_its_session_leaves_nothing_to_write(project, capsys, monkeypatch):
    raw = project / "build" / "raw" / "own1v8" / "nominal-bench" / "ufc_inv_svt_1"
    shutil.copytree(XNOR2_RAW, raw)
    (raw / completion.RECORD_FILE).write_text("{}\n")
    calls = []

    def run(text, folder, name):
        calls.append(name)
        raise KeyboardInterrupt

    monkeypatch.setattr(ngspice, "run", run)
    assert cli.main(["characterise", *CELL]) == 130
    assert calls == ["session"]
    assert committed_kept(project)
    assert not raw.exists()
    assert cli.main(["write", *CELL]) == 1
    assert "no completion record" in capsys.readouterr().err
    assert committed_kept(project)


class Part:
    def __init__(self, **values):
        self.__dict__.update(values)


def digest_inputs(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A VGND VNB VPB VPWR Y\n.ends cell\n")
    decks = tmp_path / "decks"
    decks.mkdir(exist_ok=True)
    (decks / "arc.sp").write_text("* arc\n")
    cell = Part(name="cell", library="own1v8", netlist="cells/cell.spice", ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                function={"Y": "!A"})
    corner = Part(name="nominal-bench", process="tt", temperature=25.0, supply={"1v8": 1.8}, header="h",
                  outside_model_range=None)
    transient = settings.Transient(8e-12, 0.125, 1e-3, "gear")
    return dict(cell=cell, kit_name="sky130", supply="1v8", netlist=netlist, decks=[decks / "arc.sp"], corner=corner,
                transient=transient)


def change_cell_entry(values):
    values["cell"].function = {"Y": "A"}


def change_netlist(values):
    values["netlist"].write_text(".subckt cell A VGND VNB VPB VPWR Y\n* moved\n.ends cell\n")


def change_decks(values):
    values["decks"][0].write_text("* arc, changed\n")


def change_corner(values):
    values["corner"].temperature = 27.0


def change_transient(values):
    values["transient"] = settings.Transient(4e-12, 0.125, 1e-3, "gear")


@pytest.mark.parametrize("change, part", [
    (change_cell_entry, "cell_entry"),
    (change_netlist, "netlist"),
    (change_decks, "deck_templates"),
    (change_corner, "corner"),
    (change_transient, "transient_settings"),
])
def test_the_digest_names_each_changed_part(tmp_path, change, part):
    values = digest_inputs(tmp_path)
    before = completion.digest(**values)
    assert completion.changed_parts(before, completion.digest(**values)) == []
    change(values)
    assert completion.changed_parts(before, completion.digest(**values)) == [part]


def test_a_missing_netlist_or_deck_template_fails_the_digest(tmp_path):
    values = digest_inputs(tmp_path)
    values["netlist"].unlink()
    with pytest.raises(InputError, match="cannot read the netlist"):
        completion.digest(**values)
    values = digest_inputs(tmp_path)
    values["decks"][0].unlink()
    with pytest.raises(InputError, match="missing deck template"):
        completion.digest(**values)


def test_a_deck_the_characterisation_does_not_include_leaves_the_digest(tmp_path):
    values = digest_inputs(tmp_path)
    before = completion.digest(**values)
    (tmp_path / "decks" / "device_iv.sp").write_text("* another study\n")
    assert completion.changed_parts(before, completion.digest(**values)) == []


# WRONG DELAYS IN RAW RESULTS AND PER-CELL FILES

MIDDLE_DELAY = "Y,A,!B,rise,fall,negative_unate,1e-11,1e-14,5.4e-11,"


@pytest.mark.parametrize("delay", ["-5.4e-11", "5.4e-08"])
def test_write_refuses_a_delay_edited_in_the_raw_results(project, capsys, delay):
    folder = xnor2_raw(project)
    edit(folder / "arcs.csv", MIDDLE_DELAY, MIDDLE_DELAY.replace("5.4e-11,", f"{delay},"))
    assert cli.main(["write", *XNOR2]) == 1
    error = capsys.readouterr().err
    assert "cell_fall falls as the load rises at slew 0.01" in error
    assert not (project / "liberty" / "nominal-bench" / "hd-plain").exists()


@pytest.mark.parametrize("delay", ["-0.054", "54"])
def test_merge_refuses_a_delay_edited_in_a_per_cell_file(project, capsys, tmp_path, delay):
    xnor2_raw(project)
    assert cli.main(["write", *XNOR2]) == 0
    written = project / "liberty" / "nominal-bench" / "hd-plain" / "sky130_fd_sc_hd__xnor2_1.lib"
    text = written.read_text()
    start = text.index("cell_fall (")
    row = text.index('values ("0.0225, 0.054, 0.369"', start)
    written.write_text(text[:row] + text[row:].replace("0.0225, 0.054,", f"0.0225, {delay},", 1))
    misses = tmp_path / "misses.csv"
    misses.write_text("library,corner,cell,figure,error,reason\n")
    merged = tmp_path / "merged"
    assert cli.main(["merge", "--library", "hd-plain", "--corner", "nominal-bench", "--misses", str(misses),
                     "--out", str(merged)]) == 1
    assert "cell_fall falls as the load rises" in capsys.readouterr().err
    assert not merged.exists()
