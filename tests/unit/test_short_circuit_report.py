import hashlib

import pytest

from ufcellpower import cli
from ufcellpower.bench import completion, raw
from ufcellpower.errors import InputError
from ufcellpower.qa import short_circuit_report as report
from ufcellpower.qa.short_circuit_report import Point

VDD = 1.8
SLEWS = (1e-11, 1e-10)
LOADS = (1e-15, 4e-15)
WINDOW = (1e-11, 1.01e-9)
LEAKAGE_W = {"!A": 1e-9, "A": 0.0}
DIGEST = {part: hashlib.sha256(part.encode()).hexdigest() for part in completion.PARTS}
CELL = "ufc_inv_svt_1"
LIBRARY = "own1v8"
CORNER = "nominal-bench"


# SYNTHETIC RAW FOLDER

def arc_row(output_edge, slew, load, supply_charge, short_circuit_charge):
    rises = output_edge == "rise"
    return dict(output="Y", related_pin="A", when="", input_edge="fall" if rises else "rise", output_edge=output_edge,
                sense="negative_unate", slew_s=slew, load_f=load, delay_s=2e-11, transition_s=3e-11,
                step_s=8e-12, t_start_s=WINDOW[0], t_end_s=WINDOW[1], supply_charge_c=supply_charge, ground_charge_c=1e-15,
                short_circuit_charge_c=short_circuit_charge, vout_start_v=0.0 if rises else VDD,
                vout_end_v=VDD if rises else 0.0, final_state="!A" if rises else "A")


def raw_folder(root, charges=None, verdict=completion.MEASURED):
    """charges maps (output edge, slew, load) to (supply charge, short-circuit charge) where the default
    of 10 fC and 1 fC on a rising output, or 2 fC and 0.5 fC on a falling one, is not wanted."""
    charges = charges or {}
    defaults = {"rise": (10e-15, 1e-15), "fall": (2e-15, 0.5e-15)}
    rows = [arc_row(edge, slew, load, *charges.get((edge, slew, load), defaults[edge]))
            for edge in ("rise", "fall") for slew in SLEWS for load in LOADS]
    folder = root / "raw" / LIBRARY / CORNER / CELL
    info = dict(cell=CELL, library=LIBRARY, corner=CORNER, process="tt", temperature=25.0, vdd=VDD,
                ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], function={"Y": "!A"}, slews_s=list(SLEWS),
                loads_f=list(LOADS), max_capacitance_f=LOADS[-1], area_um2=None, settings={})
    leakage = [dict(when=when, power_w=power, gmin_s=1e-15, steps=3) for when, power in LEAKAGE_W.items()]
    pin_cap = [dict(pin="A", rise_capacitance_f=2e-15, fall_capacitance_f=2e-15)]
    raw.write_raw(folder, info, rows, leakage, pin_cap, [])
    misses = ["a miss"] if verdict == completion.MISS else []
    completion.write_record(folder, DIGEST, SLEWS, LOADS, 2, verdict, misses)
    return folder


def read(folder):
    return report.read_cell(folder, lambda: DIGEST)


def split_of(cell, edge):
    (split,) = [split for split in cell.splits if split.edge == edge]
    return split


def point_at(split, slew, load):
    (point,) = [point for point in split.points if (point.slew_s, point.load_f) == (slew, load)]
    return point


# SHARES

def test_share_at_one_point_by_hand(tmp_path):
    folder = raw_folder(tmp_path, {("rise", SLEWS[1], LOADS[0]): (5e-15, 0.5e-15)})
    point = point_at(split_of(read(folder), "rise"), SLEWS[1], LOADS[0])
    # 1.8 V x 5 fC, less 1 nW over 1 ns of leakage, less 1.8 V x 1 fF x 1.8 V of load energy
    internal = 9e-15 - 1e-18 - 3.24e-15
    assert point.internal_j == pytest.approx(internal, rel=1e-12)
    assert point.short_circuit_j == pytest.approx(0.9e-15, rel=1e-12)
    assert report.share(point) == pytest.approx(0.9 / 5.759, rel=1e-9)


SHARED = [Point(1e-11, 1e-15, 10e-15, 1e-15), Point(1e-11, 4e-15, 10e-15, 4e-15),
          Point(1e-10, 1e-15, 10e-15, 2e-15), Point(1e-10, 4e-15, 10e-15, 3e-15)]


@pytest.mark.parametrize("descending", [False, True], ids=["ascending", "descending"])
def test_least_median_greatest(descending):
    points = sorted(SHARED, key=report.share, reverse=descending)
    found = report.spread(points)
    assert found.least.share == pytest.approx(0.1)
    assert (found.least.slew_s, found.least.load_f) == (1e-11, 1e-15)
    assert found.median == pytest.approx(0.25)
    assert found.greatest.share == pytest.approx(0.4)
    assert (found.greatest.slew_s, found.greatest.load_f) == (1e-11, 4e-15)


@pytest.mark.parametrize("descending", [False, True], ids=["ascending", "descending"])
def test_median_of_an_odd_count(descending):
    points = sorted(SHARED[:3], key=report.share, reverse=descending)
    assert report.spread(points).median == pytest.approx(0.2)


def test_non_positive_internal_energy_is_listed_not_divided(tmp_path):
    folder = raw_folder(tmp_path, {("fall", SLEWS[0], LOADS[0]): (-1e-15, 0.5e-15),
                                   ("fall", SLEWS[0], LOADS[1]): (0.0, 0.5e-15)})
    cell = read(folder)
    split = split_of(cell, "fall")
    assert [(point.slew_s, point.load_f) for point in split.not_positive] == [(SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[1])]
    assert split.not_positive[1].internal_j == 0.0
    for point in split.not_positive:
        with pytest.raises(ValueError, match="not positive"):
            report.share(point)
    assert len(split.divisible) == 2
    assert split.spread.median == pytest.approx(0.25)
    text = "\n".join(report.split_section(split))
    assert "E_int is not positive at 2 of 4 grid points." in text
    assert "| 10 | 2 | 1, 4 |" in text
    figure = report.draw([cell], tmp_path / "split.png", "test run")
    assert figure.stat().st_size > 0


def test_edge_without_positive_internal_energy(tmp_path):
    folder = raw_folder(tmp_path, {("fall", slew, load): (-1e-15, 0.5e-15) for slew in SLEWS for load in LOADS})
    cell = read(folder)
    split = split_of(cell, "fall")
    assert split.spread is None
    assert "None of the 4 grid points has a positive E_int" in "\n".join(report.split_section(split))
    assert report.draw([cell], tmp_path / "split.png", "test run").exists()


# REFUSED RAW RESULTS

def test_missing_raw_folder_fails(tmp_path):
    with pytest.raises(InputError, match="no raw results"):
        read(tmp_path / "raw" / LIBRARY / CORNER / CELL)


def test_garbled_raw_folder_fails(tmp_path):
    folder = raw_folder(tmp_path)
    arcs = folder / raw.ARCS_FILE
    arcs.write_text(arcs.read_text().replace("1e-14", "ten femtocoulomb", 1))
    with pytest.raises(InputError, match="is not a number"):
        read(folder)


def test_missing_record_fails(tmp_path):
    folder = raw_folder(tmp_path)
    (folder / completion.RECORD_FILE).unlink()
    with pytest.raises(InputError, match="no completion record"):
        read(folder)


def test_missed_verdict_fails(tmp_path):
    with pytest.raises(InputError, match="verdict is miss"):
        read(raw_folder(tmp_path, verdict=completion.MISS))


def test_changed_digest_fails(tmp_path):
    folder = raw_folder(tmp_path)
    changed = dict(DIGEST, netlist="f" * 64)
    with pytest.raises(InputError, match="the netlist"):
        report.read_cell(folder, lambda: changed)


# OUTPUTS

def test_run_writes_report_and_figure(tmp_path, monkeypatch):
    raw_folder(tmp_path)
    monkeypatch.setattr(report, "current_digest", lambda *args: DIGEST)
    monkeypatch.setattr(report, "commit", lambda root: "0123abc")
    text_path, figure_path = report.run(tmp_path, "short-circuit-report --raw raw", raw_root=tmp_path / "raw",
                                        cells=((LIBRARY, CELL),))
    lines = text_path.read_text().splitlines()
    assert lines[0] == "Generated by `make short-circuit-report`. Do not edit this file, run the target again."
    assert "`ufcellpower short-circuit-report --raw raw` started" in lines[4]
    assert "at commit 0123abc" in lines[4]
    assert f"| {CELL} | {LIBRARY} | {CORNER} | measured | 2 | 2 x 2 | 1.8 |" in lines
    assert f"## {CELL}, A to Y, output rise" in lines
    assert f"## {CELL}, A to Y, output fall" in lines
    assert figure_path.read_bytes().startswith(b"\x89PNG")


def test_command_fails_without_raw_results(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["short-circuit-report", "--raw", "missing"]) == 1
    assert "no raw results" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()
