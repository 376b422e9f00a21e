from .. import logic
from ..errors import InputError, MeasurementError, SimulationError
from . import ngspice
from .settings import number

NAME = "truth"
TEMPLATE = "truth.sp"
LOGIC_SHARE = 0.1


def vectors(bench):
    table = logic.truth_table(bench.cell.expression(bench.cell.outputs[0]), bench.cell.inputs)
    rows = []
    for index, (vector, _) in enumerate(table):
        targets = [(output, bench.vdd if bench.cell.expression(output).evaluate(vector) else 0.0)
                   for output in bench.cell.outputs]
        rows.append(dict(index=index, levels=[(pin, bench.level(vector[pin])) for pin in bench.cell.inputs],
                         targets=targets))
    return rows


def context(bench, plan):
    rows = vectors(bench)
    return dict(vectors=[dict(row, targets=[(output, number(target)) for output, target in row["targets"]])
                         for row in rows],
                tolerance=number(LOGIC_SHARE * bench.vdd))


def read(bench, plan, session):
    # A netlist that does not simulate its truth table is an input error, like one that disagrees with it
    rows = vectors(bench)
    names = [f"out_{output}".lower() for output in bench.cell.outputs]
    try:
        section = session.bench(NAME)
        values = ngspice.require(section, [str(row["index"]) for row in rows], names, session.deck)
    except (SimulationError, MeasurementError) as error:
        raise InputError(bench.netlist, None, f"{bench.cell.name} does not simulate its truth table: {error}") from error
    for row in rows:
        got = values[str(row["index"])]
        for output, target in row["targets"]:
            volts = got[f"out_{output}".lower()]
            if abs(volts - target) > LOGIC_SHARE * bench.vdd:
                state = " ".join(f"{pin}={level}" for pin, level in row["levels"])
                raise InputError(bench.netlist, None,
                                 f"{bench.cell.name} disagrees with its function {output} = "
                                 f"{bench.cell.function[output]}: at {state} the netlist gives "
                                 f"{volts:.4g} V, the function {int(target > 0)}")
