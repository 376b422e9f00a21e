from .. import logic
from ..errors import MeasurementError
from . import ngspice
from .settings import DELAY_START, END_GUARD, RAMP_SHARE, number

NAME = "pin_cap"
TEMPLATE = "pin_cap.sp"
RAMP = 1e-9
SETTLE = 1e-9


def cases(bench):
    expression = bench.cell.expression(bench.cell.outputs[0])
    rows = []
    for pin in bench.cell.inputs:
        for state in logic.side_states(expression, bench.cell.inputs, pin):
            for edge in ("rise", "fall"):
                levels = []
                for other in bench.cell.inputs:
                    if other == pin:
                        low, high = bench.level(False), bench.level(True)
                        levels.append((other, (low, high) if edge == "rise" else (high, low)))
                    else:
                        value = bench.level(state.assignment[other])
                        levels.append((other, (value, value)))
                rows.append(dict(index=len(rows), pin=pin, edge=edge, when=state.when, levels=levels))
    return rows


def context(bench, plan):
    stop = DELAY_START + RAMP + SETTLE
    return dict(cases=cases(bench), slew=number(RAMP * RAMP_SHARE), integrate_to=number(stop - END_GUARD),
                stop=number(stop), step=number(bench.transient.step_for(RAMP)))


def read(bench, plan, session):
    section = session.bench(NAME)
    rows = cases(bench)
    values = ngspice.require(section, [str(row["index"]) for row in rows], ("qin",), session.deck)
    plan.pin_caps = []
    for pin in bench.cell.inputs:
        figures = {}
        for edge in ("rise", "fall"):
            charges = [values[str(row["index"])]["qin"] for row in rows if row["pin"] == pin and row["edge"] == edge]
            if not charges:
                raise MeasurementError(f"{bench.cell.name}: pin {pin} has no {edge} case")
            figures[edge] = sum(abs(charge) for charge in charges) / len(charges) / bench.vdd
        plan.pin_caps.append(dict(pin=pin, rise_capacitance_f=figures["rise"], fall_capacitance_f=figures["fall"]))
