import math
import re
from pathlib import Path

import numpy as np
import pytest

from ufcellpower import cli
from ufcellpower import kit as kits
from ufcellpower.bench.settings import Transient
from ufcellpower.device import playback
from ufcellpower.device.law import Law, drain_current
from ufcellpower.errors import InputError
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
    assert nmos.points == pmos.points == 37 * 45 == playback.expected_points(inverter)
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
    assert playback.failures({"svt": run}, {}, 0.1) == ["svt pmos DC current is 0.2% off the law, above 0.1%"]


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
    text = playback.report(runs, missing, "ufcellpower playback", "2026-01-02 03:04 UTC", "abc123", "models/alpha_power.csv",
                           CORNER, plan, 1e-15, 0.1)
    lines = text.splitlines()
    assert lines[0] == "Generated by `make playback`. Do not edit this file, run the target again."
    assert "Run `ufcellpower playback` started 2026-01-02 03:04 UTC at commit abc123" in text
    assert "| svt | 1.8 | 3e-13% | 4 | 7.5% | +25% | 2 | 15% | +25% |" in lines
    assert "| lvt | no fit | | | | | | | |" in lines
    assert f"- lvt: {missing['lvt']}" in lines
    assert "| rise | 10 | 20 | 21 | +5% | 0.1 | 0 | below floor |" in lines
    assert "| E_sc | 2 | 15% | +25% | input rise, slew 1500 ps |" in lines
    assert playback.failures(runs, missing, 0.1) == [f"lvt was not played back: {missing['lvt']}"]


def test_the_command_fails_on_a_missing_parameter_file(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "playback.md"
    status = cli.main(["playback", "--models", str(tmp_path / "alpha_power.csv"), "--out", str(out),
                       "--run", str(tmp_path / "run")])
    assert status == 1
    assert "cannot read the fitted parameters" in capsys.readouterr().err
    assert not out.exists()

