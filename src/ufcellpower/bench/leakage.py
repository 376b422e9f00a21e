from .. import logic
from ..errors import MeasurementError
from . import ngspice, rules
from .settings import number

NAME = "leakage"
TEMPLATE = "leakage.sp"
GMIN_LADDER = [10.0 ** -exponent for exponent in range(12, 19)]


def states(bench, only=None):
    rows = []
    table = logic.truth_table(bench.cell.expression(bench.cell.outputs[0]), bench.cell.inputs)
    for vector, _ in table:
        when = logic.when_text(vector, bench.cell.inputs)
        if only is None or when == only:
            rows.append(dict(index=len(rows), when=when,
                             levels=[(pin, bench.level(vector[pin])) for pin in bench.cell.inputs]))
    return rows


def context(bench, plan):
    return dict(states=states(bench, plan.leakage_state), gmins=[number(gmin) for gmin in plan.gmins])


def read(bench, plan, session):
    section = session.bench(NAME)
    rows = states(bench, plan.leakage_state)
    if not rows:
        raise MeasurementError(f"{bench.cell.name}: no input state {plan.leakage_state}")
    gmins = [number(gmin) for gmin in plan.gmins]
    keys = [f"{row['index']}:{gmin}" for row in rows for gmin in gmins]
    values = ngspice.require(section, keys, ("power",), session.deck)
    plan.leakage_steps = {row["when"]: [(float(gmin), values[f"{row['index']}:{gmin}"]["power"]) for gmin in gmins]
                          for row in rows}


def converged_rows(bench, steps):
    rows = []
    for when, ladder in steps.items():
        try:
            gmin, power = rules.converged_leakage(ladder)
        except MeasurementError as error:
            raise MeasurementError(f"{bench.cell.name} state {when}: {error}") from error
        gmins = [number(step) for step, _ in ladder]
        rows.append(dict(when=when, power_w=power, gmin_s=gmin, steps=1 + gmins.index(number(gmin))))
    return rows
