import pytest

from ufcellpower.logic import liberty_text, parse, side_states, steady_states, timing_sense, truth_table, when_text

A2BB2OI = "(A1_N & !B1) | (A1_N & !B2) | (A2_N & !B1) | (A2_N & !B2)"


def table_of(text, inputs):
    return [(tuple(vector[name] for name in inputs), value) for vector, value in truth_table(parse(text), inputs)]


def arcs(text, inputs, pin):
    return [(state.when, state.sense) for state in side_states(parse(text), inputs, pin)]


def steady(texts, inputs, pin):
    return [state.when for state in steady_states([parse(text) for text in texts], inputs, pin)]


# OPERATORS

@pytest.mark.parametrize("text", ["A & B", "A&B", "A B", "A*B", "(A)(B)", "!(!A | !B)", "(A' + B')'"])
def test_and_spellings(text):
    assert table_of(text, ["A", "B"]) == [((0, 0), 0), ((0, 1), 0), ((1, 0), 0), ((1, 1), 1)]


@pytest.mark.parametrize("text", ["A | B", "A+B", "!(!A & !B)", "(A' B')'"])
def test_or_spellings(text):
    assert table_of(text, ["A", "B"]) == [((0, 0), 0), ((0, 1), 1), ((1, 0), 1), ((1, 1), 1)]


def test_xor_binds_tighter_than_and_and_or():
    expected = parse("(A ^ B) & C")
    for vector, value in truth_table(parse("A ^ B & C"), ["A", "B", "C"]):
        assert expected.evaluate(vector) == value
    expected = parse("A | (B & C)")
    for vector, value in truth_table(parse("A | B & C"), ["A", "B", "C"]):
        assert expected.evaluate(vector) == value


def test_constants():
    assert parse("1").evaluate({}) is True
    assert parse("0 | A").evaluate({"A": False}) is False
    assert parse("1 & !0").evaluate({}) is True


def test_variables_in_order_of_appearance():
    assert parse(A2BB2OI).variables() == ["A1_N", "B1", "B2", "A2_N"]


def test_missing_value_is_refused():
    with pytest.raises(ValueError, match="no value for pin B"):
        parse("A & B").evaluate({"A": True})


# PARSE ERRORS

@pytest.mark.parametrize("text, position", [
    ("A &", 3),
    ("(A | B", 6),
    ("A | B)", 5),
    ("A $ B", 2),
    ("A & 2", 4),
    ("", 0),
    ("& A", 0),
])
def test_parse_error_names_text_and_position(text, position):
    with pytest.raises(ValueError) as caught:
        parse(text)
    assert f"position {position}" in str(caught.value)
    assert repr(text) in str(caught.value)


# TRUTH TABLES

def test_inverter():
    assert table_of("!A", ["A"]) == [((0,), 1), ((1,), 0)]
    assert arcs("!A", ["A"], "A") == [("", "negative_unate")]


def test_nand2():
    assert table_of("!(A & B)", ["A", "B"]) == [((0, 0), 1), ((0, 1), 1), ((1, 0), 1), ((1, 1), 0)]
    assert arcs("!(A & B)", ["A", "B"], "A") == [("B", "negative_unate")]
    assert arcs("!(A & B)", ["A", "B"], "B") == [("A", "negative_unate")]


def test_table_follows_given_input_order():
    assert table_of("A & !B", ["A", "B"]) == [((0, 0), 0), ((0, 1), 0), ((1, 0), 1), ((1, 1), 0)]
    assert table_of("A & !B", ["B", "A"]) == [((0, 0), 0), ((0, 1), 1), ((1, 0), 0), ((1, 1), 0)]


def test_table_refuses_a_pin_outside_the_inputs():
    with pytest.raises(ValueError, match="C"):
        truth_table(parse("A & C"), ["A", "B"])


# ARCS

def test_xnor2_arcs():
    function = "(!A & !B) | (A & B)"
    assert arcs(function, ["A", "B"], "A") == [("!B", "negative_unate"), ("B", "positive_unate")]
    assert arcs(function, ["A", "B"], "B") == [("!A", "negative_unate"), ("A", "positive_unate")]
    assert timing_sense(side_states(parse(function), ["A", "B"], "A")) == "non_unate"


def test_mux2i_arcs():
    function = "(!A0 & !S) | (!A1 & S)"
    inputs = ["A0", "A1", "S"]
    assert arcs(function, inputs, "S") == [("!A0&A1", "negative_unate"), ("A0&!A1", "positive_unate")]
    assert arcs(function, inputs, "A0") == [("!A1&!S", "negative_unate"), ("A1&!S", "negative_unate")]
    assert arcs(function, inputs, "A1") == [("!A0&S", "negative_unate"), ("A0&S", "negative_unate")]
    assert timing_sense(side_states(parse(function), inputs, "S")) == "non_unate"
    assert timing_sense(side_states(parse(function), inputs, "A0")) == "negative_unate"


def test_a2bb2oi_arcs():
    inputs = ["A1_N", "A2_N", "B1", "B2"]
    expression = parse(A2BB2OI)
    assert arcs(A2BB2OI, inputs, "A1_N") == [
        ("!A2_N&!B1&!B2", "positive_unate"),
        ("!A2_N&!B1&B2", "positive_unate"),
        ("!A2_N&B1&!B2", "positive_unate"),
    ]
    assert arcs(A2BB2OI, inputs, "B2") == [
        ("!A1_N&A2_N&B1", "negative_unate"),
        ("A1_N&!A2_N&B1", "negative_unate"),
        ("A1_N&A2_N&B1", "negative_unate"),
    ]
    assert timing_sense(side_states(expression, inputs, "A2_N")) == "positive_unate"
    assert timing_sense(side_states(expression, inputs, "B1")) == "negative_unate"


def test_side_state_assignments():
    states = side_states(parse("(!A & !B) | (A & B)"), ["A", "B"], "A")
    assert [state.assignment for state in states] == [{"B": False}, {"B": True}]


def test_timing_sense_of_mixed_states_in_both_orders():
    negative, positive = side_states(parse("(!A & !B) | (A & B)"), ["A", "B"], "A")
    assert timing_sense([negative, positive]) == "non_unate"
    assert timing_sense([positive, negative]) == "non_unate"
    assert timing_sense([positive]) == "positive_unate"
    assert timing_sense([negative]) == "negative_unate"


def test_pin_without_effect_has_no_sense():
    states = side_states(parse("A | 1"), ["A"], "A")
    assert states == []
    with pytest.raises(ValueError):
        timing_sense(states)


def test_side_states_refuse_unknown_pin():
    with pytest.raises(ValueError, match="pin C"):
        side_states(parse("A & B"), ["A", "B"], "C")


# STEADY STATES

def test_inverter_and_xnor2_have_no_steady_toggle():
    assert steady(["!A"], ["A"], "A") == []
    for pin in ("A", "B"):
        assert steady(["(!A & !B) | (A & B)"], ["A", "B"], pin) == []


def test_nor3_steady_states():
    inputs = ["A", "B", "C"]
    assert steady(["!A & !B & !C"], inputs, "A") == ["!B&C", "B&!C", "B&C"]
    assert steady(["!A & !B & !C"], inputs, "B") == ["!A&C", "A&!C", "A&C"]
    assert steady(["!A & !B & !C"], inputs, "C") == ["!A&B", "A&!B", "A&B"]


def test_mux2i_steady_states():
    function = ["(!A0 & !S) | (!A1 & S)"]
    inputs = ["A0", "A1", "S"]
    # A0 while S selects A1, A1 while S selects A0, and S while both data inputs agree
    assert steady(function, inputs, "A0") == ["!A1&S", "A1&S"]
    assert steady(function, inputs, "A1") == ["!A0&!S", "A0&!S"]
    assert steady(function, inputs, "S") == ["!A0&!A1", "A0&A1"]


def test_a2bb2oi_steady_states():
    inputs = ["A1_N", "A2_N", "B1", "B2"]
    assert steady([A2BB2OI], inputs, "A1_N") == [
        "!A2_N&B1&B2", "A2_N&!B1&!B2", "A2_N&!B1&B2", "A2_N&B1&!B2", "A2_N&B1&B2"]
    assert steady([A2BB2OI], inputs, "B2") == [
        "!A1_N&!A2_N&!B1", "!A1_N&!A2_N&B1", "!A1_N&A2_N&!B1", "A1_N&!A2_N&!B1", "A1_N&A2_N&!B1"]


@pytest.mark.parametrize("function", ["!A & !B & !C", "(!A0 & !S) | (!A1 & S)", A2BB2OI])
def test_steady_states_are_the_complement_of_the_side_states(function):
    expression = parse(function)
    inputs = expression.variables()
    for pin in inputs:
        states = [state.when for state in side_states(expression, inputs, pin)]
        quiet = [state.when for state in steady_states([expression], inputs, pin)]
        assert not set(states) & set(quiet)
        assert len(states) + len(quiet) == 2 ** (len(inputs) - 1)


def test_a_steady_toggle_leaves_every_output_steady():
    # A toggles Y when B is high, and X when B is low, so no state of B leaves both outputs steady
    assert steady(["A & B"], ["A", "B"], "A") == ["!B"]
    assert steady(["A & B", "A & !B"], ["A", "B"], "A") == []


def test_steady_states_refuse_an_unknown_pin_and_no_outputs():
    with pytest.raises(ValueError, match="pin C"):
        steady_states([parse("A & B")], ["A", "B"], "C")
    with pytest.raises(ValueError, match="without outputs"):
        steady_states([], ["A", "B"], "A")


# LIBERTY TEXT

def test_when_text():
    assert when_text({"C": True, "B": False}, ["B", "C"]) == "!B&C"
    assert when_text({}, []) == ""
    with pytest.raises(ValueError):
        when_text({"B": False}, ["B", "C"])


@pytest.mark.parametrize("text", [
    "!A", "A", "!(A & B)", "!A & !B & !C", A2BB2OI, "(!A & !B) | (A & B)", "(!A0 & !S) | (!A1 & S)",
    "A ^ B & C", "!(A ^ B)", "A' B + C", "(A | B)'", "1", "0 | A",
])
def test_liberty_text_round_trips(text):
    expression = parse(text)
    inputs = expression.variables()
    again = parse(liberty_text(expression))
    assert truth_table(again, inputs) == truth_table(expression, inputs)
    assert liberty_text(again) == liberty_text(expression)


def test_liberty_text_examples():
    assert liberty_text(parse(A2BB2OI)) == "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"
    assert liberty_text(parse("(A' + B')'")) == "!(!A | !B)"
    assert liberty_text(parse("A ^ B & C")) == "(A^B)&C"
