import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ufcellpower.bench.arcs import enumerate_arcs
from ufcellpower.bench.session import bench_thresholds
from ufcellpower.errors import InputError
from ufcellpower.inputs import Cell
from ufcellpower.logic import NEGATIVE, POSITIVE

SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
HEADER = Path(__file__).resolve().parents[1] / "cases" / "liberty" / "header" / "mini_tt.lib"


def cell(name, inputs, function):
    return Cell(name=name, library="own1v8", netlist=f"cells/{name}.spice", ports=[*inputs, *SUPPLIES, "Y"],
                function={"Y": function}, line=1)


def summary(arcs):
    return [(arc.related, arc.when, arc.sense, arc.input_edge, arc.output_edge, arc.final_state) for arc in arcs]


# ARCS

def test_inverter_arcs():
    arcs = enumerate_arcs(cell("ufc_inv_svt_1", ["A"], "!A"))
    assert summary(arcs) == [
        ("A", "", NEGATIVE, "rise", "fall", "A"),
        ("A", "", NEGATIVE, "fall", "rise", "!A"),
    ]
    assert [arc.index for arc in arcs] == [0, 1]
    assert all(arc.output == "Y" and arc.assignment == {} for arc in arcs)


def test_xnor2_has_two_side_states_per_pin():
    arcs = enumerate_arcs(cell("sky130_fd_sc_hd__xnor2_1", ["A", "B"], "(!A & !B) | (A & B)"))
    assert summary(arcs) == [
        ("A", "!B", NEGATIVE, "rise", "fall", "A&!B"),
        ("A", "!B", NEGATIVE, "fall", "rise", "!A&!B"),
        ("A", "B", POSITIVE, "rise", "rise", "A&B"),
        ("A", "B", POSITIVE, "fall", "fall", "!A&B"),
        ("B", "!A", NEGATIVE, "rise", "fall", "!A&B"),
        ("B", "!A", NEGATIVE, "fall", "rise", "!A&!B"),
        ("B", "A", POSITIVE, "rise", "rise", "A&B"),
        ("B", "A", POSITIVE, "fall", "fall", "A&!B"),
    ]
    assert [arc.index for arc in arcs] == list(range(8))
    assert [arc.assignment for arc in arcs[:4]] == [{"B": False}] * 2 + [{"B": True}] * 2


def test_nand2_has_one_side_state_per_pin():
    arcs = enumerate_arcs(cell("ufc_nand2_svt_1", ["A", "B"], "!(A & B)"))
    assert summary(arcs) == [
        ("A", "B", NEGATIVE, "rise", "fall", "A&B"),
        ("A", "B", NEGATIVE, "fall", "rise", "!A&B"),
        ("B", "A", NEGATIVE, "rise", "fall", "A&B"),
        ("B", "A", NEGATIVE, "fall", "rise", "A&!B"),
    ]


def test_mux2i_select_is_both_senses():
    arcs = enumerate_arcs(cell("sky130_fd_sc_hd__mux2i_2", ["A0", "A1", "S"], "(!A0 & !S) | (!A1 & S)"))
    assert summary(arcs) == [
        ("A0", "!A1&!S", NEGATIVE, "rise", "fall", "A0&!A1&!S"),
        ("A0", "!A1&!S", NEGATIVE, "fall", "rise", "!A0&!A1&!S"),
        ("A0", "A1&!S", NEGATIVE, "rise", "fall", "A0&A1&!S"),
        ("A0", "A1&!S", NEGATIVE, "fall", "rise", "!A0&A1&!S"),
        ("A1", "!A0&S", NEGATIVE, "rise", "fall", "!A0&A1&S"),
        ("A1", "!A0&S", NEGATIVE, "fall", "rise", "!A0&!A1&S"),
        ("A1", "A0&S", NEGATIVE, "rise", "fall", "A0&A1&S"),
        ("A1", "A0&S", NEGATIVE, "fall", "rise", "A0&!A1&S"),
        ("S", "!A0&A1", NEGATIVE, "rise", "fall", "!A0&A1&S"),
        ("S", "!A0&A1", NEGATIVE, "fall", "rise", "!A0&A1&!S"),
        ("S", "A0&!A1", POSITIVE, "rise", "rise", "A0&!A1&S"),
        ("S", "A0&!A1", POSITIVE, "fall", "fall", "A0&!A1&!S"),
    ]


def test_a2bb2oi_has_three_side_states_per_pin():
    arcs = enumerate_arcs(cell("sky130_fd_sc_hd__a2bb2oi_1", ["A1_N", "A2_N", "B1", "B2"],
                               "(A1_N & !B1) | (A1_N & !B2) | (A2_N & !B1) | (A2_N & !B2)"))
    states = [(arc.related, arc.when, arc.sense) for arc in arcs if arc.input_edge == "rise"]
    assert states == [
        ("A1_N", "!A2_N&!B1&!B2", POSITIVE),
        ("A1_N", "!A2_N&!B1&B2", POSITIVE),
        ("A1_N", "!A2_N&B1&!B2", POSITIVE),
        ("A2_N", "!A1_N&!B1&!B2", POSITIVE),
        ("A2_N", "!A1_N&!B1&B2", POSITIVE),
        ("A2_N", "!A1_N&B1&!B2", POSITIVE),
        ("B1", "!A1_N&A2_N&B2", NEGATIVE),
        ("B1", "A1_N&!A2_N&B2", NEGATIVE),
        ("B1", "A1_N&A2_N&B2", NEGATIVE),
        ("B2", "!A1_N&A2_N&B1", NEGATIVE),
        ("B2", "A1_N&!A2_N&B1", NEGATIVE),
        ("B2", "A1_N&A2_N&B1", NEGATIVE),
    ]
    assert len(arcs) == 24
    assert summary(arcs)[:2] == [
        ("A1_N", "!A2_N&!B1&!B2", POSITIVE, "rise", "rise", "A1_N&!A2_N&!B1&!B2"),
        ("A1_N", "!A2_N&!B1&!B2", POSITIVE, "fall", "fall", "!A1_N&!A2_N&!B1&!B2"),
    ]


# BENCH THRESHOLDS

def header(derate=1.0, lower=20.0, upper=80.0, edge=None, output_rise=50.0):
    thresholds = {}
    for side in ("rise", "fall"):
        changed = edge in (None, side)
        thresholds[f"input_threshold_pct_{side}"] = 50.0
        thresholds[f"output_threshold_pct_{side}"] = output_rise if side == "rise" else 50.0
        thresholds[f"slew_lower_threshold_pct_{side}"] = lower if changed else 20.0
        thresholds[f"slew_upper_threshold_pct_{side}"] = upper if changed else 80.0
    return SimpleNamespace(path=HEADER, thresholds=thresholds, slew_derate_from_library=derate,
                           default_max_transition=1.5, time_s=1e-9)


def test_bench_thresholds_of_a_20_80_header():
    assert bench_thresholds(header()) == pytest.approx(dict(
        input_rise=50.0, slew_lower_rise=20.0, slew_upper_rise=80.0, slew_lower_fall=20.0,
        slew_upper_fall=80.0, default_max_transition=1.5e-9))


def test_derate_other_than_one_is_refused():
    with pytest.raises(InputError, match=f"^{re.escape(str(HEADER))}: slew_derate_from_library is 0.5"):
        bench_thresholds(header(derate=0.5))


@pytest.mark.parametrize("edge", [None, "rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(10.0, 90.0), (10.0, 80.0), (20.0, 90.0)])
def test_other_slew_thresholds_are_refused(edge, lower, upper):
    with pytest.raises(InputError, match="needs 20/80 slew thresholds"):
        bench_thresholds(header(lower=lower, upper=upper, edge=edge))


def test_differing_delay_thresholds_are_refused():
    with pytest.raises(InputError, match="input and output delay thresholds differ"):
        bench_thresholds(header(output_rise=40.0))
