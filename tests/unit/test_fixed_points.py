import shutil
from pathlib import Path

import pytest

from ufcellpower import cli
from ufcellpower.bench import fixed_points as point_file
from ufcellpower.bench import settings
from ufcellpower.bounds import read_spec
from ufcellpower.errors import InputError, MeasurementError
from ufcellpower.inputs import Cell
from ufcellpower.liberty.reader import read_written
from ufcellpower.qa import fixed_points
from ufcellpower.qa import proofs as qa

import runs

ROOT = Path(__file__).resolve().parents[2]
COMMITTED = ROOT / "tests" / "cases" / "fixed_points" / "nominal-bench"
LIBRARY = ROOT / "tests" / "cases" / "qa" / "ufc_inv_svt_1.lib"
SPEC = read_spec(ROOT)["grid_refinement"]
HEADER = ",".join(point_file.COLUMNS)
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
INVERTER = Cell("ufc_inv_svt_1", "own1v8", "cells/ufc_inv_svt_1.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                {"Y": "!A"}, 1)
HD_INVERTER = Cell("sky130_fd_sc_hd__inv_4", "hd-plain", "kit", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"Y": "!A"}, 1)
NOR3 = Cell("sky130_fd_sc_hd__nor3_1", "hd-plain", "kit", ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"],
            {"Y": "!A & !B & !C"}, 1)
LVT_INVERTER = Cell("ufc_inv_lvt_1", "own1v8", "cells/ufc_inv_lvt_1.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                    {"Y": "!A"}, 1)
NAND = Cell("nand", "own1v8", "cells/nand.spice", PORTS, {"Y": "!(A & B)"}, 1)
XOR = Cell("xor", "own1v8", "cells/xor.spice", PORTS, {"Y": "A ^ B"}, 1)
FOUND = "a test draw"


def written_file(tmp_path, *rows, header=HEADER):
    path = tmp_path / "cell.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


# READER, GOOD FILES

def test_a_good_file_reads_in_si_units_with_its_lines(tmp_path):
    path = written_file(
        tmp_path,
        f"cell_rise,Y,A,positive_unate,,120.5,4.2,88.1,ps,{FOUND}",
        f"fall_transition,Y,A,negative_unate,,30,1.5,12.25,ps,{FOUND}",
        f"rise_power,Y,A,,B,75,20,-0.35,fJ,{FOUND}",
        f"fall_power,Y,A,,!B,75,20,1.5,fJ,\"{FOUND}, second run\"")
    points = point_file.read(path, XOR)
    assert [point.line for point in points] == [2, 3, 4, 5]
    first, transition, rise, fall = points
    assert (first.table, first.output, first.related_pin, first.timing_sense, first.when) == \
        ("cell_rise", "Y", "A", "positive_unate", "")
    assert (first.slew_s, first.load_f, first.direct) == pytest.approx((120.5e-12, 4.2e-15, 88.1e-12))
    assert transition.direct == pytest.approx(12.25e-12)
    assert (rise.when, rise.timing_sense, rise.unit) == ("B", "", "fJ")
    assert rise.direct == pytest.approx(-0.35e-15)
    assert fall.found_by == f"{FOUND}, second run"
    assert [point.group for point in points] == ["Y/A/positive_unate", "Y/A/negative_unate", "Y/A/B", "Y/A/!B"]


def test_the_committed_inverter_points_read():
    points = point_file.read(COMMITTED / "own1v8" / "ufc_inv_svt_1.csv", INVERTER)
    expected = [(362.6e-12, 13.65e-15, 153.26e-12), (191.1e-12, 6.96e-15, 82.68e-12), (1417e-12, 2.56e-15, 62.48e-12)]
    assert [point.line for point in points] == [2, 3, 4]
    for point, (slew, load, direct) in zip(points, expected, strict=True):
        assert (point.slew_s, point.load_f, point.direct) == pytest.approx((slew, load, direct))
    assert {(point.table, point.group, point.unit) for point in points} == {("cell_fall", "Y/A/negative_unate", "ps")}
    assert all("three seeds" in point.found_by for point in points)


def test_the_committed_hd_points_read():
    first, falling, rising = point_file.read(COMMITTED / "hd-plain" / "sky130_fd_sc_hd__inv_4.csv", HD_INVERTER)
    assert (first.line, first.table, first.group) == (2, "cell_fall", "Y/A/negative_unate")
    assert (first.slew_s, first.load_f, first.direct) == pytest.approx((592.3e-12, 32.51e-15, 131.9e-12))
    assert "fixed-seed draw" in first.found_by
    assert [(point.line, point.table, point.group) for point in (falling, rising)] == \
        [(3, "fall_transition", "Y/A/negative_unate"), (4, "rise_transition", "Y/A/negative_unate")]
    assert (falling.slew_s, falling.load_f, falling.direct) == pytest.approx((80.65e-12, 0.537e-15, 12.31e-12))
    assert (rising.slew_s, rising.load_f, rising.direct) == pytest.approx((80.65e-12, 0.537e-15, 18.24e-12))


# The held-out draw of the step rule found these small loads after middle slews past the bound
@pytest.mark.parametrize("library, cell, related, slew, load, direct", [
    ("hd-plain", NOR3, "B", 55.37e-12, 0.5578e-15, 15.94e-12),
    ("own1v8", LVT_INVERTER, "A", 80.65e-12, 0.5304e-15, 12.23e-12),
], ids=["nor3_1", "ufc_inv_lvt_1"])
def test_the_committed_fast_edge_points_read(library, cell, related, slew, load, direct):
    (point,) = point_file.read(COMMITTED / library / f"{cell.name}.csv", cell)
    assert (point.line, point.table, point.group) == (2, "fall_transition", f"Y/{related}/negative_unate")
    assert (point.slew_s, point.load_f, point.direct) == pytest.approx((slew, load, direct))
    assert "four times finer" in point.found_by


# READER, REFUSALS

def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(InputError, match="missing fixed-point file"):
        point_file.read(tmp_path / "absent.csv", INVERTER)


def test_an_empty_file_is_refused(tmp_path):
    path = tmp_path / "cell.csv"
    path.write_text("")
    with pytest.raises(InputError, match="empty file") as raised:
        point_file.read(path, INVERTER)
    assert raised.value.line == 1


def test_a_header_alone_is_refused(tmp_path):
    with pytest.raises(InputError, match="no point below the header") as raised:
        point_file.read(written_file(tmp_path), INVERTER)
    assert raised.value.line == 1


@pytest.mark.parametrize("header", [
    HEADER.replace("slew_ps", "slew_ns"),
    HEADER.replace(",found_by", ""),
    HEADER.replace("slew_ps,load_ff", "load_ff,slew_ps"),
], ids=["renamed", "short", "swapped"])
def test_a_wrong_header_is_refused(tmp_path, header):
    path = written_file(tmp_path, f"cell_fall,Y,A,negative_unate,,100,5,60,ps,{FOUND}", header=header)
    with pytest.raises(InputError, match="header is") as raised:
        point_file.read(path, INVERTER)
    assert raised.value.line == 1


GOOD = f"cell_fall,Y,A,negative_unate,,100,5,60,ps,{FOUND}"


@pytest.mark.parametrize("row, message", [
    ("cell_fall,Y,A,negative_unate,,100,5,60,ps", "9 columns, expected 10"),
    (f"cell_fall,Y,A,negative_unate,,100,5,60,ps,{FOUND},extra", "11 columns"),
    ("", "0 columns"),
    (f"cell_fall,Y,A,negative_unate,,fast,5,60,ps,{FOUND}", "slew_ps 'fast' is not a number"),
    (f"cell_fall,Y,A,negative_unate,,100,5,,ps,{FOUND}", "direct '' is not a number"),
    (f"cell_fall,Y,A,negative_unate,,nan,5,60,ps,{FOUND}", "slew_ps 'nan' is not finite"),
    (f"cell_fall,Y,A,negative_unate,,0,5,60,ps,{FOUND}", "slew_ps '0' is not positive"),
    (f"cell_fall,Y,A,negative_unate,,100,-5,60,ps,{FOUND}", "load_ff '-5' is not positive"),
    (f"fall_transition,Y,A,negative_unate,,100,5,-2,ps,{FOUND}", "direct '-2' is not positive"),
    (f"cell_fall,Y,A,negative_unate,,100,5,60,ns,{FOUND}", "unit 'ns' does not fit cell_fall, which is in ps"),
    (f"cell_fall,Y,A,negative_unate,,100,5,60,fJ,{FOUND}", "does not fit cell_fall"),
    (f"rise_power,Y,A,,,100,5,0.5,ps,{FOUND}", "does not fit rise_power, which is in fJ"),
    ("cell_fall,Y,A,negative_unate,,100,5,60,ps,", "found_by is empty"),
], ids=["short row", "long row", "blank row", "word", "blank number", "nan", "zero slew", "negative load",
        "negative transition", "ns", "fJ on delay", "ps on power", "no finding"])
def test_a_garbled_row_is_refused_with_its_line(tmp_path, row, message):
    path = written_file(tmp_path, GOOD, row)
    with pytest.raises(InputError, match=message) as raised:
        point_file.read(path, INVERTER)
    assert raised.value.line == 3
    assert raised.value.path == str(path)


def test_a_negative_delay_and_a_negative_energy_read(tmp_path):
    path = written_file(tmp_path, f"cell_fall,Y,A,negative_unate,,1400,0.6,-5.5,ps,{FOUND}",
                        f"fall_power,Y,A,,,12,0.6,-2.2,fJ,{FOUND}")
    assert [point.direct for point in point_file.read(path, INVERTER)] == pytest.approx([-5.5e-12, -2.2e-15])


@pytest.mark.parametrize("cell, row, message", [
    (INVERTER, f"cell_delay,Y,A,negative_unate,,100,5,60,ps,{FOUND}", "unknown table 'cell_delay'"),
    (INVERTER, f"cell_fall,Z,A,negative_unate,,100,5,60,ps,{FOUND}", "has no output 'Z'"),
    (INVERTER, f"cell_fall,Y,B,negative_unate,,100,5,60,ps,{FOUND}", "has no input 'B'"),
    (INVERTER, f"cell_fall,Y,A,positive_unate,,100,5,60,ps,{FOUND}", "has no timing sense 'positive_unate'"),
    (NAND, f"cell_fall,Y,A,non_unate,,100,5,60,ps,{FOUND}", "has no timing sense 'non_unate'"),
    (NAND, f"cell_fall,Y,A,negative_unate,B,100,5,60,ps,{FOUND}", "timing table, so when stays empty"),
    (NAND, f"rise_power,Y,A,,!B,100,5,0.5,fJ,{FOUND}", "has no side state when '!B'"),
    (NAND, f"rise_power,Y,A,,,100,5,0.5,fJ,{FOUND}", "has no side state when ''"),
    (INVERTER, f"rise_power,Y,A,,A,100,5,0.5,fJ,{FOUND}", "has no side state when 'A'"),
    (NAND, f"rise_power,Y,A,negative_unate,B,100,5,0.5,fJ,{FOUND}", "power table, so timing_sense stays empty"),
], ids=["table", "output", "related pin", "sense of an inverter", "sense of a NAND", "when on timing",
        "when of another state", "no when", "when of the related pin", "sense on power"])
def test_a_figure_the_cell_lacks_is_refused(tmp_path, cell, row, message):
    path = written_file(tmp_path, row)
    with pytest.raises(InputError, match=message) as raised:
        point_file.read(path, cell)
    assert raised.value.line == 2


def test_a_repeated_point_is_refused(tmp_path):
    path = written_file(tmp_path, GOOD, f"fall_transition,Y,A,negative_unate,,100,5,40,ps,{FOUND}",
                        GOOD.replace("60", "61"))
    with pytest.raises(InputError, match="the point of line 2 again") as raised:
        point_file.read(path, INVERTER)
    assert raised.value.line == 4


# BOUND AND PICKER

def point_of(table):
    unit = "fJ" if table.endswith("_power") else "ps"
    return point_file.FixedPoint(2, table, "Y", "A", "" if unit == "fJ" else "negative_unate", "", 1e-10, 1e-14,
                                   0.0, unit, FOUND)


@pytest.mark.parametrize("table, percent, absolute", [
    ("cell_fall", SPEC["time_pct"], SPEC["time_ps"] * 1e-12),
    ("rise_transition", SPEC["time_pct"], SPEC["time_ps"] * 1e-12),
    ("rise_power", SPEC["energy_pct"], SPEC["energy_fj"] * 1e-15),
])
@pytest.mark.parametrize("scale, part", [(10.0, "relative"), (0.1, "absolute")])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_the_refinement_bound_just_inside_and_just_past(table, percent, absolute, scale, part, sign):
    crossover = absolute * 100.0 / percent
    direct = scale * crossover
    bound = absolute * scale if part == "relative" else absolute
    point = point_of(table)
    assert fixed_points.limit(point, direct, SPEC) == pytest.approx(bound)

    def judged(error_share):
        table_value = direct + sign * error_share * bound
        return qa.Comparison("cell", point.group, table, 1e-10, 1e-14, table_value, direct,
                             fixed_points.limit(point, direct, SPEC))

    assert judged(0.999).passed
    assert not judged(1.001).passed


def test_the_pick_is_the_largest_in_either_order():
    assert fixed_points.slowest([131.9e-12, 122.8e-12]) == 131.9e-12
    assert fixed_points.slowest([122.8e-12, 131.9e-12]) == 131.9e-12
    assert fixed_points.slowest([-5e-12, -7e-12]) == -5e-12


def test_a_pick_over_no_side_state_raises():
    with pytest.raises(MeasurementError, match="no side state"):
        fixed_points.slowest([])


# MEASUREMENT WITHOUT NGSPICE

VDD = 1.8
DELAY_S = 0.2e-9
TRANSITION_S = 0.15e-9
SUPPLY_CHARGE_C = 3e-15
WINDOW_S = 1e-9


def fake_runs(monkeypatch, cell, asked):
    point = dict(delay=DELAY_S, transition=TRANSITION_S, qsupply=SUPPLY_CHARGE_C,
                 tend=settings.DELAY_START + WINDOW_S, vstart=VDD, vend=0.0)
    runs.fake_runs(monkeypatch, cell, VDD, point, asked)


def liberty_root(tmp_path):
    folder = tmp_path / "liberty" / "nominal-bench" / "own1v8"
    folder.mkdir(parents=True)
    shutil.copy(LIBRARY, folder / LIBRARY.name)
    return tmp_path / "liberty"


def test_check_judges_the_committed_points_against_the_table(monkeypatch, tmp_path):
    asked = []
    fake_runs(monkeypatch, INVERTER, asked)
    comparisons = fixed_points.check(ROOT, "ufc_inv_svt_1", "own1v8", "nominal-bench", liberty_root(tmp_path),
                                     tmp_path / "run")
    table = read_written(LIBRARY, "ufc_inv_svt_1").timing[("Y", "A", "negative_unate")]["cell_fall"]
    assert len(asked) == 3 and len(comparisons) == 3
    for comparison in comparisons:
        assert comparison.origin == "fixed"
        assert comparison.direct == DELAY_S
        assert comparison.table == pytest.approx(table.at(comparison.slew_s * 1e9, comparison.load_f * 1e12) * 1e-9)
        assert comparison.limit == pytest.approx(fixed_points.limit(comparison.point, DELAY_S, SPEC))


def test_check_shares_runs_and_takes_energy_as_the_proof_does(monkeypatch, tmp_path):
    path = written_file(tmp_path, f"cell_fall,Y,A,negative_unate,,300,20,150,ps,{FOUND}",
                        f"fall_transition,Y,A,negative_unate,,300,20,120,ps,{FOUND}",
                        f"fall_power,Y,A,,,300,20,0.9,fJ,{FOUND}")
    monkeypatch.setattr(fixed_points, "path_of", lambda *args: path)
    asked = []
    fake_runs(monkeypatch, INVERTER, asked)
    comparisons = fixed_points.check(ROOT, "ufc_inv_svt_1", "own1v8", "nominal-bench", liberty_root(tmp_path),
                                     tmp_path / "run")
    assert len(asked) == 1
    delay, transition, energy = comparisons
    assert (delay.direct, transition.direct) == (DELAY_S, TRANSITION_S)
    leakage = read_written(LIBRARY, "ufc_inv_svt_1").leakage["A"]
    assert energy.direct == pytest.approx(VDD * SUPPLY_CHARGE_C - leakage * WINDOW_S, rel=1e-12)
    assert energy.limit == pytest.approx(SPEC["energy_fj"] * 1e-15)


# COMMAND

def comparison_of(share, line=2):
    point = point_file.FixedPoint(line, "cell_fall", "Y", "A", "negative_unate", "", 362.6e-12, 13.65e-15,
                                    153.26e-12, "ps", FOUND)
    limit = fixed_points.limit(point, 153.26e-12, SPEC)
    return fixed_points.FixedComparison("ufc_inv_svt_1", point.group, point.table, point.slew_s, point.load_f,
                                        153.26e-12 + share * limit, 153.26e-12, limit, "fixed", point=point)


def run_command(monkeypatch, tmp_path, result):
    asked = {}

    def check(root, cell, library, corner, liberty, run):
        asked.update(cell=cell, library=library, corner=corner, liberty=liberty, run=run)
        if isinstance(result, Exception):
            raise result
        return result

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(fixed_points, "check", check)
    status = cli.main(["fixed-points", "--library", "own1v8", "--corner", "nominal-bench", "ufc_inv_svt_1"])
    return status, asked


def test_the_command_passes_inside_the_bound(monkeypatch, tmp_path, capsys):
    status, asked = run_command(monkeypatch, tmp_path, [comparison_of(0.5), comparison_of(-0.9, line=3)])
    assert status == 0
    assert asked["liberty"] == Path("liberty")
    assert asked["run"] == Path("build/run/fixed-points/own1v8/nominal-bench/ufc_inv_svt_1")
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("line 2 cell_fall Y/A/negative_unate at slew 362.6 ps, load 13.65 fF")
    assert "recorded 153.26 ps" in lines[0] and "0.50 of the bound" in lines[0]
    assert lines[-1].startswith("worst: line 3 cell_fall") and "0 of 2 points past" in lines[-1]


def test_the_command_fails_past_the_bound(monkeypatch, tmp_path, capsys):
    status, _ = run_command(monkeypatch, tmp_path, [comparison_of(0.5), comparison_of(1.01, line=3)])
    assert status == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].endswith("PAST")
    assert "1 of 2 points past" in lines[-1]


def test_the_command_fails_when_the_check_cannot_run(monkeypatch, tmp_path, capsys):
    status, _ = run_command(monkeypatch, tmp_path, InputError("cell.csv", None, "missing fixed-point file"))
    assert status == 1
    assert "missing fixed-point file" in capsys.readouterr().err


def test_the_command_fails_with_no_point(monkeypatch, tmp_path, capsys):
    status, _ = run_command(monkeypatch, tmp_path, [])
    assert status == 1
    assert "no comparison" in capsys.readouterr().err
