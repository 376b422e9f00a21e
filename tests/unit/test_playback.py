import math
import re
from pathlib import Path

import numpy as np
import pytest

from ufcellpower import cli
from ufcellpower import kit as kits
from ufcellpower.bench import ngspice
from ufcellpower.bench.settings import Transient
from ufcellpower.device import playback
from ufcellpower.device.law import Law, drain_current
from ufcellpower.errors import InputError, MeasurementError, ToolError
from ufcellpower.inputs import load_corners

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "device" / "playback"
CORNERS = load_corners(ROOT / "inputs" / "corners.toml")
CORNER = CORNERS.corner("nominal-bench")
TRANSIENT = Transient(8e-12, 0.125, 1e-3, "gear")
VDD = 1.8


# B-SOURCE EXPRESSIONS IN PYTHON
# A small reader of the part of ngspice's expression syntax that the generator writes. It evaluates only
# the branch of a ternary that the condition picks, as ngspice does.

TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)|([A-Za-z_]\w*)|(>=|<=|[-+*/(),?:<>]))")


def tokens(text):
    found, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        assert match, f"cannot read {text[position:position + 20]!r}"
        number, name, operator = match.groups()
        found.append(("number", float(number)) if number else ("name", name.lower()) if name else ("op", operator))
        position = match.end()
    return found


class Expression:
    def __init__(self, text, voltages):
        self.items = tokens(text)
        self.position = 0
        self.voltages = voltages

    def value(self):
        result = self.ternary()
        assert self.position == len(self.items), f"left over {self.items[self.position:]}"
        return result

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self, expected=None):
        item = self.items[self.position]
        assert expected is None or item[1] == expected, f"expected {expected}, found {item}"
        self.position += 1
        return item

    def skip(self):
        # Walks over an expression without evaluating it, as ngspice leaves the other branch alone
        depth = 0
        while self.position < len(self.items):
            kind, text = self.peek()
            if depth == 0 and text in (":", ")", ","):
                return
            if text == "(":
                depth += 1
            elif text == ")":
                depth -= 1
            elif text == "?":
                self.take()
                self.skip()
                self.take(":")
                continue
            self.take()

    def ternary(self):
        condition = self.comparison()
        if self.peek()[1] != "?":
            return condition
        self.take("?")
        if condition:
            chosen = self.ternary()
            self.take(":")
            self.skip()
        else:
            self.skip()
            self.take(":")
            chosen = self.ternary()
        return chosen

    def comparison(self):
        left = self.sum()
        operator = self.peek()[1]
        if operator in (">", ">=", "<", "<="):
            self.take()
            right = self.sum()
            return float({">": left > right, ">=": left >= right, "<": left < right, "<=": left <= right}[operator])
        return left

    def sum(self):
        value = self.product()
        while self.peek()[1] in ("+", "-"):
            operator = self.take()[1]
            right = self.product()
            value = value + right if operator == "+" else value - right
        return value

    def product(self):
        value = self.unary()
        while self.peek()[1] in ("*", "/"):
            operator = self.take()[1]
            right = self.unary()
            value = value * right if operator == "*" else value / right
        return value

    def unary(self):
        if self.peek()[1] == "-":
            self.take()
            return -self.unary()
        return self.primary()

    def primary(self):
        kind, text = self.take()
        if kind == "number":
            return text
        if text == "(":
            value = self.ternary()
            self.take(")")
            return value
        assert kind == "name", f"unexpected {text}"
        self.take("(")
        if text == "pow":
            base = self.ternary()
            self.take(",")
            exponent = self.ternary()
            self.take(")")
            # math.pow raises on a negative base with a fractional exponent, where ngspice would not
            # give the law's value either
            return math.pow(base, exponent)
        assert text == "v", f"unknown function {text}"
        nodes = [self.take()[1]]
        while self.peek()[1] == ",":
            self.take(",")
            nodes.append(self.take()[1])
        self.take(")")
        return self.voltages[nodes[0]] - (self.voltages[nodes[1]] if len(nodes) > 1 else 0.0)


def evaluate(text, **voltages):
    return Expression(text, voltages).value()


# FIXTURES

@pytest.fixture
def kit():
    return kits.load_kit("sky130")


def models(kit, name="alpha_power.csv"):
    return playback.read_models(CASES / name, kit, CORNERS)


@pytest.fixture
def inverter(kit):
    return playback.unit_inverter(models(kit), "svt", CORNER, kit)


def regions(law, vgs, vds):
    drive = (vgs - law.vth_v) / (law.vdd_v - law.vth_v)
    if vgs <= law.vth_v:
        return "cut-off"
    if vds < 0:
        return "negative"
    if vds >= law.vdo_v * drive ** (law.alpha / 2):
        return "saturation"
    return "linear"


def points(law):
    vth, vdd = law.vth_v, law.vdd_v
    gates = [0.0, vth / 2, vth, vth + 1e-6, (vth + vdd) / 2, vdd - 0.05, vdd]
    drains = [-0.2, -0.05, -1e-4, 0.0, 1e-4, 0.05, 0.2, 0.4, 0.8, 1.2, vdd, vdd + 0.2]
    return [(gate, drain) for gate in gates for drain in drains]


# EXPRESSION AGAINST THE LAW

def test_the_nmos_expression_equals_the_law_in_every_region(inverter):
    law = inverter.nmos.law
    text = inverter.context()["nmos"]["current"]
    seen = set()
    for gate, drain in points(law):
        played = evaluate(text, a=gate, y=drain, vgnd=0.0, vpwr=VDD)
        expected = drain_current(gate, drain, law.alpha, law.ido_a, law.vdo_v, law.vth_v, law.vdd_v)
        assert played == pytest.approx(expected, rel=1e-12, abs=1e-30), (gate, drain)
        seen.add(regions(law, gate, drain))
    assert seen == {"cut-off", "negative", "linear", "saturation"}


def test_the_pmos_expression_takes_magnitudes_from_vpwr(inverter):
    law = inverter.pmos.law
    text = inverter.context()["pmos"]["current"]
    seen = set()
    for gate, drain in points(law):
        # VSG and VSD are the law's magnitudes, so the input sits at VDD - VSG and the output at VDD - VSD
        a, y = VDD - gate, VDD - drain
        played = evaluate(text, a=a, y=y, vgnd=0.0, vpwr=VDD)
        expected = law.drain_current(VDD - a, VDD - y)
        assert played == pytest.approx(expected, rel=1e-12, abs=1e-30), (gate, drain)
        seen.add(regions(law, VDD - a, VDD - y))
    assert seen == {"cut-off", "negative", "linear", "saturation"}


def test_the_expression_has_the_linear_region_at_negative_drain_voltage():
    law = Law(1.3, 1e-4, 0.3, 0.4, 1.8)
    text = playback.current_expression(law, "v(g)", "v(d)")
    played = evaluate(text, g=1.8, d=-0.1)
    assert played < 0
    assert played == pytest.approx(law.drain_current(1.8, -0.1), rel=1e-12)
    assert evaluate(text, g=0.4, d=-0.1) == 0.0


def test_the_expression_carries_each_parameter_at_full_precision():
    law = Law(1.2345678901234567, 3.141592653589793e-4, 0.6180339887498949, 0.4142135623730951, 1.8)
    text = playback.current_expression(law, "v(g)", "v(d)")
    for gate, drain in ((0.9, 0.1), (1.7, 1.5), (0.5, 0.02)):
        assert evaluate(text, g=gate, d=drain) == pytest.approx(law.drain_current(gate, drain), rel=1e-14)


@pytest.mark.parametrize("law", [Law(0.0, 1e-4, 0.3, 0.4, 1.8), Law(1.3, -1e-4, 0.3, 0.4, 1.8),
                                 Law(1.3, 1e-4, 0.3, 1.8, 1.8), Law(1.3, 1e-4, math.nan, 0.4, 1.8),
                                 Law(1.3, 1e-4, 0.3, math.inf, 1.8)])
def test_a_law_without_positive_finite_parameters_gives_no_expression(law):
    with pytest.raises(ValueError):
        playback.current_expression(law, "v(g)", "v(d)")


# FITTED PARAMETERS

def test_the_unit_inverter_scales_current_and_capacitance_by_width(inverter):
    assert inverter.nmos.law.ido_a == pytest.approx(0.000456 * 0.65)
    assert inverter.pmos.law.ido_a == pytest.approx(0.000183 * 1.0)
    assert inverter.nmos.cgd_f == pytest.approx(2.8e-16 * 0.65)
    assert inverter.pmos.cdb_f == pytest.approx(1e-15)
    assert (inverter.nmos.fit.line, inverter.pmos.fit.line) == (3, 4)


def test_the_hvt_inverter_shares_the_nmos_row_of_svt(kit):
    found = models(kit)
    svt = playback.unit_inverter(found, "svt", CORNER, kit)
    hvt = playback.unit_inverter(found, "hvt", CORNER, kit)
    assert hvt.nmos.fit is svt.nmos.fit
    assert (hvt.pmos.fit.device, hvt.pmos.fit.line) == ("pfet_01v8_hvt", 5)


def test_a_missing_row_fails_naming_the_device(kit):
    found = models(kit, "no_pmos.csv")
    with pytest.raises(playback.MissingFit, match="no fit of pfet_01v8 at corner nominal-bench"):
        playback.unit_inverter(found, "svt", CORNER, kit)
    with pytest.raises(playback.MissingFit, match="no fit of nfet_g5v0d10v5 and pfet_g5v0d10v5 at corner"):
        playback.unit_inverter(found, "g5v", CORNER, kit)


@pytest.mark.parametrize("name, line, words", [
    ("garbled.csv", 4, "alpha is not a number: '1.4x5'"),
    ("short_row.csv", 4, "15 fields"),
    ("threshold_above_supply.csv", 3, "vth_v 1.9 is not between 0 and the supply"),
])
def test_a_garbled_row_fails_naming_its_line(kit, name, line, words):
    with pytest.raises(InputError, match=re.escape(words)) as raised:
        models(kit, name)
    assert raised.value.line == line


def test_a_missing_file_fails(kit, tmp_path):
    with pytest.raises(InputError, match="cannot read the fitted parameters"):
        playback.read_models(tmp_path / "alpha_power.csv", kit, CORNERS)


# DECK

def test_the_dc_deck_needs_neither_models_nor_netlist(inverter, kit):
    text = playback.render(ROOT, inverter, CORNER, kit, TRANSIENT)
    assert ".lib" not in text and ".include" not in text and "tran " not in text
    assert inverter.context()["nmos"]["current"] in text and inverter.context()["pmos"]["current"] in text
    assert "dc vyd -0.2 2 0.05 vad 0 1.8 0.05" in text
    assert text.index("option reltol=1e-09 abstol=1e-18") < text.index("dc vyd")


def test_the_transient_deck_runs_both_edges_at_every_slew(inverter, kit):
    plan = playback.TransientPlan((1e-11, 1.5e-9), 5e-15, 0.5, TRANSIENT)
    text = playback.render(ROOT, inverter, CORNER, kit, TRANSIENT, plan, ROOT / "cells" / "ufc_inv_svt_1.spice")
    assert f'.lib "{kit.model_library}" tt' in text
    assert "xtransistor a vgnd_transistor vnb_transistor vpb_transistor vpwr_transistor y_transistor ufc_inv_svt_1" in text
    assert "xplayback a vgnd_playback vnb_playback vpb_playback vpwr_playback y_playback playback_svt" in text
    assert re.findall(r"^echo POINT (\S+)$", text, re.MULTILINE) == [
        "rise:1e-11", "rise:1.5e-09", "fall:1e-11", "fall:1.5e-09", "sweep"]
    assert text.count("val=0.9 rise=1 targ v(y_playback) val=0.9 fall=1") == 2
    assert text.index("echo BENCH transient") < text.index("echo BENCH dc")


# DC MATCH

def sweep_of(inverter):
    gates, outputs = np.meshgrid(np.arange(0, 37) * 0.05, np.arange(-4, 41) * 0.05)
    gates, outputs = gates.ravel(), outputs.ravel()
    return {"v(a_dc)": gates, "v(y_dc)": outputs,
            "i(vvgnd_dc)": inverter.nmos.law.drain_current(gates, outputs),
            "i(vvpwr_dc)": -inverter.pmos.law.drain_current(VDD - gates, VDD - outputs)}


def test_a_sweep_that_follows_the_law_matches_exactly(inverter):
    nmos, pmos = playback.dc_match(inverter, sweep_of(inverter))
    assert nmos.worst == 0.0 and pmos.worst == 0.0
    assert nmos.points == pmos.points == 37 * 45 == playback.expected_points(inverter.vdd)
    assert 0 < nmos.judged < nmos.points


def test_one_point_off_the_law_is_found_with_its_voltages(inverter):
    sweep = sweep_of(inverter)
    current = sweep["i(vvpwr_dc)"]
    index = int(np.argmin(current))
    current[index] *= 1.002
    nmos, pmos = playback.dc_match(inverter, sweep)
    assert nmos.worst == 0.0
    assert pmos.worst == pytest.approx(0.002)
    assert pmos.worst_vgs == pytest.approx(VDD - sweep["v(a_dc)"][index])
    assert pmos.worst_vds == pytest.approx(VDD - sweep["v(y_dc)"][index])
    run = playback.FlavourRun(inverter, [nmos, pmos], [], 1.0)
    assert playback.failures([], {"svt": run}, {}, 0.1) == ["svt pmos DC current is 0.2% off the law, above 0.1%"]


def test_points_below_the_floor_are_not_judged(inverter):
    sweep = sweep_of(inverter)
    below = np.abs(sweep["i(vvgnd_dc)"]) < playback.DC_FLOOR_A
    sweep["i(vvgnd_dc)"][below] += 1e-13
    nmos, _ = playback.dc_match(inverter, sweep)
    assert nmos.worst == 0.0
    assert nmos.largest_below_floor_a == pytest.approx(1e-13)


def test_a_short_sweep_table_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(a_dc) v(y_dc) i(vvgnd_dc) i(vvpwr_dc)\n0 0 0 0 0\n0 0 0 0\n")
    with pytest.raises(Exception, match="DC sweep table"):
        playback.read_sweep(path)


# REPORT

def point(edge, slew, delays, energies):
    return playback.Point(edge, slew, dict(zip(playback.KINDS, delays)), dict(zip(playback.KINDS, energies)))


def test_the_report_names_its_run_and_the_missing_fits(inverter):
    nmos = playback.DeviceMatch("nmos", 1665, 1188, 2e-15, 0.5, 0.05, 1e-20)
    pmos = playback.DeviceMatch("pmos", 1665, 1144, 3e-15, 0.85, 0.05, 1e-19)
    points = [point("rise", 1e-11, (20e-12, 21e-12), (0.1e-15, 0.0)),
              point("rise", 1.5e-9, (100e-12, 90e-12), (8e-15, 10e-15)),
              point("fall", 1e-11, (30e-12, 30.3e-12), (0.2e-15, 0.0)),
              point("fall", 1.5e-9, (200e-12, 250e-12), (6e-15, 5.7e-15))]
    runs = {"svt": playback.FlavourRun(inverter, [nmos, pmos], points, 9.0)}
    plan = playback.TransientPlan((1e-11, 1.5e-9), 5e-15, 0.5, TRANSIENT)
    missing = {"lvt": "no fit of nfet_01v8_lvt at corner nominal-bench"}
    text = playback.report([], runs, missing, "ufcellpower playback", "2026-01-02 03:04 UTC", "abc123", "models/alpha_power.csv",
                           CORNER, plan, 1e-15, 0.1)
    lines = text.splitlines()
    assert lines[0] == "Generated by `make playback`. Do not edit this file, run the target again."
    assert "Run `ufcellpower playback` started 2026-01-02 03:04 UTC at commit abc123" in text
    assert "| svt | 1.8 | 3e-13% | 4 | 7.5% | +25% | 2 | 15% | +25% |" in lines
    assert "| lvt | not played back | | | | | | | |" in lines
    assert f"- lvt: {missing['lvt']}" in lines
    assert "| rise | 10 | 20 | 21 | +5% | 0.1 | 0 | below floor |" in lines
    assert "| E_sc | 2 | 15% | +25% | input rise, slew 1500 ps |" in lines
    assert playback.failures([], runs, missing, 0.1) == [f"lvt was not played back: {missing['lvt']}"]


def test_the_command_fails_on_a_missing_parameter_file(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "playback.md"
    status = cli.main(["playback", "--models", str(tmp_path / "alpha_power.csv"), "--out", str(out),
                       "--run", str(tmp_path / "run")])
    assert status == 1
    assert "cannot read the fitted parameters" in capsys.readouterr().err
    assert not out.exists()



# ACCEPTED DEVICES

@pytest.fixture
def devices(kit):
    return {device.name: device for device in playback.accepted_devices(models(kit), "nominal-bench", kit)}


def test_each_accepted_row_of_the_corner_is_a_device(devices):
    assert {name: device.polarity for name, device in devices.items()} == {
        "nfet_01v8": "nmos", "pfet_01v8": "pmos", "pfet_01v8_hvt": "pmos"}
    assert devices["nfet_01v8"].law.ido_a == pytest.approx(0.000456 * 0.65)


def test_a_corner_without_accepted_rows_has_no_device(kit):
    assert playback.accepted_devices(models(kit), "flight-cold", kit) == []


def test_the_device_deck_sweeps_every_device_without_models(devices):
    text = playback.render_devices(ROOT, CORNER, list(devices.values()))
    assert ".lib" not in text and ".include" not in text and "tran " not in text
    assert "set num_threads=1" in text
    assert "vs_nfet_01v8 s_nfet_01v8 0 0\n" in text and "vs_pfet_01v8 s_pfet_01v8 0 1.8\n" in text
    assert "b_nfet_01v8 d_nfet_01v8 s_nfet_01v8 i=" in text and "b_pfet_01v8 s_pfet_01v8 d_pfet_01v8 i=" in text
    assert re.findall(r"^echo BENCH (\S+)$", text, re.MULTILINE) == ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"]
    assert "dc vd_pfet_01v8_hvt -0.2 2 0.05 vg_pfet_01v8_hvt 0 1.8 0.05" in text
    assert "wrdata dc_nfet_01v8.txt v(g_nfet_01v8) v(d_nfet_01v8) i(vd_nfet_01v8)" in text
    assert text.index("option reltol=1e-09 abstol=1e-18") < text.index("dc vd_")


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8"])
def test_the_device_expression_is_the_law_at_the_rail(devices, name):
    device = devices[name]
    text = device.context()["current"]
    source = 0.0 if device.polarity == "nmos" else VDD
    for gate, drain in ((0.3, 0.9), (1.2, 0.1), (1.8, 1.7), (0.9, -0.2), (1.8, 2.0)):
        voltages = {f"s_{name}": source, f"g_{name}": gate, f"d_{name}": drain}
        played = evaluate(text, **voltages)
        assert played == pytest.approx(device.law.drain_current(*device.magnitudes(gate, drain)), rel=1e-12, abs=1e-30)


def test_without_ngspice_the_device_bench_fails(devices, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        playback.run_devices(ROOT, CORNER, list(devices.values()), tmp_path / "run")


# DEVICE DC MATCH
# Made-up played-back tables in the layout that wrdata writes, with the session's log beside them

def device_grid(device):
    gates, drains = np.meshgrid(np.arange(round(device.vdd / 0.05) + 1) * 0.05,
                                np.arange(-4, round(device.vdd / 0.05) + 5) * 0.05)
    return gates.ravel(), drains.ravel()


def write_table(device, folder, factors=None, rows=None):
    gates, drains = device_grid(device)
    current = device.law.drain_current(*device.magnitudes(gates, drains))
    if factors:
        for index, factor in factors.items():
            current[index] *= factor
    # ngspice gives the current into the drain source's + node
    current = -current if device.polarity == "nmos" else current
    table = np.column_stack([drains, gates, drains, current])[:rows]
    header = " ".join(("v-sweep",) + device.columns)
    np.savetxt(folder / device.file, table, fmt="%.17e", header=header, comments="")
    return gates, drains


def session_of(device, points):
    return ngspice.parse(f"BENCH {device.name}\nPOINT sweep\npoints = {points}\nEND\nngspice-45 done\n", "devices.sp")


def judged_points(device):
    gates, drains = device_grid(device)
    expected = device.law.drain_current(*device.magnitudes(gates, drains))
    return np.flatnonzero(np.abs(expected) >= playback.DC_FLOOR_A)


def played_back(device, folder, factors):
    gates, drains = write_table(device, folder, factors)
    match = playback.read_device(device, session_of(device, len(gates)), folder)
    return match, gates, drains


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8"])
def test_a_table_that_follows_the_law_matches_exactly(devices, tmp_path, name):
    device = devices[name]
    match, gates, _ = played_back(device, tmp_path, {})
    assert match.worst == 0.0 and match.points == len(gates) == 37 * 45
    assert match.judged == len(judged_points(device))


@pytest.mark.parametrize("factor, past", [(1.000999, False), (0.999001, False), (1.001001, True), (0.998999, True)])
@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8"])
def test_the_bound_is_judged_at_one_point_either_side(devices, tmp_path, name, factor, past):
    device = devices[name]
    index = judged_points(device)[len(judged_points(device)) // 2]
    match, _, _ = played_back(device, tmp_path, {index: factor})
    assert match.worst == pytest.approx(abs(factor - 1), rel=1e-6)
    assert playback.exceeds(match, 0.1) is past
    run = playback.CornerRun(CORNER, [(device, match)], 0.1)
    found = playback.failures([run], {}, {}, 0.1)
    assert found == ([f"{name} at nominal-bench: DC current is {abs(factor - 1) * 100:.4g}% off the law, above 0.1%"]
                     if past else [])
    if past:
        assert "0.1001%" in found[0]


@pytest.mark.parametrize("bigger_first", [True, False])
def test_the_worst_point_is_found_in_either_order(devices, tmp_path, bigger_first):
    device = devices["pfet_01v8"]
    judged = judged_points(device)
    first, last = judged[0], judged[-1]
    factors = {first: 1.0012, last: 1.0008} if bigger_first else {first: 1.0008, last: 1.0012}
    match, gates, drains = played_back(device, tmp_path, factors)
    bigger = first if bigger_first else last
    assert match.worst == pytest.approx(0.0012, rel=1e-6)
    assert (match.worst_vgs, match.worst_vds) == pytest.approx(device.magnitudes(gates[bigger], drains[bigger]))


def test_a_missing_dc_table_fails(devices, tmp_path):
    device = devices["nfet_01v8"]
    with pytest.raises(MeasurementError, match="the DC sweep wrote no table"):
        playback.read_device(device, session_of(device, 37 * 45), tmp_path)


def test_a_garbled_dc_table_fails(devices, tmp_path):
    device = devices["nfet_01v8"]
    write_table(device, tmp_path)
    path = tmp_path / device.file
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="cannot read the DC sweep table"):
        playback.read_device(device, session_of(device, 37 * 45), tmp_path)


def test_a_dc_table_without_the_device_current_fails(devices, tmp_path):
    device = devices["nfet_01v8"]
    write_table(device, tmp_path)
    path = tmp_path / device.file
    path.write_text(path.read_text().replace("i(vd_nfet_01v8)", "i(vd_other)", 1))
    with pytest.raises(MeasurementError, match=re.escape("lacks i(vd_nfet_01v8)")):
        playback.read_device(device, session_of(device, 37 * 45), tmp_path)


def test_a_dc_table_short_of_the_grid_fails(devices, tmp_path):
    device = devices["nfet_01v8"]
    write_table(device, tmp_path, rows=37 * 45 - 1)
    with pytest.raises(MeasurementError, match="gave 1664 rows, ngspice counted 1664 and the grid has 1665"):
        playback.read_device(device, session_of(device, 37 * 45 - 1), tmp_path)


def test_a_current_that_is_not_a_number_fails(devices):
    device = devices["nfet_01v8"]
    gates, drains = device_grid(device)
    played = device.law.drain_current(gates, drains)
    played[100] = math.nan
    with pytest.raises(MeasurementError, match="not a number"):
        playback.device_match(device.name, device.law, gates, drains, played)


# CORNERS WITHOUT ACCEPTED ROWS

def test_a_corner_without_accepted_rows_is_reported_and_fails(devices):
    flight_cold = CORNERS.corner("flight-cold")
    device = devices["pfet_01v8"]
    match = playback.DeviceMatch(device.name, 1665, 1144, 3e-15, 0.85, 0.05, 1e-19)
    runs = [playback.CornerRun(CORNER, [(device, match)], 0.1), playback.CornerRun(flight_cold, [], 0.0)]
    lines = playback.device_section(runs, 0.1)
    assert "| pfet_01v8 | svt | nominal-bench | 1665 | 1144 | 3e-13% | VGS 0.850 V, VDS 0.050 V |" in lines
    assert "- flight-cold: the models file has no accepted row here, so no device was played back." in lines
    assert playback.failures(runs, {}, {}, 0.1) == ["no accepted device at flight-cold, so none was played back there"]


def test_the_command_fails_on_a_models_file_without_accepted_rows(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "playback.md"
    status = cli.main(["playback", "--models", str(CASES / "no_rows.csv"), "--out", str(out),
                       "--run", str(tmp_path / "run")])
    said = capsys.readouterr().err
    assert status == 1
    assert "no accepted device at nominal-bench, so none was played back there" in said
    assert "no accepted device at flight-cold, so none was played back there" in said
    assert "No device was played back." in out.read_text().splitlines()
