import subprocess
from pathlib import Path

import numpy as np
import pytest

from ufcellpower import cli, inputs
from ufcellpower.bench.ngspice import Section
from ufcellpower.device import fitter, sweep
from ufcellpower.device.law import Law
from ufcellpower.errors import InputError, MeasurementError
from ufcellpower.kit import load_kit

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "device"
KIT = load_kit("sky130")
CORNERS = inputs.load_corners(ROOT / "inputs" / "corners.toml")
NOMINAL = CORNERS.corner("nominal-bench")
BOUNDS = fitter.read_bounds(ROOT / "spec" / "accuracy.toml")
NFET = sweep.device_named(KIT, "nfet_01v8")
KNOWN = Law(alpha=1.45, ido_a=3.1e-4, vdo_v=0.72, vth_v=0.52, vdd_v=1.8)
CAPACITANCES_F = (3e-16, 3.5e-16, 1e-16)


def law_sweep(law, device=NFET, vdd=1.8):
    vgs_grid, vds_grid = sweep.grid(vdd)
    vgs, vds = (values.ravel() for values in np.meshgrid(vgs_grid, vds_grid, indexing="ij"))
    current = law.drain_current(vgs, vds)
    ones = np.ones_like(vgs_grid)
    return sweep.Sweep(device, vdd, vgs, vds, current, vgs_grid.copy(), *(value * ones for value in CAPACITANCES_F))


def scaled(measured, factor, where):
    current = measured.current.copy()
    current[where] *= factor
    return sweep.Sweep(measured.device, measured.vdd, measured.vgs, measured.vds, current, measured.trajectory_vgs,
                       measured.cgd_f, measured.cgs_f, measured.cdb_f)


def top_point(measured):
    return (np.abs(measured.vgs - measured.vdd) < 1e-9) & (np.abs(measured.vds - measured.vdd) < 1e-9)


# FIT

def test_fit_recovers_the_law_it_was_given():
    fitted = fitter.fit(law_sweep(KNOWN), BOUNDS)
    assert fitted.check.passed
    assert fitted.check.rms_pct < 1e-6
    for name in ("alpha", "ido_a", "vdo_v", "vth_v"):
        assert getattr(fitted.law, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6)


def test_fit_is_repeatable():
    measured = law_sweep(Law(1.7, 2e-4, 1.1, 0.4, 1.8))
    assert fitter.fit(measured, BOUNDS).law == fitter.fit(measured, BOUNDS).law


def test_doubled_ido_is_refused_against_the_original_law():
    doubled = law_sweep(Law(KNOWN.alpha, 2 * KNOWN.ido_a, KNOWN.vdo_v, KNOWN.vth_v, KNOWN.vdd_v))
    found = fitter.check(KNOWN, doubled, BOUNDS)
    assert not found.passed
    assert found.rms_pct == pytest.approx(50.0)
    assert found.ido_pct == pytest.approx(-50.0)
    assert len(found.reasons) == 2


def test_row_holds_the_trajectory_averages_per_micron():
    fitted = fitter.fit(law_sweep(KNOWN), BOUNDS)
    row = fitter.row_of(fitted, NOMINAL)
    assert (row.device, row.flavour, row.corner, row.vdd, row.temperature) == ("nfet_01v8", "svt", "nominal-bench", 1.8, 25.0)
    assert row.ido_a_per_um == pytest.approx(KNOWN.ido_a / 0.65, rel=1e-6)
    assert (row.cgd_f_per_um, row.cgs_f_per_um, row.cdb_f_per_um) == pytest.approx(
        [value / 0.65 for value in CAPACITANCES_F], rel=1e-12)
    assert row.law().drain_current(1.8, 1.8) == pytest.approx(KNOWN.drain_current(1.8, 1.8), rel=1e-6)


# BOUNDS OF THE CHECK

@pytest.mark.parametrize("rms_pct, passed", [(9.99, True), (10.01, False)])
def test_rms_bound(rms_pct, passed):
    measured = law_sweep(KNOWN)
    count = int(fitter.fitted_points(measured, BOUNDS.current_floor).sum())
    # Every fitted point but ID(VDD, VDD) is off by the same share, so the RMS is that share x sqrt((n-1)/n)
    share = rms_pct / 100 / np.sqrt((count - 1) / count)
    found = fitter.check(KNOWN, scaled(measured, 1 / (1 - share), ~top_point(measured)), BOUNDS)
    assert found.rms_pct == pytest.approx(rms_pct, rel=1e-9)
    assert abs(found.ido_pct) < 1e-9
    assert found.passed is passed


@pytest.mark.parametrize("ido_pct, passed", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_ido_bound(ido_pct, passed):
    measured = law_sweep(KNOWN)
    found = fitter.check(KNOWN, scaled(measured, 1 / (1 + ido_pct / 100), top_point(measured)), BOUNDS)
    assert found.ido_pct == pytest.approx(ido_pct, rel=1e-9)
    assert found.rms_pct < BOUNDS.rms_pct
    assert found.passed is passed


def test_points_below_the_floor_are_not_judged():
    measured = law_sweep(KNOWN)
    reference = measured.current_at(1.8, 1.8)
    low = (measured.current > 0) & (measured.current < BOUNDS.current_floor * reference)
    assert low.any()
    assert fitter.check(KNOWN, scaled(measured, 0.5, low), BOUNDS).rms_pct < 1e-9


def test_bounds_come_from_the_spec(tmp_path):
    assert (BOUNDS.rms_pct, BOUNDS.ido_pct, BOUNDS.current_floor) == (10.0, 2.0, 0.01)
    spec = tmp_path / "accuracy.toml"
    spec.write_text("[fitter]\nrms_pct = 10.0\nido_pct = 2.0\n")
    with pytest.raises(InputError, match="current_floor"):
        fitter.read_bounds(spec)


# SWEEP FILE

@pytest.fixture
def sweep_file(tmp_path):
    return sweep.write_sweep(tmp_path / "sweep.csv", [law_sweep(KNOWN)], "ufcellpower fit --corner nominal-bench")


def test_sweep_file_reads_back(sweep_file):
    back, = sweep.read_sweep(sweep_file, KIT, NOMINAL)
    original = law_sweep(KNOWN)
    assert back.device == NFET
    assert np.array_equal(back.current, original.current)
    assert np.array_equal(back.cgd_f, original.cgd_f)


def rewrite(path, change):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))
    return path


@pytest.mark.parametrize("change, said", [
    (lambda lines: lines[:-1], r"sweep.csv:\d+: truncated: the closing row count is missing"),
    (lambda lines: lines[:500], r"sweep.csv:500: truncated"),
    (lambda lines: lines[:-2] + [lines[-2][:12]], r"sweep.csv:\d+: truncated"),
    (lambda lines: lines[:-2] + lines[-1:], r"sweep.csv:\d+: the file closes with 1443 rows but holds 1442"),
    (lambda lines: lines[:40] + [lines[40].replace(",", ",x", 1)] + lines[41:], r"sweep.csv:41: vgs_v is not a number"),
    (lambda lines: lines[:40] + [lines[40].rstrip("\n") + ",7\n"] + lines[41:], r"sweep.csv:41: 8 fields"),
    (lambda lines: lines[1:], r"sweep.csv:1: the first line does not name"),
    (lambda lines: lines[:40] + [lines[40].replace("nfet_01v8", "nfet_01v9")] + lines[41:], r"sweep.csv:41: unknown device"),
    (lambda lines: lines[:41] + [lines[41].replace(",-0.1,", ",-0.125,")] + lines[42:], r"sweep.csv:3: .*off the grid"),
])
def test_garbled_or_truncated_sweep_fails(sweep_file, change, said):
    rewrite(sweep_file, change)
    with pytest.raises(InputError, match=said):
        sweep.read_sweep(sweep_file, KIT, NOMINAL)


def test_sweep_without_a_trajectory_capacitance_fails(sweep_file):
    def drop(lines):
        # The first trajectory point, VGS 0 and VDS 1.8 V, is the last row of the first VGS
        index = next(number for number, line in enumerate(lines) if line.startswith("nfet_01v8,0,1.8,"))
        return lines[:index] + [line.rsplit(",", 3)[0] + ",,,\n" if number == index else line
                                for number, line in enumerate(lines[index:], start=index)]
    rewrite(sweep_file, drop)
    with pytest.raises(InputError, match="36 trajectory points, not 37"):
        sweep.read_sweep(sweep_file, KIT, NOMINAL)


def test_sweep_of_another_supply_fails(sweep_file):
    with pytest.raises(InputError, match="sweep.csv:3: sweep of nfet_01v8 at 1.6 V"):
        sweep.read_sweep(sweep_file, KIT, CORNERS.corner("flight-cold"))


# NGSPICE SECTION

def section_of(measured, drop_capacitance=False, extra_capacitance=False):
    section = Section(measured.device.name)
    for index, (vgs, vds, current) in enumerate(zip(measured.vgs, measured.vds, measured.current)):
        point = {"vgs": vgs + 1e-13, "vds": vds, "id": current}
        on_trajectory = abs(vgs + vds - measured.vdd) < 1e-9
        if (on_trajectory and not (drop_capacitance and vgs == 0)) or (extra_capacitance and index == 0):
            point.update(cgd=1e-16, cgs=2e-16, cdb=3e-17)
        section.points[str(index)] = point
    return section


def test_section_becomes_a_sweep():
    measured = law_sweep(KNOWN)
    made = sweep.from_section(section_of(measured), NFET, 1.8, "device_iv.sp")
    assert np.array_equal(made.vgs, measured.vgs)
    assert np.array_equal(made.current, measured.current)
    assert np.array_equal(made.trajectory_vgs, measured.trajectory_vgs)


@pytest.mark.parametrize("change, said", [
    (dict(drop_capacitance=True), "on the trajectory lacks capacitances"),
    (dict(extra_capacitance=True), "off the trajectory prints cgd"),
])
def test_section_with_misplaced_capacitances_fails(change, said):
    with pytest.raises(MeasurementError, match=said):
        sweep.from_section(section_of(law_sweep(KNOWN), **change), NFET, 1.8, "device_iv.sp")


def test_section_with_a_missing_point_fails():
    section = section_of(law_sweep(KNOWN))
    del section.points["5"]
    with pytest.raises(MeasurementError, match="has no output for point 5"):
        sweep.from_section(section, NFET, 1.8, "device_iv.sp")


def test_device_list_fits_each_device_once():
    names = [device.name for device in sweep.devices(KIT)]
    assert names == ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_hvt",
                     "nfet_g5v0d10v5", "pfet_g5v0d10v5"]
    lvt = sweep.device_named(KIT, "pfet_01v8_lvt")
    assert (lvt.flavour, lvt.w_um, lvt.l_um, lvt.supply) == ("lvt", 1.0, 0.35, "1v8")


def test_deck_names_each_device_once():
    text = sweep.render(ROOT, KIT, NOMINAL, sweep.devices(KIT))
    assert text.count(".lib ") == 1
    assert "dc vd_pfet_g5v0d10v5 0.1 -3.3 -0.05 vg_pfet_g5v0d10v5 0 -3.3 -0.05" in text
    assert "dc vd_nfet_01v8 -0.1 1.8 0.05 vg_nfet_01v8 0 1.8 0.05" in text
    assert "@m.xpfet_01v8_hvt.msky130_fd_pr__pfet_01v8_hvt[capbd]" in text


def test_plot_is_small(tmp_path):
    fitted = [fitter.fit(law_sweep(KNOWN), BOUNDS), fitter.fit(law_sweep(Law(1.7, 2e-4, 1.1, 0.4, 1.8)), BOUNDS)]
    path = fitter.plot_corner(tmp_path / "device_iv.png", fitted, NOMINAL, "ufcellpower fit --corner nominal-bench")
    assert path.read_bytes().startswith(b"\x89PNG")
    assert path.stat().st_size < 300_000


# FITTED PARAMETER FILES

def test_good_file_reads():
    rows = fitter.read_fits(CASES / "fits_good.csv", KIT, CORNERS, BOUNDS)
    assert [(row.device, row.corner) for row in rows] == [("pfet_g5v0d10v5", "nominal-bench"),
                                                         ("pfet_g5v0d10v5", "flight-cold")]
    assert rows[1].temperature == -55.0 and rows[1].line == 5


@pytest.mark.parametrize("name, said", [
    ("fits_garbled_number.csv", r":5: alpha is not a number: '1.65x3'"),
    ("fits_short_row.csv", r":5: 15 fields where the header has 16"),
    ("fits_no_generator.csv", r":1: the first line does not name"),
    ("fits_no_statement.csv", r":1: rows of flight-cold lack the statement"),
    ("fits_wrong_supply.csv", r":3: vdd 1.8 differs from 3.3"),
    ("fits_unknown_device.csv", r":4: unknown device 'pfet_g5v0d10v5_x'"),
    ("fits_refused_row.csv", r":3: rms_pct 12.5 exceeds the fitter's bound of 10%"),
    ("fits_duplicate.csv", r":4: pfet_g5v0d10v5 at nominal-bench is given twice, first at line 3"),
    ("fits_not_finite.csv", r":3: vth_v is nan"),
    ("fits_comment_after_header.csv", r":4: 1 fields where the header has 16"),
])
def test_garbled_fits_fail(name, said):
    with pytest.raises(InputError, match=name.replace(".", r"\.") + said):
        fitter.read_fits(CASES / name, KIT, CORNERS, BOUNDS)


def test_join_writes_generated_file_with_the_flight_cold_statement(tmp_path):
    out, rows = fitter.join([CASES / "fits_flight_cold.csv", CASES / "fits_nominal.csv"], tmp_path / "alpha_power.csv",
                            KIT, CORNERS, BOUNDS)
    lines = out.read_text().splitlines()
    assert lines[0] == ("# Generated by make models/alpha_power.csv (ufcellpower fit and ufcellpower join-fits). "
                        "Do not edit.")
    assert lines[1].startswith("# flight-cold rows: -55 C lies outside the -40 C to 125 C range")
    assert [row.corner for row in rows] == ["nominal-bench", "flight-cold"]
    assert fitter.read_fits(out, KIT, CORNERS, BOUNDS) == fitter.read_fits(CASES / "fits_good.csv", KIT, CORNERS, BOUNDS)


def test_join_refuses_two_rows_of_one_device_and_corner(tmp_path):
    with pytest.raises(InputError, match=r"fits_good\.csv:4: pfet_g5v0d10v5 at nominal-bench is also given at .*fits_nominal\.csv:3"):
        fitter.join([CASES / "fits_nominal.csv", CASES / "fits_good.csv"], tmp_path / "alpha_power.csv",
                    KIT, CORNERS, BOUNDS)
    assert not (tmp_path / "alpha_power.csv").exists()


# FIT CHECK

@pytest.fixture
def committed(tmp_path):
    device = sweep.device_named(KIT, "pfet_g5v0d10v5")
    law = Law(1.64, 1.6e-4, 2.4, 0.86, 3.3)
    measured = law_sweep(law, device, 3.3)
    row = fitter.row_of(fitter.fit(measured, BOUNDS), NOMINAL)
    return measured, row, tmp_path


def test_fit_check_compares_with_the_committed_row(monkeypatch, committed):
    measured, row, folder = committed
    models = fitter.write_fits(folder / "alpha_power.csv", [row], "a test", KIT, CORNERS)
    monkeypatch.setattr(fitter.sweeps, "run", lambda *args: ([measured], None))
    refit, found, differences = fitter.fit_check(ROOT, "nominal-bench", "pfet_g5v0d10v5", models, folder / "run")
    assert abs(fitter.worst_difference(differences)[1]) < 1e-5

    shifted = fitter.Row(**{**{name: getattr(row, name) for name in fitter.COLUMNS}, "vth_v": row.vth_v * 1.012})
    fitter.write_fits(models, [shifted], "a test", KIT, CORNERS)
    _, _, differences = fitter.fit_check(ROOT, "nominal-bench", "pfet_g5v0d10v5", models, folder / "run")
    column, worst = fitter.worst_difference(differences)
    assert column == "vth_v" and worst == pytest.approx(1 / 1.012 - 1, rel=1e-4)


def test_fit_check_fails_without_a_committed_row(committed):
    _, row, folder = committed
    models = fitter.write_fits(folder / "alpha_power.csv", [row], "a test", KIT, CORNERS)
    with pytest.raises(InputError, match="no row of nfet_01v8 at nominal-bench"):
        fitter.fit_check(ROOT, "nominal-bench", "nfet_01v8", models, folder / "run")


def test_fit_check_command_exits_1_beyond_one_percent(monkeypatch, capsys, committed):
    _, row, _ = committed
    differences = {name: 0.0 for name in fitter.COMPARED}
    monkeypatch.setattr(fitter, "fit_check", lambda *args: (row, row.__class__(**{**row.__dict__, "line": 4}), dict(differences)))
    assert cli.main(["fit-check", "--corner", "nominal-bench", "--device", "pfet_g5v0d10v5"]) == 0
    differences["cdb_f_per_um"] = -0.0101
    assert cli.main(["fit-check", "--corner", "nominal-bench", "--device", "pfet_g5v0d10v5"]) == 1
    assert "worst difference -1.010% on cdb_f_per_um" in capsys.readouterr().err


# ONE FOLDER A CORNER

def test_a_fit_writes_only_its_own_corner(monkeypatch, committed, tmp_path):
    measured, _, _ = committed
    root = tmp_path / "project"
    root.mkdir()
    for name in ("inputs", "spec"):
        (root / name).symlink_to(ROOT / name)
    other = root / "build" / "fit" / "flight-cold" / "alpha_power.csv"
    other.parent.mkdir(parents=True)
    other.write_text("rows of the other corner\n")
    monkeypatch.setattr(fitter.sweeps, "run", lambda *args: ([measured], None))
    found = fitter.fit_corner(root, "nominal-bench", "pfet_g5v0d10v5")
    assert found.out == root / "build" / "fit" / "nominal-bench" / "pfet_g5v0d10v5" / "alpha_power.csv"
    written = [path.relative_to(root) for path in (root / "build" / "fit").rglob("*") if path.is_file() and path != other]
    assert written and all(path.parts[:3] == ("build", "fit", "nominal-bench") for path in written)
    assert other.read_text() == "rows of the other corner\n"
    assert not (root / "models").exists()


def test_one_rule_joins_the_corners_after_both_fits():
    made = subprocess.run(["make", "-n", "-B", "models/alpha_power.csv"], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    commands = [line for line in made.stdout.splitlines() if "ufcellpower.cli" in line]
    assert [command.split("ufcellpower.cli ", 1)[1] for command in commands] == [
        "fit --corner nominal-bench",
        "fit --corner flight-cold",
        "join-fits --out models/alpha_power.csv build/fit/nominal-bench/alpha_power.csv "
        "build/fit/flight-cold/alpha_power.csv",
    ]


def test_one_rule_joins_the_study_sets_after_both_fits():
    made = subprocess.run(["make", "-n", "-B", "reports/short_circuit_parameters.csv"], cwd=ROOT, capture_output=True,
                          text=True)
    assert made.returncode == 0, made.stderr
    commands = [line.split("ufcellpower.cli ", 1)[1] for line in made.stdout.splitlines() if "ufcellpower.cli" in line]
    assert commands == [
        "fit --corner nominal-bench",
        "fit --corner flight-cold",
        "join-study-sets --out reports/short_circuit_parameters.csv "
        "build/fit/nominal-bench/short_circuit_parameters.csv build/fit/flight-cold/short_circuit_parameters.csv",
    ]
