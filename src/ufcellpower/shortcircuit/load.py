from dataclasses import dataclass
from pathlib import Path

from .. import header as headers
from ..bench import arcs as arc_bench
from ..bench import run_folder as run_folders
from ..bench import session, settings
from ..bounds import read_spec
from ..errors import MeasurementError
from ..liberty import energy
from ..liberty.reader import read_written
from ..reporting import commit

REPORT = Path("reports/short_circuit.md")
GENERATOR = "make short-circuit-load"
CORNER = "nominal-bench"
RUN_ROOT = Path("build/run/short-circuit-load")


@dataclass(frozen=True)
class Target:
    flavour: str
    library: str
    cell: str
    output: str | None = None
    related_pin: str | None = None

    def takes(self, arc):
        return self.output in (None, arc.output) and self.related_pin in (None, arc.related)


# Each flavour's unit inverter, buf_8, whose two stages switch in opposite directions, and mux2i_2 on S
# to Y, where a side input holds one branch of the output stage off
TARGETS = (
    Target("svt", "own1v8", "ufc_inv_svt_1"),
    Target("lvt", "own1v8", "ufc_inv_lvt_1"),
    Target("hvt", "own1v8", "ufc_inv_hvt_1"),
    Target("g5v", "own3v3", "ufc_inv_g5v_1"),
    Target("two stages", "hd-plain", "sky130_fd_sc_hd__buf_8"),
    Target("S to Y", "hd-plain", "sky130_fd_sc_hd__mux2i_2", "Y", "S"),
)


@dataclass(frozen=True)
class Bounds:
    loads: int
    floor_j: float


@dataclass(frozen=True)
class Row:
    flavour: str
    cell: str
    when: str
    input_edge: str
    slew_s: float
    loads_f: tuple
    energies_j: tuple
    floor_j: float

    @property
    def judged(self):
        return self.energies_j[0] >= self.floor_j

    @property
    def passed(self):
        """True or False on a judged slew, None on one that is only reported."""
        if not self.judged:
            return None
        return all(later < earlier for earlier, later in zip(self.energies_j, self.energies_j[1:]))


def read_bounds(root):
    spec = read_spec(root)["short_circuit_against_load"]
    return Bounds(int(spec["loads"]), float(spec["floor_fj"]) * 1e-15)


def chosen_loads(index, count):
    """The first, middle and last point of a load index, for three loads."""
    if count != 3:
        raise MeasurementError(f"the load test takes the first, middle and last load, not {count} loads")
    if len(index) < 3:
        raise MeasurementError(f"a load index of {len(index)} points has no middle point")
    return (index[0], index[len(index) // 2], index[-1])


def base_loads(root, cell, library, header):
    """The cell's load index before refinement: the kit's for a kit cell, seven geometric points up to
    the written max_capacitance for an own cell."""
    if not headers.is_own(cell):
        return header.loads_f(cell), header.max_capacitance_f(cell)
    written = read_written(Path(root) / "liberty" / CORNER / library / f"{cell}.lib", cell)
    return headers.own_loads_f(written.max_capacitance_f), written.max_capacitance_f


def rows_of(flavour, cell, arcs, slews, loads, results, vdd, floor_j):
    rows = []
    for arc in arcs:
        for slew in slews:
            energies = []
            for load in loads:
                key = (arc.index, settings.number(slew), settings.number(load))
                if key not in results:
                    raise MeasurementError(f"{cell}: no direct run of input {arc.input_edge} at slew {slew!r} s, "
                                           f"load {load!r} F")
                energies.append(energy.short_circuit_energy(vdd, results[key][3]["qshort"]))
            rows.append(Row(flavour, cell, arc.when, arc.input_edge, slew, tuple(loads), tuple(energies), floor_j))
    return rows


def chosen_arcs(target, arcs):
    chosen = [arc for arc in arcs if target.takes(arc)]
    if not chosen:
        raise MeasurementError(f"{target.cell}: no arc from {target.related_pin} to {target.output}")
    return chosen


def measure(root, target, bounds, run_root=RUN_ROOT):
    run_folder = Path(run_root) / target.library / target.cell
    with run_folders.claim(run_folder):
        bench, header = session.prepare(root, target.cell, target.library, CORNER, run_folder)
        index, max_capacitance = base_loads(root, target.cell, target.library, header)
        loads = chosen_loads(index, bounds.loads)
        slews = header.slews_s(target.cell)
        arcs = chosen_arcs(target, arc_bench.enumerate_arcs(bench.cell))
        results = session.run_groups(bench, [(arc, slews, loads) for arc in arcs], max_capacitance,
                                     "short_circuit_load")
        return rows_of(target.flavour, target.cell, arcs, slews, loads, results, bench.vdd, bounds.floor_j)


def failures(rows):
    found = [f"{row.cell} input {row.input_edge}{f' when {row.when}' if row.when else ''} "
             f"at slew {row.slew_s * 1e12:.4g} ps: "
             + ", ".join(f"{value * 1e15:.4g} fJ" for value in row.energies_j)
             + " does not fall strictly as the load rises" for row in rows if row.passed is False]
    for cell in sorted({row.cell for row in rows}):
        if not any(row.judged for row in rows if row.cell == cell):
            found.append(f"{cell}: no slew reaches the floor at the smallest load, so nothing was judged")
    return found


# REPORT

def report_text(rows, command, run, bounds):
    lines = [
        "# Short-circuit energy against load",
        "",
        f"Made by `{command}` on {run or 'a tree outside git'}, at {CORNER}.",
        "",
        "We run each flavour's unit inverter, buf_8 and the S to Y arcs of mux2i_2 at the kit's slew index",
        "and at the first, middle and last point of the cell's load index, on both input edges and at each",
        "side state. The short-circuit energy is the written definition, the sum over stages of VDD times",
        "the integral of the positive part of min(i_P, i_G).",
        f"A slew is judged where the smallest load gives at least {bounds.floor_j * 1e15:g} fJ, and then the",
        "energy must fall strictly from load to load. Faster slews are reported only.",
        "",
        "The closed form and the solver against ngspice, on the flavours' study sets of device parameters,",
        "are in `reports/short_circuit_ngspice.md`.",
    ]
    for cell in dict.fromkeys(row.cell for row in rows):
        chosen = [row for row in rows if row.cell == cell]
        loads = ", ".join(f"{value * 1e15:.4g}" for value in chosen[0].loads_f)
        judged = sorted({f"{row.slew_s * 1e12:.4g}" for row in chosen if row.judged}, key=float)
        lines += [
            "",
            f"## {cell} ({chosen[0].flavour})",
            "",
            f"Loads {loads} fF. Judged slews: {', '.join(judged) + ' ps' if judged else 'none'}.",
            "",
            "| side state | input edge | slew (ps) | smallest load (fJ) | middle load (fJ) | largest load (fJ) "
            "| verdict |",
            "|---|---|---|---|---|---|---|",
        ]
        for row in chosen:
            verdict = {None: "reported", True: "falls", False: "does not fall"}[row.passed]
            energies = " | ".join(f"{value * 1e15:.4g}" for value in row.energies_j)
            lines.append(f"| {row.when or '-'} | {row.input_edge} | {row.slew_s * 1e12:.4g} | {energies} "
                         f"| {verdict} |")
    return "\n".join(lines) + "\n"


def run(root, command, out=REPORT, targets=TARGETS):
    root = Path(root)
    bounds = read_bounds(root)
    rows = []
    for target in targets:
        rows += measure(root, target, bounds, root / RUN_ROOT)
    out = root / out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report_text(rows, command, commit(root), bounds))
    return rows, failures(rows)
